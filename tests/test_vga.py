"""The VGA's circuit, the two-pair amplifier and the VGA's second checks"""

import hashlib
import math
from collections import Counter
from pathlib import Path

import pytest

from garland.array import res_ladder_array
from garland.blocks.ota import AmpSizes, OtaSizes, tile_views
from garland.blocks.vga import AMPLIFIER, PORTS, RANGES, VgaSizes, vga_circuit
from garland.build import build
from garland.cells.vga_tiles import LADDER, divider_tile, ladder_tile, switches_tile
from garland.devices import res_figures
from garland.studies import vga_point

ROOT = Path(__file__).resolve().parent.parent
DIGESTS = ROOT / "tests" / "cases" / "gt_ota.sha256"


def test_the_ota_and_its_tiles_are_byte_identical_to_the_recorded_build(tmp_path):
    print("building gt_ota and its tiles, and comparing each file with the recorded digest")
    recorded = {}
    for line in DIGESTS.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        digest, name = line.split()
        recorded[name] = digest
    assert len(recorded) == 22
    names = sorted({Path(name).stem for name in recorded})
    build(tmp_path, names)
    for name, digest in recorded.items():
        found = hashlib.sha256((tmp_path / name).read_bytes()).hexdigest()
        assert found == digest, f"{name} differs from the recorded build"


def test_the_amplifier_keeps_the_otas_currents_by_default():
    print("comparing AmpSizes at its defaults with OtaSizes")
    plain, amplifier = OtaSizes(), AmpSizes()
    assert (plain.source_fingers, plain.sink_fingers, plain.tail_fingers) == (8, 4, 8)
    assert (amplifier.source_fingers, amplifier.sink_fingers, amplifier.tail_fingers) == (8, 4, 8)


def test_the_vga_amplifier_leaves_its_sinks_what_the_pairs_leave():
    print("counting the VGA amplifier's fingers: 24 source, 8 sink, 16 a tail")
    assert (AMPLIFIER.source_fingers, AMPLIFIER.sink_fingers, AMPLIFIER.tail_fingers) == (24, 8, 16)


@pytest.mark.parametrize("changes, words", [
    ({"pairs": 3}, "pairs = 3 is outside its range of 1 to 2"),
    ({"pairs": 0}, "pairs = 0 is outside its range of 1 to 2"),
    ({"source_nf": 17}, "source_nf = 17 is outside its range of 1 to 16"),
    ({"pairs": 2, "source_nf": 4, "tail_ratio": 8}, "source_nf = 4 leaves 0 uA a side"),
    ({"pairs": 1, "source_nf": 1, "tail_ratio": 4}, "source_nf = 1 leaves 0 uA a side"),
    ({"pairs": 2, "source_nf": 3, "tail_ratio": 8}, "source_nf = 3 leaves -20 uA a side"),
])
def test_amplifier_sizes_past_a_bound_are_refused(changes, words):
    with pytest.raises(ValueError, match=words):
        AmpSizes(**changes)


def test_the_smallest_leftover_current_is_drawn():
    print("drawing two pairs of tail_ratio 4 with sources of 3 fingers a unit: 20 uA left")
    sizes = AmpSizes(pairs=2, source_nf=3, tail_ratio=4)
    assert sizes.sink_fingers == 4


@pytest.mark.parametrize("name", sorted(RANGES))
def test_each_vga_size_past_its_bounds_is_refused(name):
    least, most = RANGES[name]
    print(f"drawing {name} at {least} and {most}, then one step past each")
    step = 5 if name.endswith(("_w", "_l")) else 1
    VgaSizes(**{name: least})
    VgaSizes(**{name: most})
    for value in (least - step, most + step):
        with pytest.raises(ValueError, match=f"{name} = {value} is outside its range of {least} to {most}"):
            VgaSizes(**{name: value})


@pytest.mark.parametrize("changes, words", [
    ({"ladder_l": 40001}, "ladder_l = 40001 nm is off the 5 nm grid"),
    ({"switch_nf": 2.0}, "switch_nf = 2.0 must be a whole number"),
    ({"amplifier": OtaSizes()}, "must be AmpSizes with pairs = 2"),
    ({"amplifier": AmpSizes()}, "must be AmpSizes with pairs = 2"),
])
def test_garbled_vga_sizes_are_refused(changes, words):
    with pytest.raises(ValueError, match=words):
        VgaSizes(**changes)


