"""Guard ring check"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from garland.build import build
from garland.cells import CELLS
from garland.tech import GRID, LAYERS

ROOT = Path(__file__).resolve().parent.parent

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm", "NMOS": "nsdm", "PMOS": "psdm"}
TAP = 400
ENCLOSURE = 125

# inner edge of the test ring in nm
INNER = (-2000, -2000, 2000, 2000)


def rect(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def gate(cell, x, y, kind="NMOS", well=False):
    """Draw one gate of 0.3 um by 0.6 um centred on (x, y) nm, with its implant and, if asked, nwell."""
    rect(cell, "diff", x - 500, y - 300, x + 500, y + 300)
    rect(cell, "poly", x - 150, y - 500, x + 150, y + 500)
    if kind:
        rect(cell, IMPLANTS[kind], x - 700, y - 500, x + 700, y + 500)
    if well:
        rect(cell, "nwell", x - 900, y - 900, x + 900, y + 900)


def resistor(cell, x, y):
    """Draw one poly resistor body of 0.4 um by 1.2 um centred on (x, y) nm."""
    rect(cell, "poly", x - 200, y - 1000, x + 200, y + 1000)
    rect(cell, "polyres", x - 200, y - 600, x + 200, y + 600)


def bar(cell, kind, left, bottom, right, top):
    """Draw one straight piece of tap with its implant."""
    rect(cell, "tap", left, bottom, right, top)
    rect(cell, IMPLANTS[kind], left - ENCLOSURE, bottom - ENCLOSURE, right + ENCLOSURE, top + ENCLOSURE)


def ring(cell, kind, inner=INNER, gap=0, well=False, corner=False):
    """Draw a tap ring around the inner box, with a gap in its right side or that side touching at corners only."""
    left, bottom, right, top = inner
    outer = (left - TAP, bottom - TAP, right + TAP, top + TAP)
    bar(cell, kind, outer[0], outer[1], outer[2], bottom)
    bar(cell, kind, outer[0], top, outer[2], outer[3])
    bar(cell, kind, outer[0], bottom, left, top)
    if corner:
        bar(cell, kind, outer[2], bottom, outer[2] + TAP, top)
    elif gap:
        middle = (bottom + top) // 2
        bar(cell, kind, right, bottom, outer[2], middle)
        bar(cell, kind, right, middle + gap, outer[2], top)
    else:
        bar(cell, kind, right, bottom, outer[2], top)
    if well:
        rect(cell, "nwell", outer[0] - 500, outer[1] - 500, outer[2] + 500, outer[3] + 500)


def new_layout(name="tile"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, path):
    layout.write(str(path))
    return path


def run_check(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "garland.checks.rings", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def findings(result):
    return [line for line in result.stdout.splitlines() if "not enclosed" in line]


def tile(tmp_path, draw):
    """Write a one-cell GDS drawn by draw(cell) and run the check on it."""
    layout, cell = new_layout()
    draw(cell)
    return run_check(write(layout, tmp_path / "tile.gds"), "tile")


def refused(result, message):
    """Assert that the check stopped with one line on stderr that holds message."""
    assert result.returncode not in (0, 1), result.stdout + result.stderr
    assert "passes" not in result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], result.stderr


# MOS gates and their rings

def test_nmos_gate_in_closed_ptap_loop_passes(tmp_path):
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0), ring(cell, "ptap")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "tile: 1 NMOS gate, 0 PMOS gates, 0 resistor bodies, 1 ptap loop, 0 ntap loops" in result.stdout
    assert "passes" in result.stdout


def test_ptap_loop_with_a_gap_of_one_grid_step_fails(tmp_path):
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0), ring(cell, "ptap", gap=GRID)))
    assert result.returncode == 1
    assert findings(result) == [
        "tile: NMOS gate at (-0.150, -0.300)-(0.150, 0.300) um not enclosed by any ptap loop of its own cell"]
    assert "0 ptap loops" in result.stdout


def test_ring_side_that_touches_only_at_corners_fails(tmp_path):
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0), ring(cell, "ptap", corner=True)))
    assert result.returncode == 1
    assert len(findings(result)) == 1


def verdict(result, passes, line):
    """Check a pass, or a failure that reports exactly the given line."""
    if passes:
        assert result.returncode == 0, result.stdout
    else:
        assert result.returncode == 1
        assert findings(result) == [line]


@pytest.mark.parametrize("kind, well, passes", [
    ("ptap", True, False),
    ("ntap", True, True),
    ("ntap", False, False),
], ids=["ptap ring", "ntap ring in nwell", "ntap ring without nwell"])
def test_pmos_gate_needs_an_ntap_loop_in_nwell(tmp_path, kind, well, passes):
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0, "PMOS", well=True), ring(cell, kind, well=well)))
    verdict(result, passes, "tile: PMOS gate at (-0.150, -0.300)-(0.150, 0.300) um not enclosed by any ntap loop of its own cell")


def test_only_the_gate_beside_the_ring_is_reported(tmp_path):
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0), gate(cell, 6000, 0), ring(cell, "ptap")))
    assert result.returncode == 1
    assert "2 NMOS gates" in result.stdout
    assert findings(result) == [
        "tile: NMOS gate at (5.850, -0.300)-(6.150, 0.300) um not enclosed by any ptap loop of its own cell"]


@pytest.mark.parametrize("implants", [(), ("nsdm", "psdm")], ids=["neither implant", "both implants"])
def test_gate_in_neither_or_both_implants_cannot_be_classified(tmp_path, implants):
    def draw(cell):
        gate(cell, 0, 0, kind=None)
        for layer in implants:
            rect(cell, layer, -700, -500, 700, 500)
        ring(cell, "ptap")

    result = tile(tmp_path, draw)
    assert result.returncode == 1
    assert "tile: gate at (-0.150, -0.300)-(0.150, 0.300) um can't be classified" in result.stdout


# resistor bodies

@pytest.mark.parametrize("x, passes", [(0, True), (6000, False)], ids=["inside", "beside"])
def test_resistor_body_needs_a_ptap_loop(tmp_path, x, passes):
    result = tile(tmp_path, lambda cell: (resistor(cell, x, 0), ring(cell, "ptap")))
    assert "1 resistor body" in result.stdout
    verdict(result, passes, "tile: resistor body at (5.800, -0.600)-(6.200, 0.600) um not enclosed by any ptap loop of its own cell")


# hierarchy

def block(tmp_path, ringed_block=False):
    """Place a tile with its ring and a bare tile inside that ring in a parent cell, and run the check."""
    layout, top = new_layout("block")
    ringed = layout.create_cell("ringed")
    gate(ringed, -1000, 0)
    ring(ringed, "ptap")
    bare = layout.create_cell("bare")
    gate(bare, 0, 0)
    top.insert(db.CellInstArray(ringed.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(bare.cell_index(), db.Trans(1000, 0)))
    if ringed_block:
        ring(top, "ptap", inner=(-5000, -5000, 5000, 5000))
    return run_check(write(layout, tmp_path / "block.gds"), "block")


@pytest.mark.parametrize("ringed_block", [False, True], ids=["inside a neighbour's loop", "inside the block's loop"])
def test_tile_without_its_own_ring_fails_in_a_block(tmp_path, ringed_block):
    result = block(tmp_path, ringed_block)
    assert result.returncode == 1
    assert "ringed: 1 NMOS gate, 0 PMOS gates, 0 resistor bodies, 1 ptap loop, 0 ntap loops" in result.stdout
    assert findings(result) == [
        "bare: NMOS gate at (-0.150, -0.300)-(0.150, 0.300) um not enclosed by any ptap loop of its own cell"]


def two_tiles(tmp_path, apart):
    """Place two ringed tiles, side by side or the second inside the first one's ring, and run the check."""
    layout, top = new_layout("block")
    outer = layout.create_cell("outer")
    gate(outer, -6000, 0)
    ring(outer, "ptap", inner=(-8000, -3000, 8000, 3000))
    inner = layout.create_cell("inner")
    gate(inner, 0, 0)
    ring(inner, "ptap")
    top.insert(db.CellInstArray(outer.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(30000 if apart else 2000, 0)))
    return run_check(write(layout, tmp_path / "block.gds"), "block")


