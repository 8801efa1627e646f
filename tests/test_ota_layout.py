"""OTA layout: hierarchy, twins and the ring check"""

import subprocess
import sys
from dataclasses import fields
from pathlib import Path

import klayout.db as db
import pytest

from garland.blocks import ota_layout
from garland.blocks.bands import Placed
from garland.blocks.drops import DropPlanner, column, track
from garland.blocks.ota import OtaSizes, bounds, ota_views, tile_views
from garland.build import build
from garland.checks import twins
from garland.checks.rings import CheckError
from garland.geometry import Drawing
from garland.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("ota")
    build(root, ["gt_ota"])
    return root / "gds" / "gt_ota.gds"


def test_every_tile_is_a_cell_of_its_own(gds):
    print("listing the cells of gt_ota's GDS")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    children = sorted(layout.cell(index).name for index in top.each_child_cell())
    assert children == sorted(f"gt_ota_{key}" for key in (
        "pair", "sources", "pcascodes", "sinks", "ncascodes", "sense", "diode", "degen", "pbias", "nbias"))
    placed = sorted(instance.cell.name for instance in top.each_inst())
    assert placed.count("gt_ota_sense") == 2 and len(placed) == 11


def test_the_top_cell_draws_no_device_and_no_ring(gds):
    print("looking for diffusion, poly and tap in the top cell")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for layer in ("diff", "tap", "poly"):
        assert top.shapes(layout.layer(*LAYERS[layer])).is_empty()


@pytest.mark.parametrize("net, twin", [("outp", "outn"), ("inp", "inn")])
def test_twin_nets_are_routed_equally_long(gds, net, twin):
    print(f"measuring {net} and {twin} in gt_ota")
    layout, top = twins.load(gds, "gt_ota")
    assert twins.routed_length(top, net) == pytest.approx(twins.routed_length(top, twin), abs=1e-6)


