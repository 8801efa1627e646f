"""Gradient offset check"""

import math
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


SIGNAL = [("sp", "ts", "da"), ("sn", "ts", "db")]
FEEDBACK = [("fp", "tf", "db"), ("fn", "tf", "da")]


def two_pairs(path, signal_x, feedback_x, feedback_y=0):
    """Draw the signal pair's two gates at signal_x and the feedback pair's at feedback_x, feedback_y um."""
    devices = [(signal_x, 0, SIGNAL[0]), (signal_x, 10, SIGNAL[1])]
    devices += [(feedback_x, feedback_y, FEEDBACK[0]), (feedback_x, feedback_y + 10, FEEDBACK[1])]
    return draw(path, devices)


def test_pairs_100_um_apart_give_half_the_kp_difference_in_gm(tmp_path):
    # KP reads 1 - 5e-4 at the signal pair and 1 + 5e-4 at the feedback pair, 50 um either
    # side of their midpoint, so gm reads sqrt(0.9995 / 1.0005) - 1 = -0.0499875 % apart.
    path = two_pairs(tmp_path / "pair.gds", 0, 100)
    found = offsets(path, "--tails", "ts", "tf")
    assert found["ts/tf.gm_ratio_x_pct"] == pytest.approx(-0.049988, abs=1e-6)
    assert found["ts/tf.gm_ratio_y_pct"] == 0


@pytest.mark.parametrize("tails, ratio", [(("ts", "tf"), -0.049988), (("tf", "ts"), 0.050013)])
def test_swapping_the_tails_flips_the_gm_ratio(tmp_path, tails, ratio):
    path = two_pairs(tmp_path / "pair.gds", 0, 100)
    found = offsets(path, "--tails", *tails)
    assert found[f"{tails[0]}/{tails[1]}.gm_ratio_x_pct"] == pytest.approx(ratio, abs=1e-6)


def test_pairs_apart_in_y_and_a_steeper_kp_gradient(tmp_path):
    path = two_pairs(tmp_path / "pair.gds", 0, 0, 200)
    found = offsets(path, "--tails", "ts", "tf", "--kp-gradient", "2")
    assert found["ts/tf.gm_ratio_x_pct"] == 0
    assert found["ts/tf.gm_ratio_y_pct"] == pytest.approx(100 * (math.sqrt(0.998 / 1.002) - 1), abs=1e-6)


@pytest.mark.parametrize("tails, words", [
    (("ts", "ts"), "tails ts and ts must be two nets"),
    (("ts", "xx"), "tail xx holds 0 matched groups (none), where a pair holds two"),
    (("ts", "da"), "group da+ts lies on both tails ts and da"),
], ids=["one tail twice", "no such tail", "shared group"])
def test_tails_that_are_not_two_pairs_fail(tmp_path, tails, words):
    result = run_check(two_pairs(tmp_path / "pair.gds", 0, 100), "pair", "--tails", *tails)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines()[-1] == f"gradient check: {words}", result.stderr
    assert "gm_ratio" not in result.stdout


def test_a_tail_of_one_group_fails(tmp_path):
    path = draw(tmp_path / "pair.gds", [(0, 0, SIGNAL[0]), (0, 10, SIGNAL[1]), (100, 0, FEEDBACK[0]),
                                         (100, 10, ("fn", "tx", "da"))])
    result = run_check(path, "pair", "--tails", "ts", "tf")
    assert result.returncode != 0
    assert "tail tf holds 1 matched group (db+tf), where a pair holds two" in result.stderr


@pytest.fixture(scope="module")
def vga_pairs(tmp_path_factory):
    root = tmp_path_factory.mktemp("pairs")
    build(root, ["gt_vga_pairs", "gt_vga_pairs_side"])
    return root / "gds"


def test_vga_pairs_have_no_gm_ratio_error(vga_pairs):
    result = run_check(vga_pairs / "gt_vga_pairs.gds", "gt_vga_pairs", "--tails", "ts", "tf")
    assert result.returncode == 0, result.stderr
    assert "ts/tf.gm_ratio_x_pct = 0.000000" in result.stdout
    assert "ts/tf.gm_ratio_y_pct = 0.000000" in result.stdout


def test_vga_pairs_side_by_side_match_a_hand_figure(vga_pairs):
    path = vga_pairs / "gt_vga_pairs_side.gds"
    layout, cell = load(path, "gt_vga_pairs_side")
    poly, diff = (db.Region(cell.shapes(layout.layer(*LAYERS[name]))) for name in ("poly", "diff"))
    gates = poly & diff
    centres = [polygon.bbox().center() for polygon in gates.each()]
    top = max(point.y for point in centres)
    row = sorted(point.x for point in centres if point.y == top)[1:-1]
    steps = {b - a for a, b in zip(row, row[1:])}
    assert len(row) == 8 and len(steps) == 1
    pitch = steps.pop() / 1000

    # Hand figure: the signal pair holds slots 0 to 3 of each row and the feedback pair slots 4
    # to 7, so their centroids lie 4 pitches (8.72 um) apart, and KP reads 1 -+ 2 pitches
    # * 1e-5 / um about their midpoint. The gm ratio is the square root of the KP ratio,
    # sqrt((1 - 4.36e-5) / (1 + 4.36e-5)) - 1 = -4.3599e-5, which is -0.0043599 %.
    assert pitch == pytest.approx(2.18)
    half = 2 * pitch * 1e-5
    hand = 100 * (math.sqrt((1 - half) / (1 + half)) - 1)
    print(f"gm ratio of the side-by-side pairs along x by hand: {hand:.7f} %")
    assert hand == pytest.approx(-0.0043599, abs=1e-8)

    result = run_check(path, "gt_vga_pairs_side", "--tails", "ts", "tf")
    assert result.returncode == 0, result.stderr
    assert "ts/tf.gm_ratio_x_pct = -0.004360" in result.stdout
    assert "ts/tf.gm_ratio_y_pct = 0.000000" in result.stdout
