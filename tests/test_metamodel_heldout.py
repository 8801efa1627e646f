"""OTA metamodel: held-out bench"""

import shutil
import subprocess

import pytest

import sample_tables
from garland.metamodel import heldout
from garland.metamodel.fit import fit
from garland.metamodel.heldout import deck, judge, parse
from garland.metamodel.inputs import FIGURES
from garland.metamodel.score import split, straight_line
from garland.metamodel.verilog import write
from garland.studies.kit import kit_path



def output(count, skip=None):
    lines = ["Circuit: * gt_ota_behavioural at held-out points", "Doing analysis at TEMP = 27.000000"]
    for index in range(count):
        for name, value in zip(FIGURES, (78.5, 21.25, 66.0, 147.0)):
            if (name, index) != skip:
                lines.append(f"{name}_{index} = {value + index}")
    return "\n".join(lines) + "\n"


def test_every_figure_of_every_point_is_read():
    print("reading three points")
    found = parse(output(3), 3)
    assert found["gbw_mhz"] == [21.25, 22.25, 23.25] and found["idd_ua"][2] == 149.0


def test_a_missing_figure_is_refused():
    print("dropping the GBW of point 1")
    with pytest.raises(ValueError, match="no gbw_mhz for point 1 of 3"):
        parse(output(3, skip=("gbw_mhz", 1)), 3)


@pytest.mark.parametrize("value", ["7.1.2", "", "nan"])
def test_a_garbled_figure_is_refused(value):
    print(f"garbling the gain of point 2 as {value!r}")
    with pytest.raises(ValueError, match="point 2"):
        parse(output(3).replace("gain_db_2 = 80.5", f"gain_db_2 = {value}"), 3)


def test_a_point_past_the_count_is_refused():
    print("reading four points where three were simulated")
    with pytest.raises(ValueError, match="for 3 points"):
        parse(output(4), 3)


@pytest.mark.parametrize("line", ["meas ac unity_4 when mag_4=0 failed!", "Error: no such vector x4.outp"])
def test_a_failed_measure_or_an_error_is_refused(line):
    print(f"adding {line!r}")
    with pytest.raises(ValueError, match="ngspice reports"):
        parse(output(3) + line + "\n", 3)


def test_the_deck_places_one_fixture_a_point():
    print("writing the deck of five points")
    points = sample_tables.rows(held_out=5)[-5:]
    text = deck(points, "/tmp/header.spice", "/tmp/cells.spice")
    assert text.startswith("* gt_ota_behavioural at 5 held-out points\n")
    assert ".include /tmp/header.spice" in text and ".include /tmp/cells.spice" in text
    assert sum(line.startswith("x") for line in text.splitlines()) == 5
    assert f"x4 vdd vcm cm test held_out_point pair_w={points[4]['pair_w']} " in text
    assert f"ibias_ua={points[4]['ibias_ua']}\n" in text
    assert "meas ac unity_4 when mag_4=0" in text and "i(v.x4.vmeter)" in text


def scored(better):
    """Figures of a judge whose simulated GBW is the straight line's guess, moved toward the truth by better."""
    sets = split(sample_tables.rows())
    simulated = {name: [row[name] for row in sets.held_out] for name in FIGURES}
    slope, intercept = straight_line([row["ibias_ua"] for row in sets.training], [row["gbw_mhz"] for row in sets.training])
    guesses = [intercept + slope * row["ibias_ua"] for row in sets.held_out]
    simulated["gbw_mhz"] = [guess + better * (row["gbw_mhz"] - guess) for guess, row in zip(guesses, sets.held_out)]
    return judge(sets, simulated)


def test_a_model_no_better_than_the_line_fails_on_gbw():
    print("judging a model that equals the line for GBW")
    figures = scored(0)
    assert figures["r2_gbw"] == pytest.approx(figures["baseline_r2_gbw"], abs=1e-12)
    assert figures["gbw_beats_baseline"] == 0


def test_a_model_just_better_than_the_line_passes_on_gbw():
    print("judging a model that moves 1 % of the way from the line to the truth")
    figures = scored(0.01)
    assert figures["r2_gbw"] > figures["baseline_r2_gbw"]
    assert figures["gbw_beats_baseline"] == 1


def test_the_judge_prints_every_figure():
    print("listing the judge's figures")
    assert list(scored(0.5)) == ["r2_gain", "r2_gbw", "r2_pm", "r2_idd", "baseline_r2_gain", "baseline_r2_gbw",
                                 "baseline_r2_pm", "baseline_r2_idd", "gbw_beats_baseline"]


def test_the_compiled_view_scores_as_the_network(tmp_path, capsys, monkeypatch):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH, and this test needs it"
    assert (kit_path() / "libs.tech/ngspice/spinit").exists(), f"no SKY130 kit under {kit_path()}"
    print("simulating a view of a made-up table at its 40 held-out points")
    table = sample_tables.table(tmp_path / "samples.csv")
    network = fit(sample_tables.rows(), lambda line: None)
    (tmp_path / "view.va").write_text(write(network, "samples.csv"))
    subprocess.run(["openvaf", "--target_cpu", "generic", str(tmp_path / "view.va"), "-o", str(tmp_path / "view.osdi")],
                   check=True, capture_output=True, timeout=300)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(heldout, "RUN", tmp_path / "run")
    assert heldout.main(["--table", str(table), "--osdi", str(tmp_path / "view.osdi")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name, short in heldout.SHORT.items():
        print(f"{name}: simulated {printed['r2_' + short]}, network {network.held_out_r2[name]:.6f}")
        assert float(printed["r2_" + short]) == pytest.approx(network.held_out_r2[name], abs=2e-3)
    assert printed["gbw_beats_baseline"] == "1"