def spans_of(circuit, taps):
    """The number of units between each pair of taps, by walking the string from inp."""
    order = ["inp"]
    for _, _, (start, end, _), _ in circuit.elements:
        if start == order[-1]:
            order.append(end)
    return {tap: order.index(minus) - order.index(plus) for tap, (plus, minus) in taps.items()}


def test_the_ladder_taps_span_32_16_8_and_4_units_about_its_centre():
    _, circuit = ladder_tile()
    print("walking the ladder from inp to inn")
    taps = {"0": ("inp", "inn"), "-6": ("p6", "n6"), "-12": ("p12", "n12"), "-18": ("p18", "n18")}
    assert spans_of(circuit, taps) == {"0": 32, "-6": 16, "-12": 8, "-18": 4}
    assert len(circuit.elements) == 34, "32 units and a dummy at each end"
    assert [nets for _, _, nets, _ in circuit.elements].count(["vss", "vss", "vss"]) == 2
    assert {params["l"] for _, _, _, params in circuit.elements} == {40000}


@pytest.mark.parametrize("sections, words", [
    ([(2, "a"), (2, "b"), (2, "c")], "sections = 3: a ladder takes an even count"),
    ([(2, "a"), (0, "b"), (0, "c"), (2, "d")], "section 2 holds 0 units, where each section needs at least one"),
    ([(4, "a"), (2, "b"), (2, "c"), (2, "d")], "section 1 holds 4 units against 2 in section 4"),
    ([(2, "a"), (2, "b"), (2, "c"), (4, "d")], "section 1 holds 2 units against 4 in section 4"),
    ([(2, "a"), (2, None)], "the last section must end in the string's end port"),
    ([(2, "a")] * 10, "sections sections = 10 is over the array's most of 8"),
    ([(18, "a"), (16, "b"), (16, "c"), (18, "d")], "units in the string units = 68 is over the array's most of 64"),
])
def test_a_ladder_that_cannot_be_placed_symmetrically_is_refused_by_name(sections, words):
    with pytest.raises(ValueError, match=words):
        res_ladder_array(2850, 40000, sections, "inp", "vss")


def test_the_ladders_bounds_are_drawn():
    print("drawing the least ladder (two sections of two units) and the longest (64 units in 8 sections)")
    _, units = res_ladder_array(350, 1000, [(2, "a"), (2, "b")], "s", "vss")
    assert len(units) == 4 + 2
    _, units = res_ladder_array(350, 1000, [(8, f"t{index}") for index in range(8)], "s", "vss")
    assert len(units) == 64 + 2


def test_every_tap_pair_of_the_drawn_ladder_lies_about_its_centre():
    draw, circuit = ladder_tile()
    print("finding the x of each tap pin of the drawn ladder")
    pins = {text: x for layer, text, x, y in draw.labels if layer == "met2_label"}
    width = draw.region("polyres").bbox()
    centre = (width.left + width.right) / 2
    for plus, minus in (("inp", "inn"), ("p6", "n6"), ("p12", "n12"), ("p18", "n18")):
        assert (pins[plus] + pins[minus]) / 2 == pytest.approx(centre, abs=5), f"{plus} and {minus} are off the centre"


def test_the_divider_taps_one_unit_above_the_midpoint():
    draw, circuit = divider_tile()
    print("walking the divider from outp to outn, and finding its pins")
    order = ["outp"]
    for _, _, (start, end, _), _ in circuit.elements:
        if start == order[-1]:
            order.append(end)
    assert len(order) == 17 and order[-1] == "outn"
    assert order.index("fbp") == 7 and order.index("fbn") == 9, "each tap one unit from the midpoint, node 8"
    pins = {text: x for layer, text, x, y in draw.labels if layer == "met2_label"}
    width = draw.region("polyres").bbox()
    centre = (width.left + width.right) / 2
    for plus, minus in (("outp", "outn"), ("fbp", "fbn")):
        assert (pins[plus] + pins[minus]) / 2 == pytest.approx(centre, abs=5)


