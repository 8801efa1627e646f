"""Ladder wiring study"""

import math
import shutil

import pytest

from garland.build import build
from garland.devices import res_figures
from garland.studies import ladder_wiring
from garland.studies.ladder_wiring import (
    StudyError, extract, main, read_ladder, signoff_names, spans, step_errors, with_li_sheet,
)

UNIT = res_figures(2850, 40000)["ohm"]
PAIRS = [("p", "inn"), ("inp", "inn")]

# Two units with a link between them, a route ahead of the input's tap, and a switch on each tap
TWO_UNITS = """* two units
.subckt pair inp inn vss
Rroute inp inp__j 20
Rend inp__j inp__u 8
Rtap1 inp__j inp__s 50
X1 inp__u p__a vss sky130_fd_pr__res_high_po_2p85 l=40
Rinner p__a p__j 1
Router p__j p__b 5
Rtap2 p__j p__s 80
X2 p__b inn__u vss sky130_fd_pr__res_high_po_2p85 l=40
Rlast inn__u inn__j 2
Rout inn__j inn 30
Rtap3 inn__j inn__s 50
X3 inp__s sel x vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
X4 p__s sel x vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
X5 inn__s sel y vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
X6 vss vss vss sky130_fd_pr__res_high_po_2p85 l=40
C1 p__j vss 1f
.ends pair
"""


def write(tmp_path, text):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_two_units_give_the_hand_spans_and_step(tmp_path):
    print("solving two units with 16 Ohm of wiring between the input's switches and 7 Ohm on the inner span")
    ladder = read_ladder(write(tmp_path, TWO_UNITS), "pair", "inp")
    assert len(ladder.units) == 2 and len(ladder.wires) == 9
    found = spans(ladder, PAIRS)
    inner, outer = UNIT + 5 + 2, 2 * UNIT + 8 + 1 + 5 + 2
    assert found[("p", "inn")] == pytest.approx((inner, UNIT), rel=1e-12)
    assert found[("inp", "inn")] == pytest.approx((outer, 2 * UNIT), rel=1e-12)
    hand = 20 * math.log10(outer / inner) - 20 * math.log10(2)
    assert step_errors(found, PAIRS) == pytest.approx([hand], abs=1e-9)


def test_command_prints_the_step(tmp_path, capsys):
    print("running the command on the two units")
    assert main([str(write(tmp_path, TWO_UNITS)), "--cell", "pair", "--pairs", "p:inn,inp:inn"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ladder: 2 units of 4706.27 Ohm on 3 nets, 9 wiring resistors" in lines
    assert any(line.startswith("step1_err_db = ") for line in lines)


def test_missing_netlist_fails(tmp_path, capsys):
    print("reading a netlist that is not there")
    with pytest.raises(StudyError, match="no netlist at"):
        read_ladder(tmp_path / "none.spice", "pair")
    assert main([str(tmp_path / "none.spice"), "--cell", "pair", "--pairs", "p:inn,inp:inn"]) == 2


@pytest.mark.parametrize("old, new, reason", [
    ("Router p__j p__b 5", "Router p__j p__b 5.0.1", "is not a SPICE number"),
    ("Router p__j p__b 5", "Router p__j p__b -5", "not a positive resistance"),
    ("Router p__j p__b 5", "Router p__j p__b", "has no value"),
    (".ends pair", "", "has no .ends"),
    (".subckt pair", ".subckt other", "no subcircuit pair"),
    ("X2 p__b inn__u vss sky130_fd_pr__res_high_po_2p85 l=40\n", "", "no branch reaches node inn"),
    ("l=40\nRlast", "l=4.0.0\nRlast", "cannot read the unit"),
    ("l=40\nRlast", "l=40\nRleak inn__u vss 100\nRlast", "off the ladder's nets"),
    ("Rinner p__a p__j 1", "Rinner p__a p__k 1", "has no path to"),
])
def test_garbled_netlist_fails(tmp_path, old, new, reason):
    print(f"garbling the two units: {old.strip()!r} becomes {new.strip()!r}")
    assert old in TWO_UNITS
    with pytest.raises(StudyError, match=reason):
        spans(read_ladder(write(tmp_path, TWO_UNITS.replace(old, new, 1)), "pair", "inp"), PAIRS)


def test_tap_off_the_ladder_fails(tmp_path):
    print("asking for a tap that the ladder lacks")
    with pytest.raises(StudyError, match="no net q"):
        spans(read_ladder(write(tmp_path, TWO_UNITS), "pair", "inp"), [("q", "inn"), ("inp", "inn")])


def test_li_sheet_is_set_in_the_first_style_alone():
    print("rewriting the li sheet resistance of a two-style tech excerpt")
    tech = " resist (allli)/locali\t\t 12800\n resist (allm1)/metal1 125\n resist (allli)/locali\t\t 13500\n"
    changed = with_li_sheet(tech, 0.001)
    assert changed.splitlines() == [" resist (allli)/locali\t\t 1", " resist (allm1)/metal1 125",
                                    " resist (allli)/locali\t\t 13500"]
    with pytest.raises(StudyError, match="no li sheet"):
        with_li_sheet(" resist (allm1)/metal1 125\n", 0.001)
    with pytest.raises(StudyError, match="under Magic's 1 milliohm step"):
        with_li_sheet(tech, 0.0001)


def test_pieces_take_signoff_names():
    print("renaming Magic's pieces")
    line = "R11 p18.n0 a_n2210_n20443.t0 5.377"
    assert signoff_names(line) == "R11 p18__n0 a_n2210_n20443__t0 5.377"


def test_missing_layout_fails(tmp_path):
    print("extracting a layout that is not there")
    with pytest.raises(StudyError, match="no layout at"):
        extract(tmp_path / "none.gds", "gt_vga_ladder", run=tmp_path)


def test_ladder_without_li_gives_the_hand_steps(tmp_path):
    print("extracting gt_vga_ladder with Magic, li at 1 milliohm a square")
    kit = ladder_wiring.kit_path() / "libs.tech" / "magic"
    assert shutil.which("magic") and kit.is_dir(), "magic and the kit under PDK_ROOT are needed for this extraction"
    build(tmp_path, ["gt_vga_ladder"])
    netlist = extract(tmp_path / "gds" / "gt_vga_ladder.gds", "gt_vga_ladder", 0.001, run=tmp_path / "run")
    errors = step_errors(spans(read_ladder(netlist, "gt_vga_ladder")))

    # only the met1 link between two heads, 3.85 um over 2 um at 0.125 Ohm a square, is uneven
    link = 0.125 * 3.85 / 2.0
    for error, units in zip(errors[:2], (4, 8)):
        assert error == pytest.approx(20 * math.log10(1 + link / (2 * units * UNIT)), rel=0.02)