def test_a_tile_inside_another_tiles_ring_fails(tmp_path):
    print("placing a ringed tile inside a neighbour's ring, then beside it")
    result = two_tiles(tmp_path, apart=False)
    assert result.returncode == 1
    assert ("outer: a ptap loop encloses the NMOS gate of inner at (1.850, -0.300)-(2.150, 0.300) um, "
            "a device of another cell") in result.stdout
    assert two_tiles(tmp_path, apart=True).returncode == 0


def test_a_block_ring_around_a_band_fails(tmp_path):
    print("drawing a ring in the block around a ringed tile")
    layout, top = new_layout("block")
    child = layout.create_cell("ringed")
    gate(child, 0, 0)
    ring(child, "ptap")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    ring(top, "ptap", inner=(-5000, -5000, 5000, 5000))
    result = run_check(write(layout, tmp_path / "block.gds"), "block")
    assert result.returncode == 1
    assert "block: a ptap loop encloses the NMOS gate of ringed at (-0.150, -0.300)-(0.150, 0.300) um" in result.stdout


def test_gate_drawn_across_cells_fails(tmp_path):
    layout, top = new_layout("block")
    child = layout.create_cell("diffusion")
    rect(child, "diff", -500, -300, 500, 300)
    rect(child, "nsdm", -700, -500, 700, 500)
    rect(top, "poly", -150, -500, 150, 500)
    ring(top, "ptap")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    result = run_check(write(layout, tmp_path / "block.gds"), "block")
    assert result.returncode == 1
    assert ("block: device at (-0.150, -0.300)-(0.150, 0.300) um is drawn from shapes of more than one cell"
            in result.stdout)