def test_each_select_pin_joins_its_own_taps_to_the_amplifier():
    _, circuit = switches_tile(nf=2)
    print("listing the switches of every select pin, less the row's end fingers")
    found = Counter((gate, drain, source) for _, _, (drain, gate, source, _), _ in circuit.elements if gate != "vss")
    expected = {("sel0", "p18", "xp"), ("sel0", "n18", "xn"), ("sel1", "p12", "xp"), ("sel1", "n12", "xn"),
                ("sel2", "p6", "xp"), ("sel2", "n6", "xn"), ("sel3", "inp", "xp"), ("sel3", "inn", "xn")}
    assert set(found) == expected and set(found.values()) == {2}
    dummies = [nets for _, _, nets, _ in circuit.elements if nets == ["vss"] * 4]
    assert len(dummies) == 2 * 2, "one row, two end fingers at each end"


def test_the_feedback_pair_crosses_onto_the_signal_pairs_nodes():
    _, circuit = tile_views("gt_vga", AMPLIFIER)["pair"]
    print("reading the drains of the two pairs")
    matched = [nets for _, _, nets, _ in circuit.elements if nets[1] != "vss"]
    drains = {gate: drain for drain, gate, _, _ in matched}
    assert drains == {"sp": "da", "sn": "db", "fp": "db", "fn": "da"}
    sources = {gate: source for _, gate, source, _ in matched}
    assert sources == {"sp": "ts", "sn": "ts", "fp": "tf", "fn": "tf"}


def test_the_vga_has_the_plans_ports_and_every_tile():
    circuit = vga_circuit()
    print("naming the tiles of gt_vga")
    assert circuit.ports == PORTS
    names = {target.name for _, target, _, _ in circuit.elements}
    assert names == {f"gt_vga_{key}" for key in ("ladder", "switches", "pairs", "sources", "pcascodes", "sinks",
                                                  "ncascodes", "diode", "sense", "degen", "pbias", "nbias", "divider")}


def test_the_tap_spans_of_the_ladder_by_hand():
    assert vga_point.tap_spans() == [4, 8, 16, 32]
    assert vga_point.tap_spans([(1, "a"), (2, "b"), (2, None), (1, "c")]) == [4, 6]
    with pytest.raises(ValueError, match="no centre"):
        vga_point.tap_spans([(1, "a"), (2, None), (1, "b")])


def test_the_gains_by_hand_at_one_point():
    # T of 40 dB is 100, so each gain is 20 log10 of 8, 4, 2 and 1 less 20 log10(101/100)
    gains = vga_point.expected_gains_db(40.0)
    loss = 20 * math.log10(100 / 101)
    assert gains == pytest.approx([loss, 20 * math.log10(2) + loss, 20 * math.log10(4) + loss, 20 * math.log10(8) + loss])


@pytest.mark.parametrize("shift", [0.0499, -0.0499])
def test_gains_inside_the_tolerance_agree(shift):
    hand = vga_point.expected_gains_db(35.0)
    _, worst, agrees = vga_point.compare_gains([gain + shift for gain in hand], 35.0)
    assert agrees and worst[3] == pytest.approx(shift)


@pytest.mark.parametrize("order", [(0.002, 0.0501), (0.0501, 0.002)])
def test_the_largest_gain_difference_is_found_in_either_order_and_just_past_the_tolerance_fails(order):
    hand = vga_point.expected_gains_db(35.0)
    measured = [hand[0] + order[0], hand[1] + order[1], hand[2], hand[3]]
    _, worst, agrees = vga_point.compare_gains(measured, 35.0)
    assert not agrees and worst[3] == pytest.approx(0.0501)


def test_a_halved_loop_gain_is_caught():
    hand = vga_point.expected_gains_db(35.0)
    assert not vga_point.compare_gains(hand, 35.0 - 20 * math.log10(2))[2]
    assert not vga_point.compare_gains(hand, 35.0 + 20 * math.log10(2))[2]


def test_a_short_gain_list_is_refused():
    with pytest.raises(ValueError, match="3 gains given"):
        vga_point.compare_gains([0.0, 6.0, 12.0], 35.0)


