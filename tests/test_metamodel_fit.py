"""OTA metamodel: scores and fit"""

import pytest

import sample_tables
from garland.metamodel.fit import fit, fit_table
from garland.metamodel.inputs import FIGURES
from garland.metamodel.score import LEAST_HELD_OUT, LEAST_TRAINING, baseline, r_squared, split, straight_line


def quiet(line):
    pass


def test_a_perfect_guess_scores_one_and_the_mean_zero():
    print("scoring a perfect guess and the mean")
    actual = [1.0, 2.0, 4.0, 7.0]
    assert r_squared(actual, actual) == 1
    assert r_squared(actual, [3.5] * 4) == pytest.approx(0)


@pytest.mark.parametrize("actual, predicted", [([1.0, 2.0], [1.0]), ([1.0], [1.0]), ([2.0, 2.0], [1.0, 3.0])])
def test_a_score_of_unequal_lists_or_constant_values_is_refused(actual, predicted):
    print(f"scoring {actual} against {predicted}")
    with pytest.raises(ValueError):
        r_squared(actual, predicted)


def test_a_line_through_points_on_a_line_is_found():
    print("fitting a line through y = 3x - 2")
    slope, intercept = straight_line([1.0, 2.0, 5.0], [1.0, 4.0, 13.0])
    assert slope == pytest.approx(3) and intercept == pytest.approx(-2)
    with pytest.raises(ValueError, match="two different x values"):
        straight_line([2.0, 2.0], [1.0, 3.0])


@pytest.mark.parametrize("set_name, least", [("train", LEAST_TRAINING), ("test", LEAST_HELD_OUT)])
def test_a_set_just_short_of_its_least_is_refused(set_name, least):
    print(f"splitting tables with {least} and {least - 1} ok {set_name} rows")
    counts = {"training": LEAST_TRAINING, "held_out": LEAST_HELD_OUT}
    counts["training" if set_name == "train" else "held_out"] = least
    rows = sample_tables.rows(**counts)
    assert len(split(rows).training) == counts["training"]
    rows[[row["set"] for row in rows].index(set_name)]["status"] = "dc: ngspice exited with 1"
    with pytest.raises(ValueError, match=f"{least - 1} ok {set_name} rows \\(1 failed\\), and a fit needs {least}"):
        split(rows)


def test_a_garbled_table_is_refused(tmp_path):
    print("fitting a table with a garbled figure")
    path = sample_tables.table(tmp_path / "samples.csv")
    lines = path.read_text().splitlines()
    fields = lines[5].split(",")
    fields[8] = "7.1.2"
    lines[5] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 6"):
        fit_table(path, quiet)


def test_a_short_table_is_refused(tmp_path):
    print("fitting a table cut after 50 rows")
    path = sample_tables.table(tmp_path / "samples.csv")
    path.write_text("\n".join(path.read_text().splitlines()[:52]) + "\n")
    with pytest.raises(ValueError, match="ok train rows"):
        fit_table(path, quiet)


def test_a_table_with_another_set_name_is_refused():
    print("splitting rows with a set named valid")
    rows = sample_tables.rows()
    rows[0]["set"] = "valid"
    with pytest.raises(ValueError, match="neither train nor test"):
        split(rows)


def test_failed_points_are_left_out_and_counted(tmp_path):
    print("fitting a table with three failed training rows")
    lines = []
    network = fit_table(sample_tables.table(tmp_path / "samples.csv", failed=(3, 5, 8)), lines.append)
    assert network.failed == 3 and network.rows == 117 + 40
    assert "fitting on 117 training rows, scoring on 40 held-out rows, 3 failed row(s) left out" in lines
    for name in FIGURES:
        assert network.held_out_r2[name] > 0.99, name


def test_the_line_on_the_reference_matches_a_network_where_nothing_else_counts():
    print("fitting figures that follow ibias_ua alone")
    network = fit(sample_tables.rows(sample_tables.reference_only), quiet)
    for name in FIGURES:
        print(f"{name}: network {network.held_out_r2[name]:.6f}, line {network.baseline_r2[name]:.6f}")
        assert network.baseline_r2[name] > 0.9999
        assert network.held_out_r2[name] == pytest.approx(network.baseline_r2[name], abs=1e-3)


def test_the_network_beats_the_line_where_the_sizes_count():
    print("fitting figures that follow every input")
    network = fit(sample_tables.rows(), quiet)
    assert network.held_out_r2["gbw_mhz"] > network.baseline_r2["gbw_mhz"] + 0.1
    assert network.baseline_r2["gain_db"] < 0.5 < network.held_out_r2["gain_db"]


def test_the_line_is_fitted_on_training_rows_and_scored_on_held_out_ones():
    print("scoring a line whose held-out rows are offset")
    rows = sample_tables.rows(sample_tables.reference_only)
    for row in rows:
        if row["set"] == "test":
            row["gbw_mhz"] += 3
    assert baseline(split(rows), "gbw_mhz") < 0.7


def test_a_fit_is_repeatable():
    print("fitting the same rows twice")
    rows = sample_tables.rows()
    assert fit(rows, quiet).figures == fit(rows, quiet).figures
