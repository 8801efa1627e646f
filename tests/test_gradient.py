"""Gradient offset check"""

import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from garland.build import build
from garland.checks.gradient import find_gates, group_gates, load, pair_offsets
from garland.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent

A = ("ga", "s", "da")
B = ("gb", "s", "db")
DUMMY = ("vss", "vss", "vss")


def transistor(layout, cell, x, y, nets):
    """Draw one NMOS with its gate centred on (x, y) um and gate, source and drain labelled on li."""
    x, y = round(x * 1000), round(y * 1000)
    gate, source, drain = nets

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x + left, y + bottom, x + right, y + top))

    box("diff", -1000, -500, 1000, 500)
    box("poly", -250, -800, 250, 1300)
    for net, cx, cy in ((source, -700, 0), (drain, 700, 0), (gate, 0, 1000)):
        box("licon", cx - 85, cy - 85, cx + 85, cy + 85)
        box("li", cx - 100, cy - 100, cx + 100, cy + 100)
        cell.shapes(layout.layer(*LAYERS["li_label"])).insert(db.Text(net, db.Trans(x + cx, y + cy)))


def draw(path, devices, name="pair"):
    """Write a GDS with one cell holding a transistor for each (x, y, nets)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for x, y, nets in devices:
        transistor(layout, cell, x, y, nets)
    layout.write(str(path))
    return path


def run_check(path, cell="pair", *options):
    return subprocess.run(
        [sys.executable, "-m", "garland.checks.gradient", str(path), cell, *options],
        cwd=ROOT, capture_output=True, text=True,
    )


def offsets(path, *options):
    """Run the check and return its KEY = NUMBER lines."""
    result = run_check(path, "pair", *options)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            found[key] = float(value)
    return found


def groups_of(path):
    return group_gates(find_gates(*load(path, "pair")))


def test_100_um_apart_in_x_gives_100_uv_at_1_mv_per_mm(tmp_path):
    path = draw(tmp_path / "pair.gds", [(100, 0, A), (0, 0, B)])
    assert offsets(path) == {"da-db.offset_x_uv": pytest.approx(100), "da-db.offset_y_uv": 0}


def test_2_5_mv_per_mm_scales_both_offsets(tmp_path):
    path = draw(tmp_path / "pair.gds", [(30, 40, A), (0, 0, B)])
    found = offsets(path, "--gradient", "2.5")
    assert found == {"da-db.offset_x_uv": pytest.approx(75), "da-db.offset_y_uv": pytest.approx(100)}


@pytest.mark.parametrize("a_x, b_x, offset", [(100, 0, 100), (0, 100, -100)])
def test_swapping_the_groups_flips_the_sign(tmp_path, a_x, b_x, offset):
    path = draw(tmp_path / "pair.gds", [(a_x, 0, A), (b_x, 0, B)])
    (pair,) = pair_offsets(groups_of(path), 1.0)
    assert (pair.first.name, pair.second.name) == ("da", "db")
    assert pair.offset_x == pytest.approx(offset)


def test_abba_row_gives_zero_under_an_x_gradient(tmp_path):
    pitch = 13.79
    row = [(i * pitch, 2.5, nets) for i, nets in enumerate((A, B, B, A))]
    (pair,) = pair_offsets(groups_of(draw(tmp_path / "pair.gds", row)), 1.0)
    assert abs(pair.offset_x) < 1e-9
    assert abs(pair.offset_y) < 1e-9


def test_dummy_is_left_out_and_moves_no_centroid(tmp_path):
    path = draw(tmp_path / "pair.gds", [(100, 0, A), (0, 0, B), (500, 300, DUMMY)])
    assert sum(gate.dummy for gate in find_gates(*load(path, "pair"))) == 1
    groups = groups_of(path)
    assert sorted(groups) == ["da", "db"]
    assert (groups["da"].count, groups["da"].x, groups["da"].y) == (1, pytest.approx(100), pytest.approx(0))
    assert (groups["db"].count, groups["db"].x, groups["db"].y) == (1, pytest.approx(0), pytest.approx(0))


@pytest.mark.parametrize("first, second, names", [
    (("din", "vdd", "din"), ("din", "vdd", "dout"), ["din", "dout"]),
    (("ga", "s", "d"), ("gb", "s", "d"), ["ga:d+s", "gb:d+s"]),
], ids=["mirror", "shared source and drain"])
def test_groups_are_named_by_the_nets_they_do_not_all_share(tmp_path, first, second, names):
    path = draw(tmp_path / "pair.gds", [(0, 0, first), (100, 0, second)])
    assert sorted(groups_of(path)) == names


def write_junk(path):
    path.write_bytes(b"junk in place of a stream")
    return path


def write_cut_record(path):
    path.write_bytes(b"\x00\x06\x00\x02junk")
    return path


def write_empty_cell(path):
    draw(path, [])
    return path


def write_one_group(path):
    return draw(path, [(0, 0, A), (100, 0, A)])


def write_half_gate(path):
    """A poly that covers the end of a diffusion, so its gate has one source-drain piece."""
    draw(path, [(0, 0, A), (100, 0, B)])
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("pair").shapes(layout.layer(*LAYERS["poly"])).insert(db.Box(100500, -800, 101500, 800))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, cell, words", [
    (lambda path: path, "pair", "no GDS file at"),
    (write_junk, "pair", "Stream has unknown format"),
    (write_cut_record, "pair", "Unexpected end-of-file"),
    (lambda path: draw(path, [(0, 0, A), (100, 0, B)]), "nocell", "has no cell named 'nocell' (its cells: pair)"),
    (write_empty_cell, "pair", "has no MOS gate"),
    (write_one_group, "pair", "found 1 matched group of gates"),
    (write_half_gate, "pair", "Expected two polygons on diff interacting with one gate shape (found 1)"),
], ids=["missing file", "garbled file", "cut record", "missing cell", "no gates", "one group", "half gate"])
def test_a_check_that_cannot_run_fails(tmp_path, make, cell, words):
    result = run_check(make(tmp_path / "pair.gds"), cell)
    assert result.returncode != 0
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith("gradient check: ") and words in last, result.stderr
    assert "offset_x_uv" not in result.stdout


def test_gt_pair_matches_its_netlist_and_has_no_gradient_offset(tmp_path):
    build(tmp_path, ["gt_pair"])
    matched = {}
    for line in (tmp_path / "netlist" / "gt_pair.spice").read_text().splitlines():
        fields = line.split()
        if line.startswith("XM") and len(set(fields[1:4])) > 1:
            matched[fields[1]] = matched.get(fields[1], 0) + 1

    start = time.perf_counter()
    groups = group_gates(find_gates(*load(tmp_path / "gds" / "gt_pair.gds", "gt_pair")))
    (pair,) = pair_offsets(groups, 1.0)
    seconds = time.perf_counter() - start
    print(f"gt_pair checked in {seconds:.2f} s")

    assert {name: group.count for name, group in groups.items()} == matched
    assert abs(pair.offset_x) < 0.01 and abs(pair.offset_y) < 0.01
    assert seconds < 5
