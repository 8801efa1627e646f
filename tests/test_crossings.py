"""Crossings table: limits, value tables and the worst value of each row"""

import pytest

from garland.studies.crossings import StudyError, main, read_limits, read_values, table, worst

LIMITS = """
[[spec]]
name = "gain"
min = 60

[[spec]]
name = "current"
max = 250

[[spec]]
name = "offset"
min = -4
max = 4

[[spec]]
name = "noise"
max = 20
stretch = true
"""

VALUES = """row,where,value,unit,netlist
gain,tt,75,dB,layout
gain,tt,70,dB,layout
gain,"ss_cold vdd=3.63",78,dB,layout
current,tt,140,uA,layout
offset,"tt, 3sigma of 30 samples",-2.5,mV,layout
offset,"tt, 3sigma of 30 samples",2.4,mV,layout
noise,tt,30,nV/rtHz,layout
"""


def files(tmp_path, limits=LIMITS, values=VALUES):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "values.csv").write_text(values)
    return tmp_path / "limits.toml", tmp_path / "values.csv"


def test_the_table_holds_the_worst_of_each_binding_row(tmp_path):
    print("taking the worst of gain, current and offset at two corners")
    limits, values = files(tmp_path)
    found = table(read_limits(limits), read_values(values), ["tt", "ss_cold vdd=3.63"])
    assert found == {"gain": {"tt": 70, "ss_cold vdd=3.63": 78}, "current": {"tt": 140}, "offset": {"tt": -2.5}}


@pytest.mark.parametrize("values, least, most, expected", [
    ([75, 70], 60, None, 70), ([70, 75], 60, None, 70),
    ([140, 150], None, 250, 150), ([150, 140], None, 250, 150),
    ([-2.5, 2.4], -4, 4, -2.5), ([2.4, -2.5], -4, 4, -2.5),
])
def test_the_worst_is_nearest_its_limit_in_both_orders(values, least, most, expected):
    print(f"taking the worst of {values} against {least} and {most}")
    assert worst(values, least, most) == expected


@pytest.mark.parametrize("values, words", [
    ("row,where,value\ngain,tt,70\n", "does not start with the header"),
    ("row,where,value,unit,netlist\ngain,tt,seventy,dB,layout\n", "'seventy' is not a number"),
    ("row,where,value,unit,netlist\ngain,tt,70,dB\n", "has 4 fields, not 5"),
    ("", "does not start with the header"),
])
def test_a_garbled_value_table_is_refused(tmp_path, values, words):
    print(f"reading a value table that should be refused ({words})")
    _, path = files(tmp_path, values=values)
    with pytest.raises(StudyError, match=words):
        read_values(path)


def test_missing_files_and_empty_results_are_refused(tmp_path):
    print("reading absent files, a limits file without binding rows and a corner without values")
    with pytest.raises(StudyError, match="no value table"):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(StudyError, match="no limits file"):
        read_limits(tmp_path / "absent.toml")
    limits, values = files(tmp_path, limits='[[spec]]\nname = "noise"\nmax = 20\nstretch = true\n')
    with pytest.raises(StudyError, match="has no binding row"):
        read_limits(limits)
    limits, values = files(tmp_path)
    assert main([str(limits), str(values), "--corners", "ff_hot"]) == 2
    with pytest.raises(StudyError, match="without a bound"):
        worst([1.0], None, None)
