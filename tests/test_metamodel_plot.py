"""OTA metamodel: held-out plot and the R-squared recomputed by numpy"""

import re
import xml.etree.ElementTree as ElementTree

import pytest

import sample_tables
from garland.metamodel.heldout import SHORT, parse
from garland.metamodel.inputs import FIGURES
from garland.metamodel.plot import compare, main, r_squared, ticks
from garland.metamodel.sample import read_table
from garland.metamodel.score import r_squared as bench_r_squared
from garland.metamodel.score import split

HELD_OUT = 40


def held_out(folder):
    """The held-out rows of a made-up table, as read back from its file."""
    table = folder / "samples.csv"
    if not table.exists():
        sample_tables.table(table, held_out=HELD_OUT)
    return split(read_table(table)).held_out


def points_log(rows, skip=None):
    """An ngspice log of the model at each row, each figure moved a little off the table's."""
    lines = ["Circuit: * gt_ota_behavioural at held-out points", "gain_0              =  7.449005e+01"]
    for index, row in enumerate(rows):
        for number, name in enumerate(FIGURES):
            if (name, index) != skip:
                lines.append(f"{name}_{index} = {row[name] * (1 + 0.01 * ((index + number) % 5 - 2)):.6g}")
    return "\n".join(lines) + "\n"


def output_log(rows, text, shift=0.0, count=HELD_OUT):
    """The bench's own output, its R-squared taken from the ngspice log as the bench takes it, moved by shift."""
    predicted = parse(text, len(rows))
    lines = [f"held-out set of samples.csv: {count} ok points, 0 failed and left out", "running ngspice on heldout.sp"]
    for name in FIGURES:
        score = bench_r_squared([row[name] for row in rows], predicted[name])
        lines.append(f"r2_{SHORT[name]} = {score + shift!r}" if shift else f"r2_{SHORT[name]} = {score:.6g}")
    lines.append("gbw_beats_baseline = 1")
    return "\n".join(lines) + "\n"


def run(tmp_path, output=True, points=True, **changes):
    """A table and a run folder of the metamodel bench, the logs as given or left out."""
    rows = held_out(tmp_path)
    folder = tmp_path / "metamodel" / "tt"
    folder.mkdir(parents=True)
    text = points_log(rows)
    if points:
        (folder / "heldout.log").write_text(changes.get("points_text", text))
    if output:
        (folder / "command.log").write_text(changes.get("output_text", output_log(rows, text, changes.get("shift", 0.0))))
    return ["--table", str(tmp_path / "samples.csv"), str(folder)]


def test_a_consistent_run_passes_and_is_drawn(tmp_path):
    print("recomputing the R-squared of a made-up run and drawing it")
    arguments = run(tmp_path)
    assert main(arguments + ["--svg", str(tmp_path / "plot.svg")]) == 0
    text = (tmp_path / "plot.svg").read_text()
    assert "--" not in text.split("-->", 1)[0].removeprefix("<!--")
    root = ElementTree.fromstring(text.split("\n", 1)[1])
    circles = [item for item in root.iter() if item.tag.endswith("circle")]
    assert len(circles) == 4 * HELD_OUT
    assert "GBW (MHz), R-squared" in text


def test_numpy_agrees_with_the_bench_formula(tmp_path):
    print("scoring one figure both ways")
    rows = held_out(tmp_path)
    predicted = parse(points_log(rows), HELD_OUT)["gbw_mhz"]
    actual = [row["gbw_mhz"] for row in rows]
    assert r_squared(actual, predicted) == pytest.approx(bench_r_squared(actual, predicted), abs=1e-12)


@pytest.mark.parametrize("missing", ["output", "points"])
def test_a_missing_log_fails(tmp_path, missing):
    print(f"leaving out the {missing} log")
    assert main(run(tmp_path, **{missing: False})) == 1


@pytest.mark.parametrize("pattern, line", [(r"^r2_gbw = .*$", "r2_gbw = 0.99.5"), (r"^r2_pm = .*$", "r2_pm = nan"),
                                            (r"^r2_idd = .*$", ""), (r"^held-out set .*$", "")])
def test_a_garbled_output_log_fails(tmp_path, pattern, line):
    print(f"putting {line!r} for the line {pattern}")
    rows = held_out(tmp_path)
    text = re.sub(pattern, line, output_log(rows, points_log(rows)), count=1, flags=re.MULTILINE)
    assert main(run(tmp_path, output_text=text)) == 1


@pytest.mark.parametrize("old, new", [("gbw_mhz_3 = ", "gbw_mhz_3 = 2.1.3"), ("pm_deg_7 = ", "Error: pm_deg_7 = ")])
def test_a_garbled_points_log_fails(tmp_path, capsys, old, new):
    print(f"garbling the ngspice log: {old!r} to {new!r}")
    text = points_log(held_out(tmp_path)).replace(old, new, 1)
    assert main(run(tmp_path, points_text=text)) == 1
    assert "heldout.log" in capsys.readouterr().err


def test_a_log_with_a_point_missing_fails(tmp_path, capsys):
    print("dropping the supply current of point 12")
    text = points_log(held_out(tmp_path), skip=("idd_ua", 12))
    assert main(run(tmp_path, points_text=text)) == 1
    assert "no idd_ua for point 12" in capsys.readouterr().err


def test_a_log_of_another_table_fails(tmp_path, capsys):
    print("reading a run of 39 points against a table of 40")
    rows = held_out(tmp_path)
    assert main(run(tmp_path, output_text=output_log(rows, points_log(rows), count=39))) == 1
    assert "the table has 40" in capsys.readouterr().err


@pytest.mark.parametrize("shift, status", [(0.99e-6, 0), (-0.99e-6, 0), (1.01e-6, 1), (-1.01e-6, 1)])
def test_agreement_just_past_the_tolerance_fails(tmp_path, shift, status):
    print(f"moving every printed R-squared by {shift:+.2e}")
    assert main(run(tmp_path, shift=shift)) == status


def test_one_figure_past_the_tolerance_is_named(tmp_path):
    print("moving the printed GBW R-squared alone past 1e-6")
    rows = held_out(tmp_path)
    predicted = parse(points_log(rows), HELD_OUT)
    simulated = {name: [row[name] for row in rows] for name in FIGURES}
    printed = {name: bench_r_squared(simulated[name], predicted[name]) for name in FIGURES}
    printed["gbw_mhz"] += 1.1e-6
    assert [row[0] for row in compare(simulated, predicted, printed) if not row[-1]] == ["gbw_mhz"]


@pytest.mark.parametrize("least, most", [(68.7, 86.3), (14.2, 33.9), (0.5, 0.52), (88, 205)])
def test_ticks_fall_inside_the_range(least, most):
    print(f"ticks over {least} to {most}")
    found = ticks(least, most)
    assert 3 <= len(found) <= 8 and least <= found[0] and found[-1] <= most
