"""Guard ring check"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from garland.build import build
from garland.cells import CELLS
from garland.checks import rings
from garland.ring import CONTACT_PITCH, TAP_WIDTH, tap_ring, tap_strip
from garland.tech import GRID, LAYERS

ROOT = Path(__file__).resolve().parent.parent

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm", "NMOS": "nsdm", "PMOS": "psdm"}
TAP = 400
ENCLOSURE = 125
CONTACT = 170
PITCH = 500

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


def bar(cell, kind, left, bottom, right, top, enclosure=ENCLOSURE, shift=0):
    """Draw one straight piece of tap with its li and met1, moved by shift nm in x from its implant."""
    rect(cell, IMPLANTS[kind], left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
    for layer in ("tap", "li", "met1"):
        rect(cell, layer, left + shift, bottom, right + shift, top)


def contacts(cell, left, bottom, right, top, layers=("licon", "mcon"), bare=None):
    """Draw contacts at a fixed pitch along a piece of tap, or with bare nm of tap between two at its middle."""
    margin = (TAP - CONTACT) // 2
    horizontal = right - left > top - bottom
    low, high = (left, right) if horizontal else (bottom, top)
    low, high = low + margin, high - margin
    if bare is None:
        starts = list(range(low, high - CONTACT + 1, PITCH))
    else:
        middle = (low + high) // 2 // GRID * GRID
        starts = [*range(middle - CONTACT, low - 1, -PITCH), *range(middle + bare, high - CONTACT + 1, PITCH)]
    for start in starts:
        for layer in layers:
            if horizontal:
                rect(cell, layer, start, bottom + margin, start + CONTACT, top - margin)
            else:
                rect(cell, layer, left + margin, start, right - margin, start + CONTACT)


def ring(cell, kind, inner=INNER, gap=0, well=False, corner=False, enclosure=ENCLOSURE, shift=0,
         layers=("licon", "mcon"), bare=None, slit=0):
    """Draw a tap ring around the inner box with contacts, li and met1 on every side.

    The right side can have a gap in its tap, touch the rest only at corners, have bare nm of tap
    between two of its contacts or a slit in its met1. The tap, contacts and straps can be moved by
    shift nm in x from the implant.
    """
    left, bottom, right, top = inner
    outer = (left - TAP, bottom - TAP, right + TAP, top + TAP)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]), (outer[0], bottom, left, top)]
    if corner:
        sides.append((outer[2], bottom, outer[2] + TAP, top))
    elif gap:
        middle = (bottom + top) // 2
        sides += [(right, bottom, outer[2], middle), (right, middle + gap, outer[2], top)]
    else:
        sides.append((right, bottom, outer[2], top))
    for number, (x1, y1, x2, y2) in enumerate(sides):
        bar(cell, kind, x1, y1, x2, y2, enclosure, shift)
        contacts(cell, x1 + shift, y1, x2 + shift, y2, layers, bare if number == 3 else None)
    if slit:
        middle = (bottom + top) // 2
        cut = db.Region(db.Box(right + shift, middle, outer[2] + shift, middle + slit))
        layer = cell.layout().layer(*LAYERS["met1"])
        strap = db.Region(cell.shapes(layer)) - cut
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(strap)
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


def test_the_ring_figures_match_the_drawing(tmp_path):
    print("measuring the test ring: 34 contacts at a 0.5 um pitch, 0.33 um apart, psdm 125 nm past the tap")
    result = tile(tmp_path, lambda cell: (gate(cell, 0, 0), ring(cell, "ptap")))
    assert result.returncode == 0, result.stdout
    assert ("tile: ptap loop at (-2.400, -2.400)-(2.400, 2.400) um: psdm 125 nm around its tap, 34 contacts,"
            " widest gap 0.330 um") in result.stdout


@pytest.mark.parametrize("dbu", [0.0005, 0.01], ids=["half a nm", "ten nm"])
def test_the_figures_hold_in_another_database_unit(tmp_path, dbu):
    print(f"writing the test ring with a database unit of {dbu} um")
    layout, cell = new_layout()
    gate(cell, 0, 0)
    ring(cell, "ptap")
    layout.transform(db.ICplxTrans(0.001 / dbu))
    layout.dbu = dbu
    result = run_check(write(layout, tmp_path / "tile.gds"), "tile")
    if dbu < 0.001:
        assert result.returncode == 0, result.stdout + result.stderr
        assert "psdm 125 nm around its tap, 34 contacts, widest gap 0.330 um" in result.stdout
    else:
        refused(result, "the database unit of 0.01 um does not divide 1 nm")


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


# implant, contacts and strap of a loop

RING_KINDS = {
    "ptap": dict(device="NMOS", well=False, implant="psdm", rule="psd.5b"),
    "ntap": dict(device="PMOS", well=True, implant="nsdm", rule="nsd.5b"),
}


def ringed_gate(kind, **options):
    """Return a drawing of one gate of the ring kind's device inside a ring of that kind."""
    device, well = RING_KINDS[kind]["device"], RING_KINDS[kind]["well"]
    return lambda cell: (gate(cell, 0, 0, device, well=well), ring(cell, kind, well=well, **options))


