"""Latin-hypercube samples of the OTA"""

import itertools
import shutil

import pytest

from garland.blocks.ota import OtaSizes, ota_views
from garland.metamodel import sample
from garland.metamodel.inputs import DESIGN, FIGURES, INPUTS, check_point, sizes
from garland.metamodel.sample import (BENCHES, CHECK_ROWS, COLUMNS, MARK, REFERENCE, SETS, compare, figures_of, points,
                                      read_table, with_reference, write_table)

FIGURE_VALUES = {"gain_db": 79.01237, "gbw_mhz": 24.7012, "pm_deg": 71.7417, "idd_ua": 145.742}


def kit_missing():
    return not (shutil.which("ngspice") and (sample.kit_path() / "libs.tech/combined").is_dir())


def row(set_name, index, status="ok"):
    figures = FIGURE_VALUES if status == "ok" else {name: None for name in FIGURES}
    return {"set": set_name, "index": index, **DESIGN, **figures, "netlist": "schematic", "status": status}


def good_table(tmp_path, rows=None):
    path = tmp_path / "samples.csv"
    write_table(rows or [row(*key) for key in CHECK_ROWS], path)
    return path


# Points

@pytest.mark.parametrize("set_name", list(SETS))
def test_every_generated_point_holds_the_bounds(set_name):
    print(f"generating the {set_name} points")
    found = points(set_name)
    assert len(found) == SETS[set_name][0]
    for point in found:
        for item in INPUTS:
            assert item.least <= point[item.name] <= item.most, f"{item.name} = {point[item.name]}"
            if item.field:
                assert point[item.name] % 5 == 0
        sizes(point)


def test_a_fixed_seed_reproduces_the_points():
    print("generating each set twice")
    assert points("train") == points("train")
    assert points("test") == points("test")
    assert points("train")[:100] != points("test")


@pytest.mark.parametrize("item", INPUTS, ids=[item.name for item in INPUTS])
@pytest.mark.parametrize("side", ["least", "most"])
def test_a_point_just_past_a_bound_is_refused_by_name(item, side):
    step = 5 if item.field else 0.0001
    value = item.least - step if side == "least" else item.most + step
    print(f"setting {item.name} to {value}")
    with pytest.raises(ValueError, match=f"^{item.name} = .* is outside its range"):
        check_point(dict(DESIGN, **{item.name: value}))
    with pytest.raises(ValueError, match=f"^{item.name} = "):
        sizes(dict(DESIGN, **{item.name: value}))


def test_the_corners_of_the_size_ranges_lay_out():
    sized = [item for item in INPUTS if item.field]
    for corner in itertools.product(*[(item.least, item.most) for item in sized]):
        values = {item.field: int(value) for item, value in zip(sized, corner)}
        print(f"laying out gt_ota at {values}")
        layout, circuit = ota_views("gt_ota", OtaSizes(**values))
        assert layout is not None and circuit.name == "gt_ota"


# Decks and runs

def test_the_reference_line_takes_the_point_current():
    for bench, (path, _) in BENCHES.items():
        print(f"setting the reference of the {bench} bench to 7.5 uA")
        deck = with_reference(path.read_text(), 7.5)
        assert "iref vdd ibias 7.5u" in deck.splitlines()
        assert REFERENCE not in deck.splitlines()


@pytest.mark.parametrize("change", ["iref vdd ibias 12u", "iref vdd ibias 10u *", "", "iref vdd ibias 10u\niref vdd ibias 10u"])
def test_a_deck_without_the_reference_line_once_is_refused(change):
    print(f"replacing the reference line with {change!r}")
    deck = BENCHES["ac"][0].read_text().replace(REFERENCE, change)
    with pytest.raises(ValueError, match="holds the line 'iref vdd ibias 10u' [02] times, not once"):
        with_reference(deck, 7.5)


OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db             =  7.793537e+01
gbw_mhz = 23.3597
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db             =  7.901237e+01
gbw_mhz = 24.7012
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db             =  7.929240e+01
gbw_mhz = 25.2912
"""


def test_the_middle_common_mode_is_kept():
    print("reading three values of each figure")
    assert figures_of(OUTPUT, ["gain_db", "gbw_mhz"]) == {"gain_db": 79.01237, "gbw_mhz": 24.7012}


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("gbw_mhz = 25.2912\n", ""), "printed 2 gbw_mhz values, not 3"),
    (OUTPUT + "gbw_mhz = 26.0\n", "printed 4 gbw_mhz values, not 3"),
    ("", "printed 0 gain_db values, not 3"),
    (OUTPUT.replace("24.7012", "24.70.12"), "cannot read gbw_mhz = '24.70.12'"),
    (OUTPUT.replace("24.7012", ""), "cannot read gbw_mhz = ''"),
    (OUTPUT.replace("24.7012", "nan"), "gbw_mhz = nan"),
    (OUTPUT + "Error: measure  unity  (WHEN) : out of interval\n", "ngspice reports 'Error: measure"),
])
def test_a_run_with_a_wrong_count_or_a_bad_line_fails(text, message):
    print(f"expecting {message!r}")
    with pytest.raises(ValueError, match=message):
        figures_of(text, ["gain_db", "gbw_mhz"])


def test_the_design_point_simulates_to_its_datasheet_gbw(tmp_path):
    print("simulating the signed-off design as a point")
    assert not kit_missing(), "ngspice and the kit under PDK_ROOT are needed for this run"
    task = ("train", 0, DESIGN, str(tmp_path / "design"), sample.kit_ready(), sample.corners()["tt"])
    result = sample.simulate(task)
    assert result["status"] == "ok"
    assert result["gbw_mhz"] == pytest.approx(24.70, rel=0.02)
    assert (tmp_path / "design/.spiceinit").read_text().endswith("set num_threads=1\n")


def test_a_failed_bench_leaves_the_point_failed(tmp_path, monkeypatch):
    print("running a dc bench that lacks the reference line")
    assert not kit_missing(), "ngspice and the kit under PDK_ROOT are needed for this run"
    broken = tmp_path / "dc.sp"
    broken.write_text(BENCHES["dc"][0].read_text().replace(REFERENCE, "iref vdd ibias 5u"))
    monkeypatch.setitem(BENCHES, "dc", (broken, ("idd_ua",)))
    task = ("test", 3, DESIGN, str(tmp_path / "broken"), sample.kit_ready(), sample.corners()["tt"])
    result = sample.simulate(task)
    assert result["status"].startswith("dc: the deck holds the line")
    assert all(result[name] is None for name in FIGURES)


# Table

def test_a_written_table_reads_back(tmp_path):
    print("writing and reading a table of six rows and a failed one")
    rows = [row(*key) for key in CHECK_ROWS] + [row("train", 7, "ac: ngspice exited with 1")]
    path = good_table(tmp_path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == MARK and lines[1] == ",".join(COLUMNS)
    assert read_table(path) == rows


@pytest.mark.parametrize("line, change, message", [
    (0, "# a table", "line 1: not the line"),
    (1, "set,index,pair_w", "line 2: not the header"),
    (3, "test,0,10000,4000,8000,1000,10.0,79.01237,24.7012,71.7417", "line 4: 10 fields, not 13"),
    (2, "train,0,10000,4000,8000,1000,10.0,79.01237,24.7O12,71.7417,145.742,schematic,ok",
     "line 3: gbw_mhz = '24.7O12' is not a number"),
    (2, "train,0,10000,4000,8000,1000,10.0,79.01237,,71.7417,145.742,schematic,ok", "line 3: an ok row without gbw_mhz"),
    (2, "train,0,10000,4000,8000,1000,10.0,79.01237,,,,schematic,ac: exited", "line 3: a failed row with figures"),
    (2, "train,0,12005,4000,8000,1000,10.0,79.01237,24.7012,71.7417,145.742,schematic,ok", "line 3: pair_w = 12005"),
    (2, "trial,0,10000,4000,8000,1000,10.0,79.01237,24.7012,71.7417,145.742,schematic,ok", "line 3: set 'trial'"),
    (2, "train,x,10000,4000,8000,1000,10.0,79.01237,24.7012,71.7417,145.742,schematic,ok", "line 3: invalid literal"),
    (3, "train,0,10000,4000,8000,1000,10.0,79.01237,24.7012,71.7417,145.742,schematic,ok", "line 4: train 0 appears twice"),
])
def test_a_garbled_table_is_refused_by_line(tmp_path, line, change, message):
    path = good_table(tmp_path)
    lines = path.read_text().splitlines()
    lines[line] = change
    path.write_text("\n".join(lines) + "\n")
    print(f"reading line {line + 1} as {change!r}")
    with pytest.raises(ValueError, match=message):
        read_table(path)


def test_a_table_without_rows_is_refused(tmp_path):
    print("reading a table of two lines")
    path = tmp_path / "samples.csv"
    path.write_text(MARK + "\n" + ",".join(COLUMNS) + "\n")
    with pytest.raises(ValueError, match="no rows"):
        read_table(path)


# Check

@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_the_comparison_fails_just_past_each_tolerance(name, sign):
    table = FIGURE_VALUES[name]
    limit, unit = sample.TOLERANCES[name]
    reach = limit * table if unit == "%" else limit
    print(f"moving {name} by {sign} times {reach:.4g} and a little")
    assert compare(name, table, table + sign * reach * 0.999)[0]
    passed, line = compare(name, table, table + sign * reach * 1.001)
    assert not passed and line.endswith("FAIL")


def test_a_check_on_a_missing_short_or_garbled_table_exits_2(tmp_path, capsys):
    print("checking a missing table")
    assert sample.main(["--check", "3", "--table", str(tmp_path / "none.csv")]) == 2
    print("checking a table that lacks test 0")
    path = good_table(tmp_path, [row("train", 0), row("train", 100)])
    assert sample.main(["--check", "3", "--table", str(path)]) == 2
    assert "no ok schematic row test 0" in capsys.readouterr().err
    print("checking a table whose test 0 failed")
    path = good_table(tmp_path, [row("train", 0), row("test", 0, "ac: exited"), row("train", 100)])
    assert sample.main(["--check", "3", "--table", str(path)]) == 2
    print("checking a garbled table")
    path.write_text(path.read_text().replace("schematic", "schematic,extra", 1))
    assert sample.main(["--check", "3", "--table", str(path)]) == 2
    print("checking too many rows")
    assert sample.main(["--check", str(len(CHECK_ROWS) + 1), "--table", str(good_table(tmp_path))]) == 2


@pytest.mark.parametrize("change, status", [({}, 0), ({"gain_db": 79.51337}, 1), ({"status": "ac: exited"}, 1)])
def test_a_check_fails_on_a_figure_past_tolerance_or_a_failed_run(tmp_path, monkeypatch, change, status):
    print(f"checking against re-runs changed by {change}")
    monkeypatch.setattr(sample, "kit_ready", lambda: tmp_path)
    monkeypatch.setattr(sample, "run_all", lambda tasks, workers: [dict(row(task[0], task[1]), **change) for task in tasks])
    assert sample.main(["--check", "3", "--table", str(good_table(tmp_path))]) == status
