"""Interdigitated and side-by-side patterns, and the PMOS mirror array"""

import klayout.db as db
import pytest

from garland.array import (
    MosGroup, Pattern, RowTracks, centroids, common_centroid, interdigitated, mos_pair_array, side_by_side,
)
from garland.devices import head_contact, mos_fingers
from garland.ring import tap_ring
from garland.tech import rule

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIRROR = {"A": MosGroup(drain="din", gate="din"), "B": MosGroup(drain="dout", gate="din")}
PAIR = {"A": MosGroup(drain="da", gate="ga"), "B": MosGroup(drain="db", gate="gb")}


def test_one_to_four_puts_the_single_unit_in_the_middle():
    pattern = interdigitated({"A": 1, "B": 4})
    assert pattern.rows == ["BBABB"]
    assert not pattern.centred
    found = centroids(pattern.rows, 1000, 0)
    assert found["A"] == pytest.approx(found["B"])


@pytest.mark.parametrize("counts", [{"A": 2, "B": 8}, {"A": 8, "B": 2}])
def test_one_to_four_over_two_periods_shares_the_centroid_in_both_orders(counts):
    row = interdigitated(counts).rows[0]
    fewer = min(counts, key=counts.get)
    assert row.count(fewer) == 2 and len(row) == 10
    found = centroids([row], 1000, 0)
    assert found["A"] == pytest.approx(found["B"])


def test_equal_counts_alternate_and_stay_one_pitch_apart():
    pattern = interdigitated({"A": 4, "B": 4}, rows=2)
    assert pattern.rows == ["ABAB", "ABAB"]
    found = centroids(pattern.rows, 1000, 5000)
    assert found["B"][0] - found["A"][0] == pytest.approx(1000)
    assert found["B"][1] == pytest.approx(found["A"][1])


def test_an_odd_share_leans_the_single_unit_left():
    assert interdigitated({"A": 1, "B": 3}).rows == ["BABB"]


@pytest.mark.parametrize("counts", [{"A": 2, "B": 3}, {"A": 3, "B": 2}])
def test_a_ratio_that_cannot_be_spread_evenly_is_refused_in_both_orders(counts):
    with pytest.raises(ValueError, match="whole multiple of the smaller"):
        interdigitated(counts)


def test_counts_that_the_rows_do_not_share_are_refused():
    with pytest.raises(ValueError, match="2 rows do not share evenly"):
        interdigitated({"A": 1, "B": 4}, rows=2)
    with pytest.raises(ValueError, match="2 rows do not share evenly"):
        side_by_side({"A": 3, "B": 4}, rows=2)


def test_empty_or_third_groups_are_refused():
    with pytest.raises(ValueError, match="at least one is needed"):
        interdigitated({"A": 0, "B": 4})
    with pytest.raises(ValueError, match="two groups"):
        side_by_side({"A": 4, "B": 4, "C": 4})


def test_an_array_without_one_of_its_groups_is_refused():
    with pytest.raises(ValueError, match="group A has no unit"):
        mos_pair_array(PFET, 420, 500, 1, MIRROR, Pattern("side by side", ["BBBB", "BBBB"], False), "vdd", "vdd")


def test_side_by_side_keeps_each_group_together():
    assert side_by_side({"A": 4, "B": 4}, rows=2).rows == ["AABB", "AABB"]


def test_every_matched_row_ends_in_its_dummy_fingers():
    nf, dummies = 2, 1
    pattern = interdigitated({"A": 2, "B": 8}, rows=2)
    _, fingers = mos_pair_array(PFET, 420, 1000, nf, MIRROR, pattern, "vdd", "vdd", dummies)
    length = 2 * dummies + len(pattern.rows[0]) * nf
    rows = [fingers[index:index + length] for index in range(0, len(fingers), length)]
    assert len(rows) == 2
    for row in rows:
        assert row[:dummies] == row[length - dummies:] == [("vdd",) * 4] * dummies
    letters = ["".join("A" if unit[0] == "din" else "B" for unit in row[dummies:length - dummies:nf]) for row in rows]
    assert letters == pattern.rows


def cuts_between(draw, y1, y2):
    """The via2 cuts that lie wholly between two heights."""
    return [box for box in draw.region("via2").each() if y1 <= box.bbox().bottom and box.bbox().top <= y2]


