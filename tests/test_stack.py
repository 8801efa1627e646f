"""Stacks: rows of units of their own size in one ring"""

import klayout.db as db
import pytest

from garland.array import STACK_ENVELOPE, MosGroup, MosRow, mos_stack_array
from garland.cells import sweep
from garland.cells.ota_tiles import NFET, PFET, nbias_tile, pbias_tile
from garland.tech import rule
from test_array import FINGER_BOUNDS

GROUPS = dict(sweep.STACK_GROUPS)
PORTS = sweep.STACK_PORTS


def build(rows, groups=None, ports=None, kind=NFET, rail="vss"):
    """Build a stack; its ports are the nets of the groups in its rows unless given."""
    groups = groups or GROUPS
    if ports is None:
        used = {letter for spec in rows for letter in spec.units}
        ports = sorted({net for letter in used & set(groups) for net in vars(groups[letter]).values() if net})
    return mos_stack_array(kind, rows, groups, rail, ports)


def row(**size):
    sizes = {"w": 420, "l": 500, "nf": 1, "units": "ABC"}
    sizes.update(size)
    return MosRow(sizes["w"], sizes["l"], sizes["nf"], sizes["units"])


@pytest.mark.parametrize("key, inside, past, words", FINGER_BOUNDS + [
    ("units", "A", "", "units per row units = 0 is under the array's least of 1"),
    ("units", "ABC" * 8, "ABC" * 8 + "A", "units per row units = 25 is over the array's most of 24"),
])
def test_each_size_bound_builds_inside_and_is_refused_past_it(key, inside, past, words):
    print(f"building a stack row with {key} = {inside!r}, then {past!r}")
    build([row(**{key: inside})])
    with pytest.raises(ValueError, match=words):
        build([row(**{key: past})])


def test_rows_bounds():
    print("stacking one, four, none and five rows")
    build([row()])
    build([row()] * 4)
    with pytest.raises(ValueError, match="rows per stack rows = 0 is under the array's least of 1"):
        build([])
    with pytest.raises(ValueError, match="rows per stack rows = 5 is over the array's most of 4"):
        build([row()] * 5)


@pytest.mark.parametrize("inside, past, words", [
    (0, -1, "dummy fingers at each row end dummies = -1 is under the array's least of 0"),
    (4, 5, "dummy fingers at each row end dummies = 5 is over the array's most of 4"),
])
def test_dummy_finger_bounds(inside, past, words):
    print(f"ending each row in {inside} dummy fingers, then {past}")
    rows = [row(nf=2, units="ABC")]
    _, fingers = mos_stack_array(NFET, rows, GROUPS, "vss", PORTS, inside)
    assert len(fingers) == 2 * inside + 3 * 2
    assert fingers[:inside] == fingers[len(fingers) - inside:] == [("vss",) * 4 + (420, 500)] * inside
    with pytest.raises(ValueError, match=words):
        mos_stack_array(NFET, rows, GROUPS, "vss", PORTS, past)


def test_net_and_gate_counts_past_their_bounds_are_refused():
    print("adding a seventh source and drain net to a row of six, then a fourth gate net to a row of three")
    build([row(units="ABC")])
    seven = dict(GROUPS, E=MosGroup("de", "ga", "sa"))
    with pytest.raises(ValueError, match="source and drain nets per row nets = 7 is over the array's most of 6"):
        build([row(units="ABCE")], seven, PORTS + ["de"])
    four = dict(GROUPS, E=MosGroup("dc", "ge"))
    with pytest.raises(ValueError, match="gate nets per row gates = 4 is over the array's most of 3"):
        build([row(units="ABCE")], four, PORTS + ["ge"])


