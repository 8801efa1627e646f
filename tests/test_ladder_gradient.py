"""Ladder gradient check"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from garland.build import build
from garland.checks.gradient import load
from garland.checks.ladder_gradient import Unit, build_string, find_units, side_by_side, spans, steps
from garland.devices import res_figures
from garland.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CELL = "gt_vga_ladder"
PAIRS = ["inp-inn", "p6-n6", "p12-n12", "p18-n18"]
STEPS = ["inp-inn/p6-n6", "p6-n6/p12-n12", "p12-n12/p18-n18"]


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    root = tmp_path_factory.mktemp("ladder")
    build(root, [CELL])
    return root / "gds" / f"{CELL}.gds"


def run_check(path, cell=CELL, *options):
    return subprocess.run(
        [sys.executable, "-m", "garland.checks.ladder_gradient", str(path), cell, *options],
        cwd=ROOT, capture_output=True, text=True,
    )


def figures(path, *options):
    """Run the check and return its KEY = NUMBER lines."""
    result = run_check(path, CELL, *options)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            found[key] = float(value)
    return found


def edit(source, target, change):
    """Copy the ladder's GDS with change(layout, cell) applied to its flat top cell."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(CELL)
    cell.flatten(True)
    change(layout, cell)
    layout.write(str(target))
    return target


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def bodies(layout, cell):
    """The resistor markers from left to right, dummies included."""
    return sorted((polygon.bbox() for polygon in db.Region(shapes(layout, cell, "polyres")).each()),
                  key=lambda box: box.left)


def cut_link(layout, cell, column=4):
    """Cut the met1 in the gap right of a column, next to both rows of heads."""
    boxes = bodies(layout, cell)
    left, right = boxes[column].right, boxes[column + 1].left
    low, high = boxes[column].bottom, boxes[column].top
    metal = db.Region(shapes(layout, cell, "met1"))
    metal -= db.Region(db.Box(left, low - 3000, right, low)) + db.Region(db.Box(left, high, right, high + 3000))
    shapes(layout, cell, "met1").clear()
    shapes(layout, cell, "met1").insert(metal)


def short_heads(layout, cell):
    """Join the lower heads of columns 2 to 6 in met1."""
    boxes = bodies(layout, cell)
    shapes(layout, cell, "met1").insert(db.Box(boxes[2].left, boxes[2].bottom - 1000, boxes[6].right, boxes[2].bottom))


def drop_labels(*names):
    def change(layout, cell):
        for label in ("li_label", "met1_label", "met2_label", "met3_label"):
            found = shapes(layout, cell, label)
            for shape in list(found.each()):
                if shape.is_text() and shape.text.string in names:
                    found.erase(shape)
    return change


def drop_layer(name):
    return lambda layout, cell: shapes(layout, cell, name).clear()


def cut_head(layout, cell):
    """Take away the upper head poly of the third unit, dummy included."""
    box = bodies(layout, cell)[2]
    poly = db.Region(shapes(layout, cell, "poly")) - db.Region(db.Box(box.left, box.top, box.right, box.top + 5000))
    shapes(layout, cell, "poly").clear()
    shapes(layout, cell, "poly").insert(poly)


def mirror(layout, cell):
    cell.transform(db.Trans(db.Trans.M90))


def test_drawn_ladder_has_no_step_error(ladder):
    found = figures(ladder)
    unit = res_figures(2850, 40000)["ohm"]
    for name, count in zip(PAIRS, (32, 16, 8, 4)):
        assert found[f"{name}.span_x_ohm"] == pytest.approx(count * unit, abs=0.001)
        assert found[f"{name}.span_y_ohm"] == pytest.approx(count * unit, abs=0.001)
    for name in STEPS:
        assert found[f"{name}.error_x_db"] == 0
        assert found[f"{name}.error_y_db"] == 0


def test_side_by_side_steps_match_a_hand_figure(ladder):
    layout, cell = load(ladder, CELL)
    boxes = bodies(layout, cell)
    pitch = (boxes[2].left - boxes[1].left) / 1000
    assert pitch == pytest.approx(3.85)

    # Hand figure: the twin order puts p6-n6 on slots 16 to 31 of 32, whose centroid lies
    # (23.5 - 15.5) = 8 pitches, 30.8 um, right of the string's centre, while inp-inn holds every
    # slot and reads nominal. At 1 %/mm each body of p6-n6 reads 30.8 um * 1e-5 / um = 3.08e-4
    # high. Of the unit's 4706.27 Ohm the body holds 4591.18 Ohm, so p6-n6 reads 3.0047e-4 high
    # and the step is 20 log10(32 / (16 * 1.00030047)) - 20 log10(2) = -0.0026094 dB.
    unit = res_figures(2850, 40000)
    body, total = unit["body_ohm"], unit["ohm"]
    assert (body, total) == (pytest.approx(4591.18, abs=0.01), pytest.approx(4706.27, abs=0.01))
    offset = (23.5 - 15.5) * pitch
    p6_n6 = 16 * (total + body * offset * 1e-5)
    hand = 20 * math.log10(32 * total / p6_n6) - 20 * math.log10(2)
    print(f"side inp-inn/p6-n6 along x by hand: {hand:.7f} dB")
    assert hand == pytest.approx(-0.0026094, abs=1e-7)

    found = figures(ladder)
    assert found["side.p6-n6.span_x_ohm"] == pytest.approx(p6_n6, abs=0.001)
    assert found["side.inp-inn/p6-n6.error_x_db"] == pytest.approx(hand, abs=1e-6)
    ladder_string = build_string(*find_units(layout, cell))
    drawn = [(unit.x, unit.y) for unit in ladder_string.units]
    placed, _ = side_by_side(ladder_string, drawn)
    first = steps(spans(ladder_string, placed, 1.0))[0]
    assert first.error_x == pytest.approx(hand, rel=1e-9)

    for name in STEPS:
        assert found[f"side.{name}.error_x_db"] < -0.0005
        assert found[f"side.{name}.error_y_db"] == 0


