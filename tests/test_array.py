"""Array compiler: patterns and centroids"""

import klayout.db as db
import pytest

from garland.array import (
    DUMMY_FINGERS, GATE_TRACK, GATE_TRACK_GAP, GATE_TRACK_SPACE, PAIR_ENVELOPE, MosGroup, Pattern, RowTracks, centroids,
    check_centroids, common_centroid, mos_pair_array,
)
from garland.build import build
from garland.cells import sweep
from garland.devices import head_contact, mos_fingers
from garland.tech import rule

PITCH_X = 13790
PITCH_Y = 13500


def test_common_centroid_rows():
    assert common_centroid({"A": 4, "B": 4}).rows == ["ABBA", "BAAB"]
    assert common_centroid({"A": 8, "B": 8}).rows == ["ABBAABBA", "BAABBAAB"]
    assert common_centroid({"A": 4, "B": 4}).centred


def test_abba_over_baab_centroids_agree():
    found = check_centroids(["ABBA", "BAAB"], PITCH_X, PITCH_Y)
    assert found["A"] == pytest.approx((1.5 * PITCH_X, -0.5 * PITCH_Y))
    assert found["B"] == pytest.approx(found["A"])


@pytest.mark.parametrize("rows", [["AABB", "AABB"], ["BBAA", "BBAA"]])
def test_side_by_side_is_refused_in_both_orders(rows):
    with pytest.raises(ValueError, match="more than one 5 nm grid step"):
        check_centroids(rows, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("rows", [["ABBA", "ABBA"], ["BAAB", "BAAB"]])
def test_same_row_twice_passes(rows):
    check_centroids(rows, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("rows", [["AB", "AB"], ["BA", "BA"]])
def test_one_pitch_apart_is_refused(rows):
    found = centroids(rows, PITCH_X, PITCH_Y)
    assert abs(found["A"][0] - found["B"][0]) == PITCH_X
    with pytest.raises(ValueError, match="centroid"):
        check_centroids(rows, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("rows", [["ABBA", "BABA"], ["ABAB", "BAAB"]])
def test_vertical_or_horizontal_skew_is_refused(rows):
    with pytest.raises(ValueError, match="centroid"):
        check_centroids(rows, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("row", ["AB", "BA"])
def test_one_grid_step_passes_and_just_past_it_fails(row):
    check_centroids([row], 5, 0)
    with pytest.raises(ValueError, match="centroid"):
        check_centroids([row], 6, 0)


def test_garbled_patterns_are_refused():
    with pytest.raises(ValueError, match="equal length"):
        check_centroids(["ABBA", "BAA"], PITCH_X, PITCH_Y)
    with pytest.raises(ValueError, match="two groups"):
        check_centroids(["AAAA"], PITCH_X, PITCH_Y)
    with pytest.raises(ValueError, match="divisible by 4"):
        common_centroid({"A": 3, "B": 3})
    with pytest.raises(ValueError, match="two groups"):
        common_centroid({"A": 4})


def test_pair_array_refuses_a_third_group():
    groups = {"A": MosGroup("da", "ga"), "B": MosGroup("db", "gb")}
    with pytest.raises(ValueError, match="group other than A, B"):
        mos_pair_array("sky130_fd_pr__nfet_g5v0d10v5", 10000, 1000, 10, groups, centred("ABCA", "BAAB"), "s", "vss")


NFET = "sky130_fd_pr__nfet_g5v0d10v5"
GROUPS = {"A": MosGroup("da", "ga"), "B": MosGroup("db", "gb")}


def centred(*rows):
    return Pattern("common centroid", list(rows), True)


def build_pair(w=420, l=500, nf=1, rows=("ABBA", "BAAB")):
    return mos_pair_array(NFET, w, l, nf, GROUPS, centred(*rows), "s", "vss")[0]


# Each finger size bound of the MOS arrays: a value on it, one just past it and the refusal
FINGER_BOUNDS = [
    ("w", 420, 415, "finger width w = 0.415 um is under the array's least of 0.42 um"),
    ("w", 12000, 12005, "finger width w = 12.005 um is over the array's most of 12 um"),
    ("l", 500, 495, "gate length l = 0.495 um is under the array's least of 0.5 um"),
    ("l", 20000, 20005, "gate length l = 20.005 um is over the array's most of 20 um"),
    ("nf", 1, 0, "finger count nf = 0 is under the array's least of 1"),
    ("nf", 32, 33, "finger count nf = 33 is over the array's most of 32"),
]


@pytest.mark.parametrize("key, inside, past, words", FINGER_BOUNDS)
def test_each_size_bound_builds_inside_and_is_refused_past_it(key, inside, past, words):
    sizes = {"w": 420, "l": 500, "nf": 1}
    build_pair(**{**sizes, key: inside})
    with pytest.raises(ValueError, match=words):
        build_pair(**{**sizes, key: past})


@pytest.mark.parametrize("inside, past, words", [
    (("ABBA", "BAAB"), ("ABB", "BAA"), "units per row units = 3 is under the array's least of 4"),
    (("ABBA" * 4, "BAAB" * 4), ("ABBA" * 4 + "A", "BAAB" * 4 + "B"),
     "units per row units = 17 is over the array's most of 16"),
])
def test_unit_count_bounds(inside, past, words):
    build_pair(rows=inside)
    with pytest.raises(ValueError, match=words):
        build_pair(rows=past)


@pytest.mark.parametrize("rows", [("ABBA", "BAAA"), ("ABBA", "BABB")])
def test_unequal_groups_are_refused_in_both_orders(rows):
    with pytest.raises(ValueError, match="centroid"):
        build_pair(rows=rows)


def test_rows_of_unequal_length_are_refused():
    with pytest.raises(ValueError, match="equal length"):
        build_pair(rows=("ABBA", "BAABBA"))


def merged(draw, layer):
    return draw.region(layer).merged()


@pytest.mark.parametrize("w", [420, 1100, 2125, 2130, 12000])
def test_row_tracks_never_overlap(w):
    draw = build_pair(w=w, nf=2)
    met2 = merged(draw, "met2")
    assert met2.count() == 3 * 2 + 2, f"{met2.count()} met2 pieces at w = {w} nm, not six row and two gate tracks"
    assert met2.space_check(rule("m2.2")).is_empty()


@pytest.mark.parametrize("w", [420, 12000])
def test_every_row_via_lands_on_one_strip_and_one_track(w):
    draw = build_pair(w=w, nf=2)
    met1, met2 = merged(draw, "met1"), merged(draw, "met2")
    for cut in draw.region("via1").each():
        box = db.Region(cut)
        assert met1.interacting(box).count() == 1
        assert met2.interacting(box).count() == 1
        assert (box - met1).is_empty() and (box - met2).is_empty()


def gate_pieces(draw, plan_y):
    """The met1 pieces that reach the via1 cuts on one gate track."""
    met1, met2 = merged(draw, "met1"), merged(draw, "met2")
    track = met2.interacting(db.Region(db.Box(0, plan_y - 5, 10, plan_y + 5)))
    cuts = draw.region("via1").interacting(track)
    return met1.interacting(cuts)


@pytest.mark.parametrize("l", [500, 2000])
def test_single_finger_gate_stubs_stay_apart(l):
    draw = build_pair(w=420, l=l, nf=1)
    unit = mos_fingers(NFET, 420, l, 1, RowTracks.for_width(420).reach)
    first = 420 + unit.bar_reach + GATE_TRACK_GAP + GATE_TRACK // 2
    second = first + GATE_TRACK + GATE_TRACK_SPACE
    a, b = gate_pieces(draw, first), gate_pieces(draw, second)
    assert a.count() == 4 and b.count() == 4
    assert (a & b).is_empty()
    assert a.separation_check(b, rule("m1.2")).is_empty()


def test_packed_tracks_widen_the_strips_and_move_the_heads_out():
    packed = RowTracks.for_width(420)
    assert packed.packed and packed.reach > 0
    assert head_contact(NFET, packed.reach) == packed.reach + rule("m1.2") + rule("m1.5")
    assert head_contact(NFET, -10) == 190
    assert not RowTracks.for_width(10000).packed


def test_the_sweep_reaches_both_bounds_of_every_parameter():
    keys = ("w", "l", "nf", "units", "dummies")
    found = {key: set() for key in keys}
    rows = set()
    for *values, dummy_rows in sweep.sizes().values():
        rows.add(dummy_rows)
        for key, value in zip(keys, values):
            found[key].add(value)
    for key, (words, least, most) in PAIR_ENVELOPE.items():
        assert {least, most} <= found[key], f"no sweep cell at a bound of the {words}"
    assert rows == {False, True}, "the sweep must draw the array with dummy rows and without"


def fingers_of(nf=2, dummies=DUMMY_FINGERS, dummy_rows=False, rows=("ABBA", "BAAB")):
    return mos_pair_array(NFET, 420, 500, nf, GROUPS, centred(*rows), "s", "vss", dummies, dummy_rows)[1]


@pytest.mark.parametrize("inside, past, words", [
    (0, -1, "dummy fingers at each row end dummies = -1 is under the array's least of 0"),
    (4, 5, "dummy fingers at each row end dummies = 5 is over the array's most of 4"),
])
def test_dummy_finger_bounds(inside, past, words):
    print(f"drawing {inside} dummy fingers at each row end, then {past}")
    fingers_of(dummies=inside)
    with pytest.raises(ValueError, match=words):
        fingers_of(dummies=past)


@pytest.mark.parametrize("dummies, dummy_rows, words", [
    (2.0, False, "dummies = 2.0 must be a whole number"),
    (True, False, "dummies = True must be a whole number"),
    (2, "yes", "dummy_rows = 'yes' must be True or False"),
    (2, 1, "dummy_rows = 1 must be True or False"),
])
def test_garbled_dummy_choices_are_refused(dummies, dummy_rows, words):
    with pytest.raises(ValueError, match=words):
        fingers_of(dummies=dummies, dummy_rows=dummy_rows)


@pytest.mark.parametrize("dummies", [0, 1, 2, 4])
def test_each_row_ends_in_its_dummy_fingers(dummies):
    nf, units = 2, 4
    fingers = fingers_of(nf=nf, dummies=dummies)
    row = 2 * dummies + units * nf
    assert len(fingers) == 2 * row, "two rows and no dummy row by default"
    rail = ("vss",) * 4
    for start in (0, row):
        found = fingers[start:start + row]
        assert found[:dummies] == [rail] * dummies and found[row - dummies:] == [rail] * dummies
        assert rail not in found[dummies:row - dummies], "every finger between the end groups is matched"


def test_dummy_rows_add_a_row_of_dummies_above_and_below():
    nf, dummies = 2, 2
    plain, with_rows = fingers_of(nf=nf, dummies=dummies), fingers_of(nf=nf, dummies=dummies, dummy_rows=True)
    row = 2 * dummies + 4 * nf
    assert len(with_rows) == len(plain) + 2 * row
    rail = ("vss",) * 4
    assert with_rows[:row] == [rail] * row and with_rows[-row:] == [rail] * row
    assert with_rows[row:-row] == plain


def far_from_taps(draw, reach):
    """The diffusion that lies farther than reach from every tap, in nm."""
    return merged(draw, "diff") - merged(draw, "tap").sized(reach)


@pytest.mark.parametrize("dummy_rows", [False, True])
def test_both_dummy_row_choices_keep_every_diffusion_near_a_tap_and_tie_every_end(dummy_rows):
    w = PAIR_ENVELOPE["w"][2]
    draw = mos_pair_array(NFET, w, 500, 1, GROUPS, centred("ABBA", "BAAB"), "s", "vss", 2, dummy_rows)[0]
    print(f"measuring the diffusion's reach to a tap at w = {w} nm, dummy rows {dummy_rows}")
    assert far_from_taps(draw, 15000).is_empty(), "LU.2 asks for a tap within 15 um"
    assert not far_from_taps(draw, w // 2).is_empty(), "the middle of a wide row lies more than w / 2 from a tap"
    taps = merged(draw, "tap")
    holes = sum(polygon.holes() for polygon in taps.each())
    assert taps.count() == 1 and holes == (3 if dummy_rows else 1), "a tap strip across the ring at each dummy row"

    # every end group's met1 reaches the ring's met1
    met1 = merged(draw, "met1")
    ring = met1.interacting(taps)
    assert ring.count() == 1, "the ring, the strips and every dummy tie are one met1 piece"
    width = draw.region("diff").bbox().width()
    for x in (0, width - 1):
        corner = db.Region(db.Box(x, 0, x + 1, 1))
        assert not met1.interacting(corner).is_empty()


def test_a_tile_with_end_fingers_is_byte_identical_when_built_twice(tmp_path):
    for name in ("gt_pair", "gt_mirror", "gt_sweep_bare", "gt_sweep_pmos_dummy_rows"):
        build(tmp_path / "first", [name])
        build(tmp_path / "second", [name])
        for kind, suffix in (("gds", "gds"), ("netlist", "spice")):
            first = (tmp_path / "first" / kind / f"{name}.{suffix}").read_bytes()
            assert first == (tmp_path / "second" / kind / f"{name}.{suffix}").read_bytes(), f"{name}.{suffix} differs"
