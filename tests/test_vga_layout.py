"""VGA layout: hierarchy, edge ports, twins, the ring check and the devices of the tiles"""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from garland.blocks.vga import PORTS, vga_circuit
from garland.build import build
from garland.checks import twins
from garland.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
TILES = ("pairs", "sources", "pcascodes", "sinks", "ncascodes", "sense", "diode", "degen", "pbias", "nbias",
         "ladder", "switches", "divider")
TWINS = [("outp", "outn"), ("inp", "inn"), ("p6", "n6"), ("p12", "n12"), ("p18", "n18")]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("vga")
    build(root, ["gt_vga"])
    return root / "gds" / "gt_vga.gds"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("gt_vga")


def test_every_tile_is_a_cell_of_its_own(gds):
    print("listing the cells of gt_vga's GDS")
    layout, top = read(gds)
    children = sorted(layout.cell(index).name for index in top.each_child_cell())
    assert children == sorted(f"gt_vga_{key}" for key in TILES)
    placed = [instance.cell.name for instance in top.each_inst()]
    assert placed.count("gt_vga_sense") == 2 and len(placed) == len(TILES) + 1


def test_the_top_cell_draws_no_device_and_no_ring(gds):
    print("looking for diffusion, poly and tap in the top cell")
    layout, top = read(gds)
    for layer in ("diff", "tap", "poly"):
        assert top.shapes(layout.layer(*LAYERS[layer])).is_empty()


def test_signal_ports_sit_at_the_side_edges_clear_of_the_rails(gds):
    print("reading the met3 pins of gt_vga")
    layout, top = read(gds)
    box = top.bbox()
    pins = db.Region(top.shapes(layout.layer(*LAYERS["met3_pin"])))
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(*LAYERS["met3_label"])).each()}
    assert sorted(texts) == sorted(PORTS)
    rails = {net: pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
             for net, point in texts.items() if net in ("vdd", "vss")}
    for net, point in texts.items():
        if net in ("vdd", "vss"):
            continue
        shape = pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        edge = min(shape.bbox().left - box.left, box.right - shape.bbox().right)
        print(f"{net}: {edge} nm from the nearer side edge")
        assert edge <= 4000, net
        for rail in rails.values():
            assert not shape.interacting(rail.sized(300)).count(), f"{net} comes within 300 nm of a rail"


@pytest.mark.parametrize("net, twin", TWINS)
def test_twin_nets_are_routed_equally_long(gds, net, twin):
    print(f"measuring {net} and {twin} in gt_vga")
    layout, top = twins.load(gds, "gt_vga")
    first, second = twins.routed_length(top, net), twins.routed_length(top, twin)
    print(f"{net} {first:.3f} um, {twin} {second:.3f} um")
    assert first == pytest.approx(second, abs=0.005)


def test_the_ring_check_passes_on_the_block(gds):
    print("running the guard ring check on gt_vga")
    result = subprocess.run([sys.executable, "-m", "garland.checks.rings", str(gds), "gt_vga"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "gt_vga_ladder: 0 NMOS gates, 0 PMOS gates, 34 resistor bodies" in result.stdout


def test_the_ring_check_flags_the_block_with_one_tiles_ring_removed(gds, tmp_path):
    print("removing the divider's tap and running the ring check")
    layout, top = read(gds)
    divider = layout.cell("gt_vga_divider")
    divider.shapes(layout.layer(*LAYERS["tap"])).clear()
    path = tmp_path / "ringless.gds"
    layout.write(str(path))
    result = subprocess.run([sys.executable, "-m", "garland.checks.rings", str(path), "gt_vga"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "gt_vga_divider" in result.stdout and "not enclosed" in result.stdout


def drawn_devices(layout, top):
    """Every MOS gate and resistor body of the flattened block as (kind, w, l) in nm, counted."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    cell.copy_tree(top)
    cell.flatten(True)

    def region(name):
        return db.Region(cell.shapes(flat.layer(*LAYERS[name])))

    found = Counter()
    poly, diff, nwell = region("poly"), region("diff"), region("nwell")
    for gate in (poly & diff).each():
        box = gate.bbox()
        kind = "pfet" if nwell.interacting(db.Region(box)).count() else "nfet"
        found[(kind, box.height(), box.width())] += 1
    for body in (poly & region("polyres")).each():
        box = body.bbox()
        found[("res", box.width(), box.height())] += 1
    return found


def circuit_devices(circuit):
    """Every kit device under the circuit as (kind, w, l) in nm, counted."""
    found = Counter()
    for kind, target, nets, params in circuit.elements:
        if kind == "instance":
            found += circuit_devices(target)
        elif "res_high_po" in target:
            width = round(float(target.rsplit("_", 1)[1].replace("p", ".")) * 1000)
            found[("res", width, params["l"])] += 1
        else:
            found[("pfet" if "pfet" in target else "nfet", params["w"], params["l"])] += 1
    return found


def test_the_drawn_tiles_hold_exactly_the_devices_of_the_circuit(gds):
    print("counting the drawn gates and resistor bodies of gt_vga against its circuit")
    layout, top = read(gds)
    drawn, wanted = drawn_devices(layout, top), circuit_devices(vga_circuit())
    print(f"{sum(drawn.values())} drawn, {sum(wanted.values())} in the circuit")
    assert drawn == wanted


def test_a_tile_left_out_is_caught(gds):
    print("deleting the switches' instance")
    layout, top = read(gds)
    for instance in list(top.each_inst()):
        if instance.cell.name == "gt_vga_switches":
            instance.delete()
    assert drawn_devices(layout, top) != circuit_devices(vga_circuit())


@pytest.mark.parametrize("change", ["missing", "resized"])
def test_a_ladder_unit_missing_or_resized_is_caught(gds, change):
    print(f"drawing the ladder with one unit {change}")
    layout, top = read(gds)
    ladder = layout.cell("gt_vga_ladder")
    shapes = ladder.shapes(layout.layer(*LAYERS["polyres"]))
    body = sorted(shapes.each(), key=lambda shape: shape.bbox().left)[5]
    if change == "missing":
        shapes.erase(body)
    else:
        shapes.replace(body, body.box.enlarged(0, 500))
    assert drawn_devices(layout, top) != circuit_devices(vga_circuit())
