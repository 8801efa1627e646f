"""Segmented rows: one row of units, each net on a segment of its own units"""

import klayout.db as db
import pytest

from garland.array import SEGMENT_ENVELOPE, MosGroup, MosRow, mos_segment_row, pack_lanes, segment_spans
from garland.cells import sweep
from garland.cells.ota_tiles import NFET
from garland.cells.vga_tiles import switches_tile
from garland.tech import rule
from test_array import FINGER_BOUNDS

GROUPS = dict(sweep.SEGMENT_GROUPS)
TWINS = [("p6", "n6"), ("p12", "n12"), ("p18", "n18"), ("inp", "inn"), ("xp", "xn")]


def build(spec, groups=None, ports=None, dummies=2, rail="vss"):
    """Build a segmented row; its ports are the nets of its groups and the rail unless given."""
    groups = groups or GROUPS
    if ports is None:
        ports = sweep.segment_ports(spec, groups, rail)
    return mos_segment_row(NFET, spec, groups, rail, ports, dummies)


def row(**size):
    sizes = {"w": 420, "l": 500, "nf": 1, "units": "AB"}
    sizes.update(size)
    return MosRow(sizes["w"], sizes["l"], sizes["nf"], sizes["units"])


def pin_boxes(draw):
    """Each met2 pin shape by the net of the label inside it."""
    found = {}
    for layer, text, x, y in draw.labels:
        if layer == "met2_label":
            boxes = [box for box in draw.boxes["met2_pin"] if box.contains(db.Point(x, y))]
            assert len(boxes) == 1, f"label {text} lies in {len(boxes)} pin shapes"
            found[text] = boxes[0]
    return found


def test_each_tap_pin_of_the_switches_is_the_mirror_image_of_its_twin():
    draw, _ = switches_tile()
    box = draw.bbox()
    centre2 = box.left + box.right
    pins = pin_boxes(draw)
    for plus, minus in TWINS:
        found, twin = pins[plus], pins[minus]
        print(f"reflecting {plus} at {found} about x = {centre2 / 2000:g} um onto {minus} at {twin}")
        mirrored = (centre2 - found.right, found.bottom, centre2 - found.left, found.top)
        assert all(abs(a - b) <= 5 for a, b in zip(mirrored, (twin.left, twin.bottom, twin.right, twin.top)))


def test_the_switches_draw_their_metals_and_vias_as_their_own_mirror_image():
    draw, _ = switches_tile()
    box = draw.bbox()
    flip = db.Trans(db.Trans.M90, box.left + box.right, 0)
    for layer in ("poly", "li", "met1", "via1", "met2", "met2_pin"):
        print(f"reflecting the switches' {layer} about the tile's centre")
        shapes = draw.region(layer).merged()
        assert (shapes ^ shapes.transformed(flip)).is_empty(), f"{layer} is not its own mirror image"


def test_the_switches_share_one_lane_for_xp_and_xn_and_one_for_the_taps():
    draw, circuit = switches_tile()
    pins = pin_boxes(draw)
    print("reading the lanes of the switches' segments")
    assert pins["xp"].bottom == pins["xn"].bottom and pins["xp"].right < pins["xn"].left
    taps = {pins[net].bottom for pair in TWINS[:4] for net in pair}
    assert len(taps) == 1 and taps != {pins["xp"].bottom}
    dummies = [nets for _, _, nets, _ in circuit.elements if nets == ["vss"] * 4]
    assert len(dummies) == 2 * 2, "two end fingers at each end of the row"


def test_the_switches_built_twice_are_identical(tmp_path):
    print("building the switches twice and comparing the GDS and the netlist")
    written = []
    for index in range(2):
        draw, circuit = switches_tile()
        path = tmp_path / f"switches_{index}.gds"
        draw.write("gt_vga_switches", path)
        written.append((path.read_bytes(), circuit.spice("* gt_vga_switches")))
    assert written[0] == written[1]


@pytest.mark.parametrize("key, inside, past, words", FINGER_BOUNDS + [
    ("units", "AB", "A", "units in the row units = 1 is under the array's least of 2"),
    ("units", "AB" * 8, "AB" * 8 + "A", "units in the row units = 17 is over the array's most of 16"),
])
def test_each_size_bound_builds_inside_and_is_refused_past_it(key, inside, past, words):
    print(f"building a segmented row with {key} = {inside!r}, then {past!r}")
    build(row(**{key: inside}))
    with pytest.raises(ValueError, match=words):
        build(row(**{key: past}), ports=sweep.segment_ports(row(**{key: inside}), GROUPS, "vss"))


