"""Bode plot of gt_ota"""

import argparse
import math
from pathlib import Path

from garland.studies.ota_point import corners, fixture, header, kit_path, run, write_netlist

WIDTH, HEIGHT, MARGIN = 640, 480, 60


def deck(kit, corner, netlist, vicm):
    """Open-loop differential response, the loop closed in DC by a lowpass, written with wrdata."""
    lines = [
        header(kit, corner), f".include {netlist}", fixture(vicm),
        "cloadp outp 0 2p", "cloadn outn 0 2p",
        "rlow od odl 1e6", "clow odl 0 1",
        ".control", "set num_threads=1", "set wr_singlescale",
        "ac dec 20 1 1g",
        "let vod = v(outp) - v(outn)",
        "let mag = db(vod)",
        "let phase = 180 / pi * cph(vod)",
        "wrdata bode.txt mag phase",
        ".endc", ".end",
    ]
    text = "\n".join(lines) + "\n"
    # drive the test input in AC, and feed back through the lowpass rather than straight from od
    for old, new in (("vset set 0 {vset}", "vset set 0 dc {vset} ac 1"),
                     ("ep2 p1 cm od 0 -0.5", "ep2 p1 cm odl 0 -0.5"), ("en2 n1 cm od 0 0.5", "en2 n1 cm odl 0 0.5")):
        if old not in text:
            raise ValueError(f"the operating point fixture has no line {old!r}")
        text = text.replace(old, new)
    return text


def parse_table(text):
    """Rows of (frequency, magnitude in dB, phase in degrees), refusing a garbled or short table."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"cannot read line {number} of the Bode table: {line.strip()!r}") from None
        if len(values) != 3:
            raise ValueError(f"line {number} of the Bode table has {len(values)} columns, not 3")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise ValueError(f"the Bode table has {len(rows)} rows, too few to find the unity-gain frequency")
    return rows


def unity(rows):
    """Unity-gain frequency (log interpolation) and the phase margin there."""
    for (f1, m1, p1), (f2, m2, p2) in zip(rows, rows[1:]):
        if m1 >= 0 > m2:
            share = m1 / (m1 - m2)
            frequency = 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))
            return frequency, 180 + p1 + share * (p2 - p1)
    raise ValueError("the gain never falls through 0 dB in the table")


def svg(rows, title, frequency, margin):
    """Magnitude over phase on a log frequency axis, as SVG text."""
    panel = (HEIGHT - 3 * MARGIN) / 2
    low, high = math.log10(rows[0][0]), math.log10(rows[-1][0])

    def x(f):
        return MARGIN + (math.log10(f) - low) / (high - low) * (WIDTH - 2 * MARGIN)

    def curve(column, top, least, most):
        points = " ".join(f"{x(r[0]):.1f},{top + (most - r[column]) / (most - least) * panel:.1f}" for r in rows)
        return f'<polyline fill="none" stroke="black" stroke-width="1.5" points="{points}"/>'

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="12">',
             '<rect width="100%" height="100%" fill="white"/>',
             f'<text x="{WIDTH / 2}" y="20" text-anchor="middle">{title}</text>']
    for top, column, least, most, label in ((MARGIN, 1, -40, 100, "gain (dB)"), (2 * MARGIN + panel, 2, -180, 0, "phase (deg)")):
        parts.append(f'<rect x="{MARGIN}" y="{top}" width="{WIDTH - 2 * MARGIN}" height="{panel}" fill="none" stroke="gray"/>')
        for value in range(least, most + 1, 20 if column == 1 else 45):
            y = top + (most - value) / (most - least) * panel
            parts.append(f'<line x1="{MARGIN}" y1="{y:.1f}" x2="{WIDTH - MARGIN}" y2="{y:.1f}" stroke="#ddd"/>')
            parts.append(f'<text x="{MARGIN - 6}" y="{y + 4:.1f}" text-anchor="end">{value}</text>')
        parts.append(f'<text x="14" y="{top + panel / 2}" transform="rotate(-90 14 {top + panel / 2})" text-anchor="middle">{label}</text>')
        parts.append(curve(column, top, least, most))
    for decade in range(math.ceil(low), math.floor(high) + 1):
        parts.append(f'<text x="{x(10 ** decade):.1f}" y="{HEIGHT - MARGIN + 16}" text-anchor="middle">1e{decade}</text>')
    parts.append(f'<line x1="{x(frequency):.1f}" y1="{MARGIN}" x2="{x(frequency):.1f}" y2="{HEIGHT - MARGIN}" stroke="gray" stroke-dasharray="4"/>')
    parts.append(f'<text x="{WIDTH / 2}" y="{HEIGHT - 16}" text-anchor="middle">frequency (Hz); unity gain at '
                 f'{frequency / 1e6:.1f} MHz, phase margin {margin:.1f} deg</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Bode plot of gt_ota's differential open-loop response.")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--vicm", type=float, default=2.0, help="input common mode in V")
    parser.add_argument("--out", default="doc/ota_bode.svg")
    args = parser.parse_args()
    if args.corner not in corners():
        raise SystemExit(f"bode: no corner {args.corner!r} in the OTA limits")
    corner = corners()[args.corner]
    tag = f"bode_{args.corner}"
    run(deck(kit_path(), corner, write_netlist(), args.vicm), tag)
    from garland.studies.ota_point import RUN
    rows = parse_table((RUN / tag / "bode.txt").read_text())
    frequency, margin = unity(rows)
    title = f"gt_ota schematic at {args.corner} ({corner['vdd']} V, {corner['temp']} C), input common mode {args.vicm} V"
    Path(args.out).write_text(svg(rows, title, frequency, margin))
    print(f"{args.corner}: gain {rows[0][1]:.1f} dB at {rows[0][0]:g} Hz, unity gain at {frequency / 1e6:.2f} MHz, "
          f"phase margin {margin:.1f} deg; wrote {args.out}")


if __name__ == "__main__":
    main()