def test_side_by_side_order_is_stated_as_not_drawn(ladder):
    result = run_check(ladder)
    assert ("side-by-side order, not drawn: sections inp-p6 n6-inn p6-p12 n12-n6 p12-p18 n18-n12 p18-n18"
            " from the inp end") in result.stdout


def test_errors_scale_with_the_gradient(ladder):
    once, twice = figures(ladder), figures(ladder, "--gradient", "2")
    for name in STEPS:
        assert twice[f"side.{name}.error_x_db"] == pytest.approx(2 * once[f"side.{name}.error_x_db"], rel=0.01)


def test_a_mirrored_ladder_starts_at_its_left_end(ladder, tmp_path):
    found = figures(edit(ladder, tmp_path / "mirrored.gds", mirror))
    drawn = figures(ladder)
    assert found["inn-inp/n6-p6.error_x_db"] == 0
    assert found["side.inn-inp/n6-p6.error_x_db"] == pytest.approx(drawn["side.inp-inn/p6-n6.error_x_db"])


def test_two_tap_pairs_give_one_step(ladder, tmp_path):
    found = figures(edit(ladder, tmp_path / "two.gds", drop_labels("p12", "n12", "p18", "n18")))
    assert sorted(key for key in found if key.endswith("error_x_db")) == [
        "inp-inn/p6-n6.error_x_db", "side.inp-inn/p6-n6.error_x_db",
    ]


def write_mos(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.Box(750, -300, 1250, 1300))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, cell, words", [
    (lambda ladder, path: path, CELL, "no GDS file at"),
    (lambda ladder, path: ladder, "nocell", f"has no cell named 'nocell' (its cells: {CELL})"),
    (lambda ladder, path: write_mos(path), CELL, "has no resistor body (poly under polyres)"),
    (lambda ladder, path: edit(ladder, path, cut_link), CELL, "the string is broken: it has 4 open ends"),
    (lambda ladder, path: edit(ladder, path, short_heads), CELL, "units, so the string branches there"),
    (lambda ladder, path: edit(ladder, path, drop_labels("inn")), CELL, "which is no pin"),
    (lambda ladder, path: edit(ladder, path, drop_labels("p6")), CELL,
     "pin n6 of the string has no pin at node 8 of 32, its mirror about the string's centre"),
    (lambda ladder, path: edit(ladder, path, drop_labels("p6", "n6", "p12", "n12", "p18", "n18")), CELL,
     "found 1 tap pair on the string, fewer than the two of a step"),
    (lambda ladder, path: edit(ladder, path, drop_layer("rpm")), CELL, "lies outside rpm, psdm, npc"),
    (lambda ladder, path: edit(ladder, path, cut_head), CELL, "Expected two polygons on contacts"),
], ids=["missing file", "missing cell", "no resistor", "broken link", "branch", "end off a pin", "tap off its mirror",
        "one tap pair", "no rpm", "one head"])
def test_a_check_that_cannot_run_fails(ladder, tmp_path, make, cell, words):
    result = run_check(make(ladder, tmp_path / "case.gds"), cell)
    assert result.returncode != 0
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("ladder gradient check: ") and words in last, result.stderr
    assert "error_x_db" not in result.stdout


def unit(first, second, x):
    return Unit((first, second), x, 20.0, 2.85, 40.0, 4591.0, 115.0)


@pytest.mark.parametrize("units, words", [
    ([unit("a", "b", 0), unit("b", "c", 4), unit("c", "a", 8)], "the 3 units close in a loop with no end"),
    ([unit("a", "b", 0), unit("b", "c", 4), unit("b", "b", 8)], "has both ends on node b of the string"),
    ([unit("a", "b", 0), unit("b", "c", 4), unit("d", "e", 8), unit("e", "d", 12)],
     "runs through 2 of the 4 units, and misses the unit at (8.000, 20.000) um"),
    ([unit("a", "a", 0)], "found 1 resistor unit, with both ends on one net"),
], ids=["loop", "shorted unit", "stray loop", "dummies only"])
def test_a_string_that_is_not_one_path_fails(units, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(").replace(")", r"\)")):
        build_string(units, {"a", "c", "d", "e"})