@pytest.mark.parametrize("inside, past, words", [
    (0, -1, "dummy fingers at each row end dummies = -1 is under the array's least of 0"),
    (4, 5, "dummy fingers at each row end dummies = 5 is over the array's most of 4"),
])
def test_dummy_finger_bounds(inside, past, words):
    print(f"ending the row in {inside} dummy fingers, then {past}")
    _, fingers = build(row(nf=2), dummies=inside)
    assert len(fingers) == 2 * inside + 2 * 2
    with pytest.raises(ValueError, match=words):
        build(row(nf=2), dummies=past)


def test_a_fifth_gate_net_is_refused():
    print("building a row of four gate nets, then one of five")
    build(row(units="ABCD"))
    five = dict(GROUPS, G=MosGroup("dg", "ge", "sg"))
    with pytest.raises(ValueError, match="gate nets in the row gates = 5 is over the array's most of 4"):
        build(row(units="ABCDG"), five)


def test_a_segment_past_the_sixth_lane_is_refused_by_its_net():
    spans = segment_spans(NFET, row(units="ABCDABC"), GROUPS, "vss", 2)
    print(f"packing segments {spans}")
    with pytest.raises(ValueError, match="met2 lanes over the row lanes = 7 is over the array's most of 6, "
                                         "for the segment of net 'sd'"):
        pack_lanes(spans)
    with pytest.raises(ValueError, match="lanes = 7"):
        build(row(units="ABCDABC"))
    build(row(units="ABCABC"))


def test_lanes_are_as_few_as_the_overlaps_and_keep_met2_spacing():
    for key, (_, (kind, spec, groups, rail, dummies)) in sweep.segment_cells().items():
        spans = segment_spans(kind, spec, groups, rail, dummies)
        lanes = pack_lanes(spans)
        print(f"{key}: {len(set(lanes.values()))} lanes for {len(spans)} segments")
        points = sorted({x for span in spans.values() for x in span})
        overlap = max(sum(1 for x1, x2 in spans.values() if x1 <= x < x2) for x in points)
        assert len(set(lanes.values())) == overlap
        for lane in set(lanes.values()):
            held = sorted(spans[net] for net in lanes if lanes[net] == lane)
            assert all(x2 + rule("m2.2") <= x1 for (_, x2), (x1, _) in zip(held, held[1:]))
    most = sweep.segment_cells()["gt_sweep_segments_most"][1]
    assert len(set(pack_lanes(segment_spans(*most[:4], most[4])).values())) == SEGMENT_ENVELOPE["lanes"][2]


@pytest.mark.parametrize("groups, units, ports, words", [
    (GROUPS, "ABX", ["da", "ga", "sa", "db", "gb", "sb", "vss"], r"holds letters \['X'\] that name no group"),
    (dict(GROUPS, A=MosGroup("da", "vss", "sa")), "AB", None, "group A has its gate or drain on the rail"),
    (dict(GROUPS, A=MosGroup("da", "ga", "da")), "AB", None, "group A has its drain and source on one net 'da'"),
    (dict(GROUPS, A=MosGroup("da", "db", "sa")), "AB", None, "gate 'db' is also a source or drain net"),
    (GROUPS, "AB", ["da", "ga", "sa", "db", "gb", "vss"], "net 'sb' is not a port"),
    (GROUPS, "AB", ["da", "ga", "sa", "db", "gb", "sb", "dc", "vss"], r"ports \['dc'\] are on no segment"),
])
def test_nets_that_the_row_cannot_route_are_refused(groups, units, ports, words):
    print(f"asking for row {units} with ports {ports}")
    with pytest.raises(ValueError, match=words):
        build(row(units=units), groups, ports)


def test_the_sweep_reaches_both_bounds_of_every_segment_parameter():
    print("collecting the sizes of the segmented row sweep")
    found = {key: set() for key in SEGMENT_ENVELOPE}
    for _, (kind, spec, groups, rail, dummies) in sweep.segment_cells().values():
        lanes = pack_lanes(segment_spans(kind, spec, groups, rail, dummies))
        found["w"].add(spec.w)
        found["l"].add(spec.l)
        found["nf"].add(spec.nf)
        found["units"].add(len(spec.units))
        found["lanes"].add(len(set(lanes.values())))
        found["gates"].add(len({groups[letter].gate for letter in spec.units}))
        found["dummies"].add(dummies)
    for key, (words, least, most) in SEGMENT_ENVELOPE.items():
        assert {least, most} <= found[key], f"no sweep cell at a bound of the {words}"
