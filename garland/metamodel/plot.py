"""Held-out plot of the OTA's behavioural view"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

from garland.metamodel.heldout import SHORT, parse
from garland.metamodel.inputs import FIGURES
from garland.metamodel.sample import TABLE, read_table
from garland.metamodel.score import split
from garland.studies.offsets import StudyError, read_figures

RUN = Path("build/signoff/ota/spec/metamodel/tt")
OUTPUT = "command.log"
POINTS = "heldout.log"
TOLERANCE = 1e-6
LABELS = {"gain_db": ("DC gain", "dB"), "gbw_mhz": ("GBW", "MHz"), "pm_deg": ("Phase margin", "deg"),
          "idd_ua": ("Supply current", "uA")}
COUNT = re.compile(r"held-out set of \S+: (\d+) ok points")

PANEL, MARGIN, GAP = 300, 60, 40
WIDTH = 2 * PANEL + 2 * MARGIN + GAP
HEIGHT = 2 * PANEL + 2 * MARGIN + 2 * GAP


def read_run(folder, count):
    """The bench's printed R-squared of each figure and the model's figures at each of count points."""
    folder = Path(folder)
    output, points = folder / OUTPUT, folder / POINTS
    printed = read_figures(output, [f"r2_{SHORT[name]}" for name in FIGURES])
    found = [int(match[1]) for match in map(COUNT.match, output.read_text().splitlines()) if match]
    if found != [count]:
        raise StudyError(f"{output} names held-out sets of {found} points, and the table has {count}")
    if not points.is_file():
        raise StudyError(f"no ngspice log at {points}")
    try:
        predicted = parse(points.read_text(), count)
    except ValueError as error:
        raise StudyError(f"{points}: {error}") from None
    return {name: printed[f"r2_{SHORT[name]}"] for name in FIGURES}, predicted


def r_squared(actual, predicted):
    """R-squared of the predictions, by numpy."""
    actual, predicted = numpy.asarray(actual, dtype=float), numpy.asarray(predicted, dtype=float)
    total = numpy.sum((actual - actual.mean()) ** 2)
    if actual.shape != predicted.shape or actual.size < 2 or total == 0:
        raise StudyError(f"no R-squared of {actual.size} values against {predicted.size}")
    return float(1 - numpy.sum((actual - predicted) ** 2) / total)


def compare(simulated, predicted, printed, tolerance=TOLERANCE):
    """Each figure's recomputed and printed R-squared, their difference and whether it is within tolerance."""
    rows = []
    for name in FIGURES:
        again = r_squared(simulated[name], predicted[name])
        difference = again - printed[name]
        rows.append((name, again, printed[name], difference, abs(difference) <= tolerance))
    return rows


def ticks(least, most):
    """Round tick values over a range, four to eight of them."""
    span = most - least
    scale = 10 ** math.floor(math.log10(span / 4))
    step = next(scale * factor for factor in (1, 2, 5, 10) if span / (scale * factor) <= 7)
    first = math.ceil(least / step) * step
    return [first + index * step for index in range(int((most - first) / step + 1e-9) + 1)]


def panel(left, top, name, simulated, predicted, score):
    """One square panel of model against simulation, with the diagonal."""
    values = simulated + predicted
    pad = (max(values) - min(values)) * 0.05 or 1
    least, most = min(values) - pad, max(values) + pad

    def x(value):
        return left + (value - least) / (most - least) * PANEL

    def y(value):
        return top + PANEL - (value - least) / (most - least) * PANEL

    title, unit = LABELS[name]
    parts = [f'<rect x="{left}" y="{top}" width="{PANEL}" height="{PANEL}" fill="none" stroke="gray"/>']
    for value in ticks(least, most):
        label = f"{value:.10g}"
        parts.append(f'<line x1="{x(value):.1f}" y1="{top}" x2="{x(value):.1f}" y2="{top + PANEL}" stroke="#ddd"/>')
        parts.append(f'<line x1="{left}" y1="{y(value):.1f}" x2="{left + PANEL}" y2="{y(value):.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{x(value):.1f}" y="{top + PANEL + 14}" text-anchor="middle">{label}</text>')
        parts.append(f'<text x="{left - 4}" y="{y(value) + 4:.1f}" text-anchor="end">{label}</text>')
    parts.append(f'<line x1="{x(least):.1f}" y1="{y(least):.1f}" x2="{x(most):.1f}" y2="{y(most):.1f}" '
                 'stroke="gray" stroke-dasharray="4"/>')
    parts += [f'<circle cx="{x(a):.1f}" cy="{y(b):.1f}" r="2.5" fill="#5b7fb3"/>' for a, b in zip(simulated, predicted)]
    parts.append(f'<text x="{left + PANEL / 2}" y="{top - 8}" text-anchor="middle">{title} ({unit}), '
                 f'R-squared {score:.4f}</text>')
    parts.append(f'<text x="{left + PANEL / 2}" y="{top + PANEL + 30}" text-anchor="middle">simulated</text>')
    middle = top + PANEL / 2
    parts.append(f'<text x="{left - 44}" y="{middle}" transform="rotate(-90 {left - 44} {middle})" '
                 'text-anchor="middle">model</text>')
    return parts


def svg(simulated, predicted, printed, command):
    """Four panels of the model's held-out figures against the simulated ones, as SVG text."""
    count = len(simulated[FIGURES[0]])
    parts = [f"<!-- Generated by {command}; do not edit, run it again instead -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="11">',
             '<rect width="100%" height="100%" fill="white"/>',
             f'<text x="{WIDTH / 2}" y="20" text-anchor="middle" font-size="13">gt_ota_behavioural against the '
             f'schematic at {count} held-out points, tt</text>']
    for index, name in enumerate(FIGURES):
        left = MARGIN + (index % 2) * (PANEL + GAP)
        top = MARGIN + (index // 2) * (PANEL + 2 * GAP)
        parts += panel(left, top, name, simulated[name], predicted[name], printed[name])
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the behavioural view's held-out figures against the simulated "
                                                 "ones, and recompute each R-squared that the metamodel bench printed.")
    parser.add_argument("folder", nargs="?", default=str(RUN),
                        help=f"the metamodel bench's run folder, holding its {OUTPUT} and {POINTS}")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--svg", help="write the plot here")
    args = parser.parse_args(arguments)
    try:
        try:
            sets = split(read_table(args.table))
        except (OSError, ValueError) as error:
            raise StudyError(error) from None
        print(f"reading {len(sets.held_out)} held-out points of {args.table} and the run in {args.folder}")
        printed, predicted = read_run(args.folder, len(sets.held_out))
        simulated = {name: [row[name] for row in sets.held_out] for name in FIGURES}

        # Recompute every R-squared and compare it with the bench's
        rows = compare(simulated, predicted, printed)
        for name, again, shown, difference, passed in rows:
            print(f"{name}: R-squared by numpy {again:.9f}, printed {shown:.9g}, difference {difference:+.2e} "
                  f"against {TOLERANCE:g}: {'pass' if passed else 'FAIL'}")
        if not all(row[-1] for row in rows):
            raise StudyError(f"a recomputed R-squared differs from the bench's by more than {TOLERANCE:g}")

        if args.svg:
            # Name the inputs in words, because XML refuses a double hyphen inside a comment
            command = f"python -m garland.metamodel.plot on the metamodel run in {args.folder} and the table {args.table}"
            Path(args.svg).write_text(svg(simulated, predicted, printed, command))
            print(f"wrote {args.svg}")
    except StudyError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
