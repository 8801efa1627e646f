"""gt_vga driving gt_ota: the comparison and the command line"""

import pytest

from garland.studies import vga_chain


@pytest.mark.parametrize("alone, loaded, worst", [
    ([1.0, 2.0], [1.005, 1.992], -0.008),
    ([1.005, 1.992], [1.0, 2.0], 0.008),
])
def test_the_largest_difference_is_taken_in_both_orders(alone, loaded, worst):
    print(f"comparing {alone} with {loaded}")
    _, found, agrees = vga_chain.compare(alone, loaded)
    assert found == pytest.approx(worst) and agrees


def test_a_difference_just_past_the_tolerance_fails():
    tolerance = vga_chain.TOLERANCE_DB
    assert vga_chain.compare([0.0], [tolerance * 0.99])[2]
    assert not vga_chain.compare([0.0], [tolerance * 1.01])[2]
    assert not vga_chain.compare([0.0], [-tolerance * 1.01])[2]


def test_missing_or_unequal_gains_are_refused():
    with pytest.raises(ValueError, match="0 gains alone"):
        vga_chain.compare([], [])
    with pytest.raises(ValueError, match="2 gains alone against 1"):
        vga_chain.compare([1.0, 2.0], [1.0])


def test_an_unknown_corner_is_refused(capsys):
    assert vga_chain.main(["--corner", "nokit_corner"]) == 2
    assert "no corner 'nokit_corner'" in capsys.readouterr().err


def test_the_deck_loads_the_vga_with_the_ota_only_when_asked():
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    alone = vga_chain.chain_deck("/kit", corner, "chain.spice", False)
    loaded = vga_chain.chain_deck("/kit", corner, "chain.spice", True)
    assert "xota" not in alone and "xota vdd 0 vp vn outp outn vcm ibias_ota gt_ota" in loaded
    assert alone.count("ac lin 1 1k 1k") == loaded.count("ac lin 1 1k 1k") == 4
