"""Resistor unit and resistor array"""

import pytest

from garland.array import RES_ENVELOPE, RES_TRACKS, Pattern, ResGroup, ResPlan, common_centroid, res_pair_array
from garland.cells import resarray, sweep
from garland.devices import HEAD, RES_WIDTHS, res_kind, res_unit
from garland.tech import rule

GROUPS = {"A": ResGroup("a0", "a1"), "B": ResGroup("b0", "b1")}


def build(w=350, l=1000, row="ABBA", centred=True):
    return res_pair_array(w, l, GROUPS, Pattern("test", [row], centred), "vss")


def test_kit_widths_give_their_model_names():
    assert res_kind(2850) == "sky130_fd_pr__res_high_po_2p85"
    assert res_kind(350) == "sky130_fd_pr__res_high_po_0p35"
    with pytest.raises(ValueError, match="resistor width w = 2.8 um is not a kit width"):
        res_kind(2800)


@pytest.mark.parametrize("w", RES_WIDTHS)
def test_marker_spans_the_body_and_the_heads_reach_past_it(w):
    unit = res_unit(w, 40000)
    marker = unit.drawing.region("polyres").bbox()
    assert (marker.height(), marker.width()) == (40000, w)
    poly = unit.drawing.region("poly").bbox()
    assert poly.top - marker.top == HEAD == 2080
    assert marker.bottom - poly.bottom == HEAD


@pytest.mark.parametrize("w, slots", [(350, 1), (690, 1), (1410, 2), (2850, 4), (5730, 8)])
def test_slots_fill_the_head_with_the_poly_around_them(w, slots):
    unit = res_unit(w, 1000)
    found = unit.slots()
    assert len(found) == slots
    assert found[0][0] >= 80 and found[-1][1] <= w - 80
    assert all(x2 - x1 == rule("licon.1b") for x1, x2 in found)


def test_one_row_common_centroid():
    assert common_centroid({"A": 8, "B": 8}, rows=1).rows == ["ABBA" * 4]
    with pytest.raises(ValueError, match="one-row common centroid needs equal counts divisible by 2"):
        common_centroid({"A": 3, "B": 3}, rows=1)
    with pytest.raises(ValueError, match="one or two rows, not 3"):
        common_centroid({"A": 6, "B": 6}, rows=3)


@pytest.mark.parametrize("key, inside, past, words", [
    ("l", 1000, 995, "body length l = 0.995 um is under the array's least of 1 um"),
    ("l", 100000, 100005, "body length l = 100.005 um is over the array's most of 100 um"),
])
def test_length_bounds(key, inside, past, words):
    build(l=inside)
    with pytest.raises(ValueError, match=words):
        build(l=past)


@pytest.mark.parametrize("inside, past, words", [
    ("AB", "ABB", "units per group units = 1 is under the array's least of 2"),
    ("AB", "BAA", "units per group units = 1 is under the array's least of 2"),
    ("AB" * 16, "AB" * 16 + "A", "units per group units = 17 is over the array's most of 16"),
    ("AB" * 16, "AB" * 16 + "B", "units per group units = 17 is over the array's most of 16"),
])
def test_unit_bounds_in_both_orders(inside, past, words):
    build(row=inside * 2 if len(inside) == 2 else inside, centred=False)
    with pytest.raises(ValueError, match=words):
        build(row=past, centred=False)


@pytest.mark.parametrize("row", ["ABBAAB", "BAABBA" + "A"])
def test_off_centre_rows_are_refused(row):
    with pytest.raises(ValueError, match="centroid"):
        build(row=row)


def test_other_letters_and_rows_are_refused():
    with pytest.raises(ValueError, match="group other than A and B"):
        build(row="ABCA", centred=False)
    with pytest.raises(ValueError, match="one row"):
        res_pair_array(350, 1000, GROUPS, common_centroid({"A": 4, "B": 4}), "vss")


def test_every_unit_is_on_its_string_and_dummies_on_the_rail():
    _, units = build(row="ABBAABBA")
    assert units[:2] == [("vss", "vss", "vss")] * 2
    a = [unit for unit in units if unit[0].startswith("a")]
    assert [unit[0] for unit in a] == ["a0", "a_1", "a_2", "a_3"]
    assert a[-1][1] == "a1"


def wiring(row, w=2850):
    """Length of met2 along each string and the count of its risers to each track, from the plan."""
    plan = ResPlan(res_unit(w, 1000), "D" + row + "D")
    found = {}
    for letter, columns in plan.strings().items():
        span = sum(plan.centre(b) - plan.centre(a) for a, b in zip(columns, columns[1:]))
        leads = plan.centre(columns[0]) + (plan.width - plan.centre(columns[-1]))
        risers = sorted(RES_TRACKS[(letter, side)] for side in ("upper", "lower")) * len(columns)
        found[letter] = (span + leads, sorted(risers))
    return found


@pytest.mark.parametrize("units", [2, 4, 8, 16])
def test_both_strings_have_the_same_wiring(units):
    found = wiring(common_centroid({"A": units, "B": units}, rows=1).rows[0])
    assert found["A"] == found["B"]


def test_the_tile_is_two_strings_of_eight_long_units():
    _, circuit = resarray.build()
    devices = [element for element in circuit.elements if element[0] == "device"]
    assert len(devices) == 18
    assert {element[1] for element in devices} == {"sky130_fd_pr__res_high_po_2p85"}
    assert {element[3]["l"] for element in devices} == {40000}


def test_the_sweep_reaches_both_bounds():
    sizes = sweep.res_sizes().values()
    widths = {w for w, _, _ in sizes}
    lengths = {l for _, l, _ in sizes}
    units = {pattern.rows[0].count("A") for _, _, pattern in sizes}
    assert {RES_WIDTHS[0], RES_WIDTHS[-1]} <= widths
    assert set(RES_ENVELOPE["l"][1:]) <= lengths
    assert set(RES_ENVELOPE["units"][1:]) <= units