# inputs that give no verdict

def test_missing_file_is_refused(tmp_path):
    refused(run_check(tmp_path / "absent.gds", "tile"), "no GDS file at")


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" + bytes(range(256)))
    refused(run_check(path, "tile"), "is not a GDS file")


def test_truncated_file_is_refused(tmp_path):
    layout, cell = new_layout()
    gate(cell, 0, 0)
    ring(cell, "ptap")
    path = write(layout, tmp_path / "tile.gds")
    path.write_bytes(path.read_bytes()[:200])
    refused(run_check(path, "tile"), "can't be read")


@pytest.mark.parametrize("arguments", [(), ("tile.gds",), ("tile.gds", "tile", "extra")],
                         ids=["none", "no cell", "one too many"])
def test_wrong_arguments_are_refused(arguments):
    refused(run_check(*arguments), "usage: python -m garland.checks.rings GDS CELL")


def test_unknown_cell_is_refused(tmp_path):
    layout, cell = new_layout()
    gate(cell, 0, 0)
    ring(cell, "ptap")
    refused(run_check(write(layout, tmp_path / "tile.gds"), "other"), "has no cell named 'other' (its cells: tile)")


def test_cell_without_devices_is_refused(tmp_path):
    result = tile(tmp_path, lambda cell: ring(cell, "ptap"))
    assert result.returncode == 2
    refused(result, "nothing was checked")


# known weaknesses

@pytest.mark.xfail(reason="the check looks at tap alone, so a ring without a single contact counts as a guard ring",
                   strict=True)
def test_ring_without_contacts_fails(tmp_path):
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0), ring(cell, "ptap")))
    assert result.returncode == 1


@pytest.mark.xfail(reason="a PMOS gate is classified by psdm alone, so one off nwell passes in the hole of an ntap"
                          " loop that lies in a frame of nwell", strict=True)
def test_pmos_gate_off_nwell_fails(tmp_path):
    def draw(cell):
        gate(cell, 0, 0, "PMOS")
        ring(cell, "ntap")
        margin = TAP + 500
        left, bottom, right, top = INNER[0] - margin, INNER[1] - margin, INNER[2] + margin, INNER[3] + margin
        for frame in ((left, bottom, right, INNER[1]), (left, INNER[3], right, top),
                      (left, bottom, INNER[0], top), (INNER[2], bottom, right, top)):
            rect(cell, "nwell", *frame)

    result = tile(tmp_path, draw)
    assert result.returncode == 1


# every tile of the library

@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_tile_passes(tmp_path, name):
    build(tmp_path, [name])
    result = run_check(tmp_path / "gds" / f"{name}.gds", name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"guard ring check passes for {name}" in result.stdout
