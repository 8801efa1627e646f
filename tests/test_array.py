"""Array compiler: patterns and centroids"""

import pytest

from garland.array import MosGroup, centroids, check_centroids, common_centroid, mos_pair_array

PITCH_X = 13790
PITCH_Y = 13500


def test_common_centroid_rows():
    assert common_centroid({"A": 4, "B": 4}) == ["ABBA", "BAAB"]
    assert common_centroid({"A": 8, "B": 8}) == ["ABBAABBA", "BAABBAAB"]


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
    with pytest.raises(ValueError, match="group other than A and B"):
        mos_pair_array("sky130_fd_pr__nfet_g5v0d10v5", 10000, 1000, 10, groups, ["ABCA", "BAAB"], "s", "vss")
