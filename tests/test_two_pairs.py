"""The four-group array and the VGA's two input pairs"""

from collections import Counter

import pytest

from garland.array import MosGroup, centroids, check_centroids, mos_pair_array, pairs_side_by_side, quad_centroid
from garland.cells.ota_tiles import TWO_PAIRS, two_pair_tile
from garland.tech import rule

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
COUNTS = {letter: 4 for letter in "ABCD"}


def test_four_groups_share_one_centroid_in_two_rows():
    pattern = quad_centroid(COUNTS)
    print(f"pattern {pattern.rows}")
    assert pattern.rows == ["ABCDDCBA", "CDABBADC"]
    found = check_centroids(pattern.rows, 3000, 20000)
    assert len({point for point in found.values()}) == 1


def test_eight_units_a_group_repeat_the_rows():
    pattern = quad_centroid({letter: 8 for letter in "ABCD"})
    assert pattern.rows == ["ABCDDCBA" * 2, "CDABBADC" * 2]


@pytest.mark.parametrize("counts, words", [
    ({"A": 4, "B": 4, "C": 4}, "takes four groups"),
    ({"A": 4, "B": 4, "C": 4, "D": 8}, "equal counts divisible by 4"),
    ({"A": 8, "B": 4, "C": 4, "D": 4}, "equal counts divisible by 4"),
    ({letter: 6 for letter in "ABCD"}, "equal counts divisible by 4"),
    ({letter: 0 for letter in "ABCD"}, "at least one"),
])
def test_four_groups_that_cannot_share_a_centroid_are_refused(counts, words):
    print(f"asking for {counts}")
    with pytest.raises(ValueError, match=words):
        quad_centroid(counts)


@pytest.mark.parametrize("groups, words", [
    ({**TWO_PAIRS, "C": MosGroup("dc", "fp", "tf")}, "drain 'dc' of group C is neither"),
    ({**TWO_PAIRS, "D": MosGroup("da", "sp", "tf")}, "must each be a net of its own"),
    ({**TWO_PAIRS, "D": MosGroup("da", "fn", "tx")}, "more than the two"),
    ({**TWO_PAIRS, "C": MosGroup("db", "ts", "tf")}, "gate 'ts' of group C is on a source"),
    ({key: TWO_PAIRS[key] for key in "ABC"}, "groups A and B, or A to D"),
])
def test_four_groups_whose_nets_the_routing_cannot_join_are_refused(groups, words):
    print(f"asking for groups {sorted(groups)}")
    rows = ["ABCDDCBA", "CDABBADC"]
    pattern = quad_centroid(COUNTS)
    if len(groups) == 3:
        pattern.rows = [row.replace("D", "C") for row in rows]
    with pytest.raises(ValueError, match=words):
        mos_pair_array(NFET, 2000, 1000, 1, groups, pattern, None, "vss")


def test_the_pairs_hold_each_group_on_its_own_nets():
    print("building the VGA's pairs at its sizes")
    draw, circuit = two_pair_tile(w=10000, l=1000, nf=1)
    devices = Counter(tuple(nets[:3]) for kind, _, nets, _ in circuit.elements if kind == "device")
    assert devices == {("da", "sp", "ts"): 4, ("db", "sn", "ts"): 4, ("db", "fp", "tf"): 4, ("da", "fn", "tf"): 4,
                       ("vss", "vss", "vss"): 4}
    labels = {(layer, text) for layer, text, _, _ in draw.labels}
    assert {("met2_label", gate) for gate in ("sp", "sn", "fp", "fn")} <= labels
    assert {("met3_label", net) for net in ("da", "db", "ts", "tf")} <= labels


def test_the_gate_channel_holds_four_tracks_at_met2_spacing():
    print("reading the gate channel of the VGA's pairs")
    draw, _ = two_pair_tile(w=10000, l=1000, nf=1)
    met2 = draw.region("met2").merged()
    assert met2.space_check(rule("m2.2")).is_empty()
    gates = [y for layer, text, _, y in draw.labels if layer == "met2_label" and text in ("sp", "sn", "fp", "fn")]
    assert len(set(gates)) == 4


def test_the_pairs_are_drawn_the_same_twice():
    first, _ = two_pair_tile(w=10000, l=1000, nf=1)
    second, _ = two_pair_tile(w=10000, l=1000, nf=1)
    for layer in ("diff", "poly", "met1", "met2", "met3", "via1", "via2"):
        assert (first.region(layer) ^ second.region(layer)).is_empty(), layer


def test_pairs_side_by_side_keep_each_pair_on_its_own_half():
    pattern = pairs_side_by_side(COUNTS)
    print(f"pattern {pattern.rows}")
    assert pattern.rows == ["ABBACDDC", "BAABDCCD"]
    assert not pattern.centred
    found = centroids(pattern.rows, 1000, 20000)
    assert found["A"] == found["B"] == (1500, -10000)
    assert found["C"] == found["D"] == (5500, -10000)


@pytest.mark.parametrize("counts, words", [
    ({"A": 4, "B": 4, "C": 4}, "take four groups"),
    ({"A": 4, "B": 4, "C": 4, "D": 6}, "equal counts divisible by 4"),
])
def test_pairs_side_by_side_refuse_what_a_pair_cannot_centre(counts, words):
    with pytest.raises(ValueError, match=words):
        pairs_side_by_side(counts)