def channel(w, draw):
    """The y range between the lower matched row's top edge and the upper row's bottom edge."""
    bottoms = sorted({box.bbox().bottom for box in draw.region("diff").merged().each()})
    upper = min(y for y in bottoms if y > 0)
    return w, upper


def test_the_mirror_joins_both_gate_tracks_to_the_diode_column_only():
    w = 2000
    draw, _ = mos_pair_array(PFET, w, 1000, 2, MIRROR, common_centroid({"A": 4, "B": 4}), "vdd", "vdd")
    low, high = channel(w, draw)
    cuts = cuts_between(draw, low, high)
    middle = draw.bbox(["diff"]).center().x
    assert cuts and all(box.bbox().right < middle for box in cuts), "a gate cut lies outside the diode column"
    assert len({box.bbox().bottom for box in cuts}) == 2, "both gate tracks must reach the diode column"


def test_the_pair_has_no_cut_on_its_gate_tracks():
    w = 2000
    draw, _ = mos_pair_array(NFET, w, 1000, 2, PAIR, common_centroid({"A": 4, "B": 4}), "s", "vss")
    low, high = channel(w, draw)
    assert not cuts_between(draw, low, high)


def ring_cuts(draw):
    """The via1 cuts that lie outside the array's diffusion, over the ring."""
    box = draw.bbox(["diff"])
    return [cut for cut in draw.region("via1").each() if cut.bbox().right < box.left or cut.bbox().left > box.right]


def test_a_source_on_the_rail_is_joined_to_the_ring_on_both_sides():
    draw, _ = mos_pair_array(PFET, 2000, 1000, 2, MIRROR, common_centroid({"A": 4, "B": 4}), "vdd", "vdd")
    cuts = ring_cuts(draw)
    assert len(cuts) == 4
    met1 = draw.region("met1").merged()
    assert all(met1.interacting(db.Region(cut)).count() == 1 for cut in cuts)
    draw, _ = mos_pair_array(NFET, 2000, 1000, 2, PAIR, common_centroid({"A": 4, "B": 4}), "s", "vss")
    assert not ring_cuts(draw)


def test_the_pmos_array_sits_in_one_well_without_the_nmos_marker():
    draw, _ = mos_pair_array(PFET, 420, 500, 1, MIRROR, common_centroid({"A": 4, "B": 4}), "vdd", "vdd")
    well = draw.region("nwell").merged()
    assert well.count() == 1
    for layer, enclosure in (("diff", rule("diff/tap.17")), ("tap", rule("diff/tap.19"))):
        inside = draw.region(layer).merged()
        assert (inside - well).is_empty()
        assert well.enclosing_check(inside, enclosure).is_empty(), f"nwell passes {layer} by less than {enclosure} nm"
    assert draw.region("hvntm").is_empty()
    assert (well - draw.region("hvi")).is_empty()
    assert (draw.region("nsdm") & draw.region("psdm")).is_empty()


def test_pmos_gate_contacts_stay_clear_of_psdm():
    assert head_contact(PFET, -10) == rule("psd.5a") + rule("licon.9")
    group = mos_fingers(PFET, 420, 500, 2)
    psdm = group.drawing.region("psdm")
    contacts = group.drawing.region("licon").interacting(group.drawing.region("poly")) - group.drawing.region("diff")
    assert not contacts.is_empty()
    assert psdm.separation_check(contacts, rule("licon.9")).is_empty()
    assert (contacts & psdm).is_empty()


def test_only_the_ntap_ring_carries_a_well():
    ntap, outer = tap_ring("ntap", 0, 0, 10000, 10000, "vdd")
    assert ntap.region("nwell").bbox() == db.Box(*outer).enlarged(rule("diff/tap.19"), rule("diff/tap.19"))
    ptap, _ = tap_ring("ptap", 0, 0, 10000, 10000, "vss")
    assert ptap.region("nwell").is_empty()


