import os
import shutil

import pytest

from habsram import datasheet

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNERS = ["tt", "ss_cold", "ff_hot", "fnsp_hot", "snfp_cold"]


def run_with(tmp_path, files):
    """A run folder holding each case file at its place under spec/."""
    run = tmp_path / "run"
    for place, case in files.items():
        target = run / "spec" / place
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, case), target)
    return str(run)


def test_qcrit_log_gives_every_case(tmp_path):
    run = run_with(tmp_path, {"qcrit_aging/tt/command.log": "datasheet_qcrit_tt.log"})
    figures = datasheet.qcrit_figures(run, "tt")
    assert figures["qcrit_aged1a_tau33ps_fc"] == 16.25
    assert figures["qcrit_fresh_q0_tau90ps_fc"] == 26.5
    assert figures["aged_ratio"] == 0.924528
    assert len(figures) == 3 * 8 + 1


def test_log_missing_a_figure_fails(tmp_path):
    run = run_with(tmp_path, {"qcrit_aging/tt/command.log": "datasheet_qcrit_missing.log"})
    missing = r"command\.log: no figure qcrit_aged1b_tau33ps_fc"
    with pytest.raises(datasheet.DatasheetError, match=missing):
        datasheet.qcrit_figures(run, "tt")


def test_missing_log_fails(tmp_path):
    run = run_with(tmp_path, {"qcrit_aging/tt/command.log": "datasheet_qcrit_tt.log"})
    with pytest.raises(datasheet.DatasheetError, match=r"ss_cold/command\.log is missing"):
        datasheet.qcrit_figures(run, "ss_cold")


def test_garbled_value_fails(tmp_path):
    run = run_with(tmp_path, {"qcrit_aging/tt/command.log": "datasheet_qcrit_garbled.log"})
    with pytest.raises(datasheet.DatasheetError, match=r"command\.log:11: qcrit_aged1a_tau33ps_fc"):
        datasheet.qcrit_figures(run, "tt")


def test_garbled_values_csv_fails(tmp_path):
    run = run_with(tmp_path, {"values.csv": "datasheet_values_garbled.csv"})
    rows = [{"name": "read_access", "figure": "macro_function.access_ns", "max": 5}]
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv:3"):
        datasheet.read_values(run, rows)


@pytest.mark.parametrize("low_sample", [1, 2])
def test_worst_sample_is_the_lowest_in_either_order(tmp_path, low_sample):
    high_sample = 3 - low_sample
    run = run_with(tmp_path, {
        f"cell_snm/fnsp_hot_sample_{low_sample}/run.log": "datasheet_snm_low.log",
        f"cell_snm/fnsp_hot_sample_{high_sample}/run.log": "datasheet_snm_high.log",
        "cell_snm/tt_sample_1/run.log": "datasheet_snm_high.log",
    })
    samples = datasheet.snm_samples(run, CORNERS)
    for order in (samples, samples[::-1]):
        corner, sample, case, figures = datasheet.worst_cell(order, CORNERS)
        assert (corner, sample, case) == ("fnsp_hot", low_sample, "1a")
        assert figures["read_snm_mv"] == 212.25


def test_worst_case_of_the_high_sample_is_its_own():
    figures = {"read_snm_mv": 230.5, "snm_1a_mv": 236.75, "snm_1b_mv": 230.5, "snm_2a_mv": 233.25}
    assert datasheet.worst_cell([("tt", 4, figures)], CORNERS)[2] == "1b"


def test_sample_log_missing_a_figure_fails(tmp_path):
    run = run_with(tmp_path, {
        "cell_snm/fnsp_hot_sample_1/run.log": "datasheet_snm_low.log",
        "cell_snm/fnsp_hot_sample_2/run.log": "datasheet_qcrit_tt.log",
    })
    missing = r"fnsp_hot_sample_2/run\.log: no figure read_snm_mv"
    with pytest.raises(datasheet.DatasheetError, match=missing):
        datasheet.snm_samples(run, CORNERS)


ROW = {"name": "model_access", "figure": "model_check.access_error_pct", "max": 15,
       "unit": "%", "origin": "specification"}
NOT_MEASURED = {"model_access": ("", "", "not measured")}


def test_row_of_a_bench_outside_the_run_is_not_run(tmp_path):
    (tmp_path / "spec").mkdir()
    shown = datasheet.result(ROW, {}, NOT_MEASURED, str(tmp_path), CORNERS)
    assert shown["status"] == "not run" and shown["met"] is None


def test_row_of_a_bench_in_the_run_needs_its_figure(tmp_path):
    (tmp_path / "spec" / "model_check" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="model_check exists"):
        datasheet.result(ROW, {}, NOT_MEASURED, str(tmp_path), CORNERS)


def test_butterfly_gives_both_curves():
    curve_a, curve_b = datasheet.read_butterfly(os.path.join(CASES, "datasheet_butterfly.txt"))
    assert len(curve_a) == len(curve_b) == 12
    assert curve_a[0] == (0.0, 1.8)
    # curve b is drawn as (outb, drive)
    assert curve_b[0] == (0.2, 1.8)


def test_butterfly_with_a_short_line_fails():
    short = r"datasheet_butterfly_short\.txt:8: 3 columns"
    with pytest.raises(datasheet.DatasheetError, match=short):
        datasheet.read_butterfly(os.path.join(CASES, "datasheet_butterfly_short.txt"))