@pytest.mark.parametrize("groups, units, ports, words", [
    (GROUPS, "ABX", None, r"holds letters \['X'\] that name no group"),
    (dict(GROUPS, A=MosGroup("da", "vss", "sa")), "ABC", PORTS, "group A has its gate or drain on the rail"),
    (dict(GROUPS, A=MosGroup("vss", "ga", "sa")), "ABC", PORTS, "group A has its gate or drain on the rail"),
    (dict(GROUPS, A=MosGroup("da", "ga", "da")), "ABC", PORTS, "group A has its drain and source on one net 'da'"),
    (GROUPS, "ABC", [port for port in PORTS if port != "dc"], "net 'dc' has a single track and is not a port"),
    (GROUPS, "AB", PORTS, r"ports \['dc', 'gc'\] are on no track"),
])
def test_nets_that_the_stack_cannot_route_are_refused(groups, units, ports, words):
    print(f"asking for row {units} with ports {ports}")
    with pytest.raises(ValueError, match=words):
        build([row(units=units)], groups, ports)


@pytest.mark.parametrize("units", ["AAB", "BAA"])
def test_an_off_centre_row_is_refused_in_both_orders(units):
    print(f"asking for a centred row {units}")
    groups = {"A": MosGroup("da", "ga"), "B": MosGroup("db", "ga")}
    with pytest.raises(ValueError, match="centroid"):
        build([MosRow(420, 500, 1, units, centred=True)], groups, ["da", "db", "ga"])
    build([MosRow(420, 500, 1, "ABBA", centred=True)], groups, ["da", "db", "ga"])


def merged(draw, layer):
    return draw.region(layer).merged()


@pytest.mark.parametrize("kind", [NFET, PFET])
def test_every_via_lands_on_its_metals_alone(kind):
    print("checking each via1 and via2 cut of the sweep's bounds stack")
    name = "gt_sweep_stack_bounds" if kind == NFET else "gt_sweep_pmos_stack_bounds"
    tile, size = sweep.stack_cells()[name]
    draw, _ = tile(name, *size)
    for cut_layer, lower, upper in (("via1", "met1", "met2"), ("via2", "met2", "met3")):
        below, above = merged(draw, lower), merged(draw, upper)
        for cut in draw.region(cut_layer).each():
            box = db.Region(cut)
            assert below.interacting(box).count() == 1 and above.interacting(box).count() == 1
            assert (box - below).is_empty() and (box - above).is_empty()
    assert merged(draw, "met2").space_check(rule("m2.2")).is_empty()
    assert merged(draw, "met3").space_check(rule("m3.2")).is_empty()


def test_every_joined_net_is_one_piece_of_met2_and_met3():
    print("counting the met3 columns of the PMOS bias stack")
    draw, _ = pbias_tile()
    columns = merged(draw, "met3")
    assert columns.count() == 6, "cx, cy, vbp, pb, pg and vcp each have one column"


def test_the_bias_stacks_hold_their_finger_counts():
    print("counting the fingers of the NMOS and PMOS bias stacks")
    _, nbias = nbias_tile(tail=16)
    devices = [(terminals, params) for _, _, terminals, params in nbias.elements]
    assert sum(1 for nets, _ in devices if nets[:2] == ["tail", "ibias"]) == 16
    assert sum(1 for nets, _ in devices if nets[:2] == ["ibias", "ibias"]) == 2
    _, pbias = pbias_tile(mirror=8)
    devices = [(terminals, params) for _, _, terminals, params in pbias.elements]
    assert sum(1 for nets, _ in devices if nets[:2] == ["cmfb", "cx"]) == 8
    with pytest.raises(ValueError, match="tail = 6 must be a positive multiple of 4"):
        nbias_tile(tail=6)


def test_the_sweep_reaches_both_bounds_of_every_stack_parameter():
    print("collecting the sizes of the stack sweep")
    found = {key: set() for key in STACK_ENVELOPE}
    for tile, (kind, rows, rail, dummies) in sweep.stack_cells().values():
        draw, _ = tile("probe", kind, rows, rail, dummies)
        found["rows"].add(len(rows))
        found["dummies"].add(dummies)
        for spec in rows:
            found["w"].add(spec.w)
            found["l"].add(spec.l)
            found["nf"].add(spec.nf)
            found["units"].add(len(spec.units))
    for key in ("w", "l", "nf", "dummies"):
        words, least, most = STACK_ENVELOPE[key]
        assert {least, most} <= found[key], f"no sweep row at a bound of the {words}"
    assert STACK_ENVELOPE["units"][2] in found["units"] and STACK_ENVELOPE["rows"][2] in found["rows"]