def refusal(result, kind, words):
    """Assert that the check refused the ring and failed the gate inside it, and return the refusal."""
    device = RING_KINDS[kind]["device"]
    assert result.returncode == 1, result.stdout
    assert findings(result) == [f"tile: {device} gate at (-0.150, -0.300)-(0.150, 0.300) um not enclosed by any"
                                f" {kind} loop of its own cell"]
    lines = [line for line in result.stdout.splitlines() if " refused, because " in line]
    assert len(lines) == 1 and words in lines[0], result.stdout
    return lines[0]


@pytest.mark.parametrize("kind", sorted(RING_KINDS))
@pytest.mark.parametrize("shift, margin", [(5, 125), (10, 120), (200, None)],
                         ids=["just inside the margin", "just past the margin", "off the implant"])
def test_tap_shifted_against_its_implant(tmp_path, kind, shift, margin):
    implant, rule_name = RING_KINDS[kind]["implant"], RING_KINDS[kind]["rule"]
    print(f"drawing a {kind} ring whose tap lies {shift} nm off the middle of an implant 130 nm wider")
    result = tile(tmp_path, ringed_gate(kind, enclosure=130, shift=shift))
    if margin == 125:
        assert result.returncode == 0, result.stdout
        assert f"{implant} 125 nm around its tap" in result.stdout
    elif margin:
        words = f"{implant} passes its tap by only {margin} nm at (2.530, -2.525)-(2.535, 2.525) um and 1 other place"
        line = refusal(result, kind, words)
        assert line.endswith(f"where {rule_name} asks for 125 nm")
    else:
        refusal(result, kind, f"its tap leaves {implant} at (2.530, -2.400)-(2.600, 2.400) um")


@pytest.mark.parametrize("layers", [(), ("licon",), ("mcon",)], ids=["no contacts", "licon alone", "mcon alone"])
def test_ring_without_contacts_fails(tmp_path, layers):
    result = tile(tmp_path, ringed_gate("ptap", layers=layers))
    refusal(result, "ptap", "it carries no contact (licon on its tap with mcon over it, under li and met1)")


@pytest.mark.parametrize("kind", sorted(RING_KINDS))
@pytest.mark.parametrize("bare, passes", [(510, True), (515, False), (1500, False)],
                         ids=["just inside the accepted gap", "just past it", "contacts missing along a side"])
def test_contacts_with_a_gap_along_one_side(tmp_path, kind, bare, passes):
    print(f"leaving {bare} nm of bare tap between two contacts of the right side of a {kind} ring")
    result = tile(tmp_path, ringed_gate(kind, bare=bare))
    if passes:
        assert result.returncode == 0, result.stdout
        assert f"widest gap {bare / 1000:.3f} um" in result.stdout
    else:
        refusal(result, kind, f"its contacts leave up to {bare / 1000:.3f} um of bare tap between neighbours at"
                              f" (2.000, 0.000)-(2.400, {bare / 1000:.3f}) um, where the check accepts 0.510 um")


def test_ring_with_a_broken_strap_fails(tmp_path):
    result = tile(tmp_path, ringed_gate("ptap", slit=GRID))
    refusal(result, "ptap", "its met1 strap is broken at (2.000, 0.000)-(2.400, 0.005) um")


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


# built tiles with a fault in their ring

