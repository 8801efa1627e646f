"""OTA operating point study: parser, margins and the GBW hand figure"""

import shutil

import pytest

from garland.blocks.ota import ota_circuit
from garland.studies import bode, ota_point
from garland.studies.ota_point import corners, least_margins, pair_gm_vectors, parse, roles

OUTPUT = """
Circuit: * gt_ota at tt: written by garland.studies.ota_point

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gm_pair = 3.12906e-04
gbw_mhz = 24.7
Note: Simulation executed from .control section
"""


def test_good_lines_are_read():
    print("reading two good lines")
    assert parse(OUTPUT, ["gm_pair", "gbw_mhz"]) == {"gm_pair": [3.12906e-04], "gbw_mhz": [24.7]}


def test_missing_value_is_refused():
    print("dropping the gm line")
    with pytest.raises(ValueError, match="no value for 1 of 2 names, first gm_pair"):
        parse(OUTPUT.replace("gm_pair = 3.12906e-04\n", ""), ["gm_pair", "gbw_mhz"])


def test_garbled_line_is_refused():
    print("garbling the gm line")
    with pytest.raises(ValueError, match="cannot read ngspice line 'gm_pair = 3.129.06e-04'"):
        parse(OUTPUT.replace("3.12906e-04", "3.129.06e-04"), ["gm_pair"])
    with pytest.raises(ValueError, match="cannot read ngspice line 'gm_pair ='"):
        parse(OUTPUT.replace("3.12906e-04", ""), ["gm_pair"])


def test_ngspice_error_is_refused():
    print("adding an ngspice error line")
    with pytest.raises(ValueError, match="ngspice reports 'Error: no such vector"):
        parse(OUTPUT + "Error: no such vector @m.xdut.x1.xm9[gm]\n", ["gm_pair"])


@pytest.mark.parametrize("first, second", [(0.2, -0.1), (-0.1, 0.2)])
def test_least_margin_is_found_in_either_order(first, second):
    print(f"margins {first} and {second} over the swing")
    found = [("a:x/y/z", "@m.a"), ("b:x/y/z", "@m.b")]
    values = {"margin_0_0": [first], "margin_0_1": [0.5], "margin_0_2": [second],
              "margin_1_0": [0.3], "margin_1_1": [0.3], "margin_1_2": [0.3]}
    assert least_margins(found, values) == [(-0.1, "a:x/y/z"), (0.3, "b:x/y/z")]


def test_roles_leave_out_dummies_and_the_degeneration():
    print("listing the device roles of the default OTA")
    found = dict(roles(ota_circuit()))
    assert "pair:da/ga/s" in found and "pair:db/gb/s" in found
    assert "sources:fa/vbp/vdd" in found and "sinks:sa/cmfb/vss" in found
    assert not any(role.startswith("pair:vss") for role in found)
    assert not any(role.startswith("degen:") for role in found)
    assert "sense:dx/g/sa" in found
    assert found["sources:fa/vbp/vdd"].startswith("@m.xdut.x2.xm")
    assert found["sources:fa/vbp/vdd"].endswith(".msky130_fd_pr__pfet_g5v0d10v5")


def test_the_pair_gm_sums_every_finger_of_one_side():
    print("counting the input pair's side A fingers")
    vectors = pair_gm_vectors(ota_circuit())
    assert len(vectors) == 16 and len(set(vectors)) == 16


def test_corners_are_those_of_the_limits():
    print("reading the corners of the OTA limits")
    assert list(corners()) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "sf", "fs"]


def test_a_limits_file_without_corners_is_refused(tmp_path):
    print("reading a limits file with no corner")
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        corners(path)


def kit_missing():
    return not (shutil.which("ngspice") and (ota_point.kit_path() / "libs.tech/combined").is_dir())


def test_bench_gbw_agrees_with_gm_over_two_pi_c(tmp_path, monkeypatch):
    print("running the ac bench and the operating point at tt")
    assert not kit_missing(), "ngspice and the kit under PDK_ROOT are needed for this comparison"
    monkeypatch.setattr(ota_point, "RUN", tmp_path)
    hand, bench = ota_point.gbw("tt")
    assert 20 < hand < 30
    assert bench / hand == pytest.approx(1, abs=0.15)


def test_every_device_keeps_its_headroom_over_a_one_volt_swing(tmp_path, monkeypatch):
    print("running the headroom study at ss_cold")
    assert not kit_missing(), "ngspice and the kit under PDK_ROOT are needed for this study"
    monkeypatch.setattr(ota_point, "RUN", tmp_path)
    margins = ota_point.headroom("ss_cold")
    assert len(margins) == len(roles(ota_circuit()))
    assert margins[0][0] > 0, f"{margins[0][1]} leaves saturation by {-margins[0][0]:.3f} V"


