"""Unit sigma study: the ngspice parser and the formula"""

import pytest

from garland.devices import res_figures, res_kind
from garland.studies.unit_sigma import parse, unit_names

NAMES = unit_names(3)

OUTPUT = """
Note: Compatibility modes selected: hs a

Circuit: * unit sigma of 3 sky130_fd_pr__res_high_po_2p85 units, l = 40 um, seed 1

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
unit1_ohm = 4704.78
unit2_ohm = 4.69927e+03
unit3_ohm = 4693.08
Note: Simulation executed from .control section
"""


def test_good_lines_are_read():
    print("reading three good unit lines")
    assert parse(OUTPUT, NAMES) == {"unit1_ohm": 4704.78, "unit2_ohm": 4699.27, "unit3_ohm": 4693.08}


def test_missing_value_is_refused():
    print("dropping one unit line")
    with pytest.raises(ValueError, match="no value for 1 of 3 units, first unit2_ohm"):
        parse(OUTPUT.replace("unit2_ohm = 4.69927e+03\n", ""), NAMES)
    print("leaving one unit line empty")
    with pytest.raises(ValueError, match="cannot read ngspice line 'unit2_ohm ='"):
        parse(OUTPUT.replace("4.69927e+03", ""), NAMES)


def test_garbled_line_is_refused():
    print("garbling one unit line")
    with pytest.raises(ValueError, match="cannot read ngspice line 'unit2_ohm = 4.699.27'"):
        parse(OUTPUT.replace("4.69927e+03", "4.699.27"), NAMES)


def test_ngspice_error_is_refused():
    print("adding an ngspice error line")
    with pytest.raises(ValueError, match="ngspice reports 'Error: RHS"):
        parse(OUTPUT + 'Error: RHS "v(q1) / 0.001" invalid\n', NAMES)


def test_wide_long_unit():
    print("checking res_figures(2850, 40000) against the hand calculation")
    body = 325 * (40 + 0.247) / (2.85 - 0.001)             # 4591.181 Ohm
    head = 345.8312 / (2.85 - 0.001 + 0.1558)               # 115.093 Ohm
    body_sigma = body * 0.0206 / (2.85 * 40) ** 0.5         # 8.858 Ohm
    head_sigma = head * 0.063 / 2.85 ** 0.5                 # 4.295 Ohm
    total = body + head                                     # 4706.274 Ohm
    sigma = (body_sigma ** 2 + head_sigma ** 2) ** 0.5 / total    # 0.2092 %
    figures = res_figures(2850, 40000)
    assert figures["body_ohm"] == pytest.approx(body, rel=1e-6)
    assert figures["head_ohm"] == pytest.approx(head, rel=1e-6)
    assert figures["ohm"] == pytest.approx(total, rel=1e-6)
    assert figures["body_sigma"] == pytest.approx(body_sigma / total, rel=1e-6)
    assert figures["head_sigma"] == pytest.approx(head_sigma / total, rel=1e-6)
    assert figures["sigma"] == pytest.approx(sigma, rel=1e-6)
    assert figures["sigma"] == pytest.approx(0.0020918, rel=1e-4)


def test_narrow_short_unit():
    print("checking res_figures(350, 10000) against the hand calculation")
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)              # 0.32615 um, narrowed under 0.69 um
    body = 325 * (10 + 0.247) / weff                        # 10210.807 Ohm
    head = 345.8312 / (weff + 0.1558)                       # 717.564 Ohm
    body_sigma = body * 0.0206 / (0.35 * 10) ** 0.5         # 112.433 Ohm
    head_sigma = head * 0.063 / 0.35 ** 0.5                 # 76.413 Ohm
    total = body + head                                     # 10928.370 Ohm
    sigma = (body_sigma ** 2 + head_sigma ** 2) ** 0.5 / total    # 1.2439 %
    figures = res_figures(350, 10000)
    assert figures["body_sigma"] == pytest.approx(body_sigma / total, rel=1e-6)
    assert figures["head_sigma"] == pytest.approx(head_sigma / total, rel=1e-6)
    assert figures["ohm"] == pytest.approx(total, rel=1e-6)
    assert figures["sigma"] == pytest.approx(sigma, rel=1e-6)
    assert figures["sigma"] == pytest.approx(0.012439, rel=1e-4)


def test_width_off_the_kit_is_refused():
    print("asking for a 2 um wide unit")
    with pytest.raises(ValueError, match="w = 2 um is not a kit width"):
        res_kind(2000)
    with pytest.raises(ValueError, match="w = 2 um is not a kit width"):
        res_figures(2000, 40000)