TILE_RINGS = {"gt_pair": "ptap", "gt_mirror": "ntap"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("built")
    print(f"building {' and '.join(sorted(TILE_RINGS))}")
    build(directory, sorted(TILE_RINGS))
    return directory / "gds"


def edited(source, name, target, change):
    """Write a copy of a built tile with change(cell) applied to the tile cell."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout.cell(name))
    return write(layout, target)


def move_tap(cell):
    """Move every tap shape of the cell 100 nm in x, against its implant."""
    shapes = cell.shapes(cell.layout().layer(*LAYERS["tap"]))
    assert not shapes.is_empty()
    shapes.transform(db.Trans(100, 0))


def remove_tap_contacts(cell):
    """Delete every licon that lies on the cell's tap."""
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(*LAYERS["licon"]))
    licon = db.Region(shapes)
    kept = licon.not_inside(db.Region(cell.shapes(layout.layer(*LAYERS["tap"]))))
    assert kept.count() < licon.count()
    shapes.clear()
    shapes.insert(kept)


def gates(result, name):
    numbers = re.search(rf"^{name}: (\d+) NMOS gates?, (\d+) PMOS gates?", result.stdout, re.MULTILINE)
    return int(numbers[1]) + int(numbers[2])


def test_the_built_pair_ring_keeps_the_drawn_figures(built):
    print("measuring the ring of gt_pair: psdm drawn 125 nm past the tap, contacts at most 0.49 um apart")
    result = run_check(built / "gt_pair.gds", "gt_pair")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = re.search(r"^gt_pair: ptap loop at .* um: psdm (\d+) nm around its tap, (\d+) contacts, "
                        r"widest gap ([0-9.]+) um$", result.stdout, re.MULTILINE)
    assert figures, result.stdout
    assert int(figures[1]) == 125
    assert 0.340 <= float(figures[3]) <= 0.495


@pytest.mark.parametrize("kind", sorted(RING_KINDS))
def test_every_ring_size_of_the_library_keeps_its_contacts_within_the_accepted_gap(kind):
    print(f"drawing a {kind} ring with a strip across it for every 5 nm remainder of the contact pitch")
    steps = CONTACT_PITCH // GRID
    widest = 0
    for step in range(steps):
        width, height = 5000 + GRID * step, 3000 + GRID * (37 * step % steps)
        drawing, _ = tap_ring(kind, 0, 0, width, height, "vss")
        middle = height // 2 // GRID * GRID
        drawing.add(tap_strip(kind, 0, middle - TAP_WIDTH // 2, width, middle + TAP_WIDTH // 2))
        layout, cell = new_layout()
        drawing.fill(layout, cell, {})
        (polygon,) = rings.find_loops(cell)[kind].each()
        figures, reasons = rings.judge(cell, kind, polygon)
        assert not reasons, f"{width} by {height} nm: {reasons}"
        widest = max(widest, float(re.search(r"widest gap ([0-9.]+) um", figures)[1]))

    # 240 nm from a corner contact to the first of a side, and up to 255 nm that the centring leaves
    assert widest == 0.495


@pytest.mark.parametrize("name", sorted(TILE_RINGS))
def test_a_built_ring_moved_against_its_implant_fails(built, tmp_path, name):
    kind = TILE_RINGS[name]
    implant, rule_name = RING_KINDS[kind]["implant"], RING_KINDS[kind]["rule"]
    print(f"checking {name} as built, then with its {kind} tap moved 100 nm against its {implant}")
    source = built / f"{name}.gds"
    result = run_check(source, name)
    assert result.returncode == 0, result.stdout + result.stderr

    moved = run_check(edited(source, name, tmp_path / f"{name}.gds", move_tap), name)
    assert moved.returncode == 1, moved.stdout + moved.stderr
    refusals = [line for line in moved.stdout.splitlines() if " refused, because " in line]
    assert len(refusals) == 1, moved.stdout
    assert f"{implant} passes its tap by only 25 nm at" in refusals[0]
    assert refusals[0].endswith(f"where {rule_name} asks for 125 nm")
    assert len(findings(moved)) == gates(moved, name) > 0


@pytest.mark.parametrize("name", sorted(TILE_RINGS))
def test_a_built_ring_without_contacts_fails(built, tmp_path, name):
    print(f"checking {name} with every licon on its tap removed")
    result = run_check(edited(built / f"{name}.gds", name, tmp_path / f"{name}.gds", remove_tap_contacts), name)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "refused, because it carries no contact" in result.stdout
    assert len(findings(result)) == gates(result, name) > 0


# every tile of the library

@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_tile_passes(tmp_path, name):
    build(tmp_path, [name])
    result = run_check(tmp_path / "gds" / f"{name}.gds", name)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"guard ring check passes for {name}" in result.stdout