def test_the_step_sigma_by_hand():
    sigma = res_figures(2850, 40000)["sigma"]
    assert vga_point.step_sigma_db(4) == pytest.approx(20 * math.log10(1 + 3 * sigma / math.sqrt(8)))
    assert vga_point.step_sigma_db(4) == pytest.approx(0.0192, abs=5e-5)
    with pytest.raises(ValueError, match="a step of 0 units"):
        vga_point.step_sigma_db(0)


def test_the_missing_unit_step_by_hand():
    assert vga_point.missing_unit_step_db() == pytest.approx(-0.2758, abs=5e-5)


@pytest.mark.parametrize("second", [57.0, 63.0])
def test_margins_within_three_degrees_agree_in_either_order(second):
    agrees, difference = vga_point.compare_margins(60.0, second)
    assert agrees and abs(difference) == pytest.approx(3.0)


@pytest.mark.parametrize("second", [56.99, 63.01])
def test_margins_just_past_three_degrees_disagree(second):
    assert not vga_point.compare_margins(60.0, second)[0]


def test_a_margin_that_is_no_number_is_refused():
    with pytest.raises(ValueError, match="is not a number"):
        vga_point.compare_margins(60.0, float("nan"))


EXTRACTED = """* extracted
.subckt gt_vga vdd vss inp inn outp outn vcm ibias sel0 sel1 sel2 sel3
X1 net1 fbn vss sky130_fd_pr__res_high_po_0p35 l=125
X2 fa fbn tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X3 fb fbp tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X4 net2 fbp vss sky130_fd_pr__res_high_po_0p35 l=125
X5 fb fbp tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X6 fa fbn tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
Cw1 fbn fbp 3.8e-15
.ends gt_vga
"""


def test_the_extracted_loop_is_broken_at_every_feedback_gate_and_nowhere_else():
    print("breaking a small extracted netlist at its feedback gates")
    lines = vga_point.break_extracted(EXTRACTED).splitlines()
    assert [line.split()[2] for line in lines if "nfet" in line] == ["gn", "gp", "gp", "gn"]
    assert "X1 net1 fbn vss sky130_fd_pr__res_high_po_0p35 l=125" in lines
    assert "Cw1 fbn fbp 3.8e-15" in lines


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("X6 fa fbn", "X6 fa vss"), "2 gates on fbp and 1 on fbn"),
    (lambda text: text.replace(" fbp tail2", " vss tail2").replace(" fbn tail2", " vss tail2"), "0 gates on fbp"),
    (lambda text: text.replace("X5 fb fbp tail2", "X5 fbp fbp tail2"), "X5 has a channel or body on a divider tap"),
])
def test_an_extracted_netlist_without_a_clean_feedback_pair_is_refused(change, words):
    print(f"breaking an extracted netlist that should be refused ({words})")
    with pytest.raises(ValueError, match=words):
        vga_point.break_extracted(change(EXTRACTED))


def test_a_missing_extracted_netlist_is_refused(tmp_path):
    print("breaking an extracted netlist that is not there")
    with pytest.raises(SystemExit, match="no netlist at"):
        vga_point.broken_extracted(tmp_path / "absent.spice")


def test_the_ladder_sweep_reaches_every_bound_of_its_envelope():
    from garland.array import LADDER_ENVELOPE
    from garland.cells import sweep
    print("collecting the sizes of the ladder sweep")
    found = {"l": set(), "units": set(), "sections": set()}
    for w, l, sections in sweep.ladder_sizes().values():
        found["l"].add(l)
        found["units"].add(sum(units for units, _ in sections))
        found["sections"].add(len(sections))
    for key, (words, least, most) in LADDER_ENVELOPE.items():
        assert {least, most} <= found[key], f"no sweep cell at a bound of the {words}"


def test_the_headroom_study_finds_two_switches_of_each_setting_and_no_end_finger():
    switches = vga_point.switch_vectors(vga_circuit())
    print("listing the switch fingers that the headroom study probes")
    assert sorted((setting, side) for setting, side, _ in switches) == [(s, x) for s in range(4) for x in ("xn", "xp")]
    roles = [role for role, _ in vga_point.amplifier_roles(vga_circuit())]
    assert roles and not any(role.startswith("switches:") for role in roles)