@pytest.mark.parametrize("groups, source, rail, words", [
    ({"A": MosGroup("d", "ga"), "B": MosGroup("d", "gb")}, "s", "vss", "must be two nets"),
    ({"A": MosGroup("vss", "ga"), "B": MosGroup("db", "gb")}, "s", "vss", "must be two nets"),
    ({"A": MosGroup("da", "ga"), "B": MosGroup("s", "gb")}, "s", "vss", "must be two nets"),
    ({"A": MosGroup("da", "s"), "B": MosGroup("db", "gb")}, "s", "vss", "gate 's' of group A"),
    ({"A": MosGroup("da", "ga"), "B": MosGroup("db", "vss")}, "s", "vss", "gate 'vss' of group B"),
])
def test_nets_that_the_routing_cannot_join_are_refused(groups, source, rail, words):
    with pytest.raises(ValueError, match=words):
        mos_pair_array(NFET, 420, 500, 1, groups, common_centroid({"A": 4, "B": 4}), source, rail)


SHARED = {"A": MosGroup(drain="fa", gate="vbp"), "B": MosGroup(drain="fb", gate="vbp")}
SPLIT = {"A": MosGroup(drain="oa", gate="vcn", source="sa"), "B": MosGroup(drain="ob", gate="vcn", source="sb")}


def test_two_groups_on_one_gate_get_their_tracks_bridged():
    print("drawing a shared-gate array and reading its gate channel")
    w = 2000
    draw, _ = mos_pair_array(NFET, w, 1000, 2, SHARED, common_centroid({"A": 4, "B": 4}), "vss", "vss")
    low, high = channel(w, draw)
    met2 = draw.region("met2").merged() & db.Region(db.Box(-10**6, low, 10**6, high))
    assert met2.count() == 1, f"the gate channel holds {met2.count()} met2 pieces, not one bridged net"
    assert not cuts_between(draw, low, high)


@pytest.mark.parametrize("w", [420, 2555, 2560, 12000])
def test_split_sources_take_four_tracks_that_never_overlap(w):
    print(f"drawing a split-source array at w = {w} nm")
    draw, fingers = mos_pair_array(NFET, w, 500, 2, SPLIT, common_centroid({"A": 4, "B": 4}), None, "vss")
    met2 = draw.region("met2").merged()
    assert met2.count() == 4 * 2 + 1
    assert met2.space_check(rule("m2.2")).is_empty()
    assert {source for drain, gate, source, body in fingers if drain != "vss"} == {"sa", "sb"}
    met1 = draw.region("met1").merged()
    for cut in draw.region("via1").each():
        box = db.Region(cut)
        assert met1.interacting(box).count() == 1 and met2.interacting(box).count() == 1


def test_split_sources_are_labelled_on_both_source_columns():
    print("reading the labels of a split-source array")
    draw, _ = mos_pair_array(NFET, 2000, 500, 1, SPLIT, common_centroid({"A": 4, "B": 4}), None, "vss")
    labels = {text for layer, text, x, y in draw.labels if layer == "met3_label"}
    assert labels == {"oa", "ob", "sa", "sb"}


@pytest.mark.parametrize("groups, words", [
    ({"A": MosGroup("oa", "g", "sa"), "B": MosGroup("ob", "g", "vss")}, "neither can be the rail"),
    ({"A": MosGroup("vss", "g", "sa"), "B": MosGroup("ob", "g", "sb")}, "must be two nets"),
    ({"A": MosGroup("sb", "g", "sa"), "B": MosGroup("ob", "g", "sb")}, "must be two nets"),
    ({"A": MosGroup("oa", "sb", "sa"), "B": MosGroup("ob", "g", "sb")}, "gate 'sb' of group A is on a source"),
])
def test_split_nets_that_the_routing_cannot_join_are_refused(groups, words):
    print(f"asking for groups {groups}")
    with pytest.raises(ValueError, match=words):
        mos_pair_array(NFET, 2000, 500, 1, groups, common_centroid({"A": 4, "B": 4}), None, "vss")


def test_the_split_and_shared_sweep_reaches_the_width_bounds_and_the_packing_edge():
    print("listing the widths of the split and shared sweep cells")
    from garland.cells.sweep import bound, first_spread_width, shared_and_split_cells
    widths = {size[0] for _, size in shared_and_split_cells().values()}
    edge = first_spread_width(split=True)
    assert {bound("w", "least"), bound("w", "most"), edge - 5, edge} <= widths
    assert RowTracks.for_width(edge - 5, split=True).packed and not RowTracks.for_width(edge, split=True).packed