TABLE = """ 1.0e+00  7.85e+01  6.0e-02
 1.0e+07  1.00e+01 -1.0e+02
 1.0e+08 -1.00e+01 -1.2e+02
"""


def test_bode_table_is_read_and_unity_found_by_hand():
    print("reading a three-row Bode table")
    rows = bode.parse_table(TABLE)
    assert rows[1] == (1e7, 10.0, -100.0)
    frequency, margin = bode.unity(rows)
    assert frequency == pytest.approx(10 ** 7.5)
    assert margin == pytest.approx(180 - 110)


def test_bode_table_faults_are_refused():
    print("garbling, cutting and flattening the Bode table")
    with pytest.raises(ValueError, match="cannot read line 2"):
        bode.parse_table(TABLE.replace("1.00e+01", "1.0x+01"))
    with pytest.raises(ValueError, match="has 2 columns, not 3"):
        bode.parse_table(TABLE.replace(" -1.0e+02", ""))
    with pytest.raises(ValueError, match="has 1 rows"):
        bode.parse_table(TABLE.splitlines()[0])
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        bode.unity(bode.parse_table(TABLE.replace("-1.00e+01", "5.00e+00")))


def test_bode_plot_is_svg_with_its_figures():
    print("drawing a plot of the three-row table")
    rows = bode.parse_table(TABLE)
    text = bode.svg(rows, "test", *bode.unity(rows))
    assert text.startswith("<!-- Generated by python -m garland.studies.bode")
    assert "<svg" in text and text.rstrip().endswith("</svg>")
    assert "unity gain at 31.6 MHz, phase margin 70.0 deg" in text


def test_the_cut_netlist_moves_every_mirror_drain():
    print("cutting the common-mode loop at the mirror")
    text = ota_point.broken_netlist(ota_circuit())
    assert text.count(" cut cx vdd vdd ") == 4
    assert "lcut cut cmfb 1e9" in text and "vreturn held 0 0" in text


def test_a_netlist_without_the_mirror_is_refused():
    print("cutting a circuit whose PMOS bias tile has no mirror onto cmfb")
    circuit = ota_circuit()
    tile = circuit.elements[ota_point.tile_index(circuit, "pbias") - 1][1]
    tile.elements = [element for element in tile.elements if element[2][:2] != ["cmfb", "cx"]]
    with pytest.raises(ValueError, match="no mirror device drives cmfb"):
        ota_point.broken_netlist(circuit)


def test_cmloop_bench_agrees_with_the_loop_cut_at_the_mirror(tmp_path, monkeypatch):
    print("running the cmloop bench and the cut loop at ff_cold")
    assert not kit_missing(), "ngspice and the kit under PDK_ROOT are needed for this comparison"
    monkeypatch.setattr(ota_point, "RUN", tmp_path)
    bench, direct = ota_point.cmloop("ff_cold")
    assert bench == pytest.approx(direct, abs=2)


def test_wiring_capacitance_sums_every_capacitor_on_the_net():
    print("summing the capacitors on outp of a small extracted netlist")
    text = "* extracted\nCw1 outp vss 1.5e-15\nCw2 fa outp 2f\nCw3 outn vss 9e-15\nX0 outp a b c model\n"
    assert ota_point.wiring_capacitance(text, "outp") == pytest.approx(3.5e-15)
    assert ota_point.wiring_capacitance(text, "outn") == pytest.approx(9e-15)


@pytest.mark.parametrize("text, words", [
    ("Cw1 outn vss 1e-15\n", "no capacitor touches net 'outp'"),
    ("Cw1 outp vss\n", "has no value"),
    ("Cw1 outp vss 1.5q\n", "is not a SPICE number"),
])
def test_a_garbled_or_missing_capacitance_is_refused(text, words):
    print(f"reading {text.strip()!r}")
    with pytest.raises(ValueError, match=words):
        ota_point.wiring_capacitance(text, "outp")


@pytest.mark.parametrize("hand, bench, expected", [
    (20.0, 22.99, True), (20.0, 23.01, False), (20.0, 17.01, True), (20.0, 16.99, False),
])
def test_gbw_agreement_holds_just_inside_the_tolerance_above_and_below(hand, bench, expected):
    print(f"comparing a bench GBW of {bench} MHz with a hand figure of {hand} MHz")
    assert ota_point.agrees(hand, bench, 0.15) is expected


def test_a_gbw_of_zero_is_refused():
    print("comparing with a hand figure of 0 MHz")
    with pytest.raises(ValueError, match="can't be compared"):
        ota_point.agrees(0.0, 20.0, 0.15)