def test_the_ring_check_passes_on_the_block(gds):
    print("running the guard ring check on gt_ota")
    result = subprocess.run([sys.executable, "-m", "garland.checks.rings", str(gds), "gt_ota"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "gt_ota_nbias: 23 NMOS gates" in result.stdout


def test_a_pin_that_a_tile_does_not_have_is_refused():
    print("asking for the degeneration's vbp pin and for a met3 column on its met2 track")
    tiles = {key: drawing for key, (drawing, _) in tile_views("gt_ota", OtaSizes()).items()}
    placed, _ = ota_layout.floorplan(tiles, (20000, 20000))
    with pytest.raises(ValueError, match="has no met2 or met3 pin labelled 'vbp'"):
        track(placed["degen"], "vbp", "below", "lower", 1000)
    with pytest.raises(ValueError, match="vdd is on met2, not on a met3 column"):
        column(placed["degen"], "vdd", "below", "lower")


def test_a_preferred_point_off_the_track_is_moved_onto_it():
    print("placing a drop whose preferred point lies past the end of its range")
    tiles = {key: drawing for key, (drawing, _) in tile_views("gt_ota", OtaSizes()).items()}
    placed, channels = ota_layout.floorplan(tiles, (20000, 20000))
    planner = DropPlanner(placed, channels)
    landing = track(placed["degen"], "vdd", "below", "lower", 1000)
    landing.prefer = landing.high + 50000
    assert landing.low <= planner.place(landing).x <= landing.high


# every bound of OtaSizes builds, or is refused where two stacked tiles put their columns in line
REFUSED = {("source_l", 500): "the fa column of sources lies in line with met3 of pcascodes",
           ("sink_l", 500): "the sa column of sinks lies in line with met3 of ncascodes"}
BOUNDS = [(item.name, value) for item in fields(OtaSizes) for value in bounds(item.name)
          if not (item.name in ("pair_units", "tail_ratio") and value % 4)]


@pytest.mark.parametrize("name, value", BOUNDS)
def test_every_bound_of_the_sizes_is_laid_out_or_refused_by_name(name, value):
    print(f"laying out gt_ota with {name} = {value}")
    if (name, value) in REFUSED:
        with pytest.raises(ValueError, match=REFUSED[(name, value)]) as refusal:
            ota_views("gt_ota", OtaSizes(**{name: value}))
        assert name in str(refusal.value)
    else:
        drawing, circuit = ota_views("gt_ota", OtaSizes(**{name: value}))
        assert len(drawing.instances) == 11 and circuit.ports[0] == "vdd"


# the twin length measurement

def routed(tmp_path, segments, labels):
    """Write a cell of met2, met3 and via2 boxes with met3 labels, and load it."""
    draw = Drawing()
    for layer, box in segments:
        draw.rect(layer, *box)
    for net, x, y in labels:
        draw.label("met3_label", net, x, y)
    path = tmp_path / "net.gds"
    draw.write("net", path)
    return twins.load(path, "net")


# a 10 um met2 track, a 5 um drop and a 3 um drop on it, all 0.4 um wide
SEGMENTS = [("met2", (0, 0, 10000, 400)), ("met3", (0, 0, 400, 5000)), ("via2", (100, 100, 300, 300)),
            ("met3", (9600, -3000, 10000, 400)), ("via2", (9700, 100, 9900, 300))]


def test_a_length_equals_the_hand_sum_of_its_segments(tmp_path):
    print("measuring a track with two drops")
    layout, cell = routed(tmp_path, SEGMENTS + [("met3", (5000, 2000, 5400, 6000))], [("a", 200, 4000), ("b", 5200, 4000)])
    assert twins.routed_length(cell, "a") == pytest.approx(10 + 5 + 3.4)
    assert twins.routed_length(cell, "b") == pytest.approx(4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_unequal_twins_fail_in_both_orders(tmp_path, order):
    print(f"comparing {order[0]} with {order[1]}")
    routed(tmp_path, SEGMENTS + [("met3", (5000, 2000, 5400, 6000))], [("a", 200, 4000), ("b", 5200, 4000)])
    path = tmp_path / "net.gds"
    rows, failures = twins.check(path, "net", [order])
    assert len(failures) == 1 and "is routed over" in failures[0]
    assert twins.check(path, "net", [("a", "a")])[1] == []


def test_a_missing_label_or_file_is_refused(tmp_path):
    print("asking for a net without a label, then reading a garbled file")
    layout, cell = routed(tmp_path, SEGMENTS, [("a", 200, 4000)])
    with pytest.raises(CheckError, match="no met3 label 'b'"):
        twins.routed_length(cell, "b")
    layout, cell = routed(tmp_path, SEGMENTS, [("a", 3000, 4000)])
    with pytest.raises(CheckError, match="lies on no met3"):
        twins.routed_length(cell, "a")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    result = subprocess.run([sys.executable, "-m", "garland.checks.twins", str(garbled), "net", "a", "b"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "is not a GDS file" in result.stderr


def test_the_scan_takes_both_bounds_and_even_points():
    print("listing the scan's points for a length, a count and the tail ratio")
    from garland.studies import ota_envelope
    assert ota_envelope.values("source_l", 2) == [500, 20000]
    assert ota_envelope.values("source_l", 3) == [500, 10250, 20000]
    assert ota_envelope.values("cmfb_nf", 2) == list(range(1, 9))
    assert ota_envelope.values("tail_ratio", 5) == [4, 8]
    assert ota_envelope.main(["--points", "1"]) == 2


def test_a_tile_without_its_ring_is_placed_at_its_own_box():
    print("taking the ring box of a tile with a ring, then of one without any tap")
    ringed = Drawing()
    ringed.rect("tap", -500, -500, 2500, 2500)
    ringed.rect("hvi", -700, -700, 2700, 2700)
    bare = Drawing()
    bare.rect("hvi", -700, -700, 2700, 2700)
    shift = db.Trans(1000, 0)
    assert Placed("ringed", ringed, shift).ring() == db.Box(500, -500, 3500, 2500)
    assert Placed("bare", bare, shift).ring() == db.Box(300, -700, 3700, 2700)
