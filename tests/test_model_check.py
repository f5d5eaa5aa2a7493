import os

import pytest

from habsram import model_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures(q1_sense, q0_sense, rise, fall):
    return {
        "clk_to_dummy_wordline_ns": 1.0,
        "wordline_to_trip_ns": 0.1,
        "trip_to_sense_enable_ns": 0.2,
        "sense_enable_to_output_q1_ns": q1_sense,
        "sense_enable_to_output_q0_ns": q0_sense,
        "output_to_dout_rise_ns": rise,
        "output_to_dout_fall_ns": fall,
    }


def test_compose_pairs_each_state_with_its_own_dout_edge():
    # a stored 1 rises at dout, so its sense delay pairs with the rising edge
    assert model_check.compose(figures(0.05, 0.01, 0.40, 0.30)) == pytest.approx(1.75)
    assert model_check.compose(figures(0.05, 0.01, 0.30, 0.40)) == pytest.approx(1.71)


def test_error_is_relative_to_the_macro():
    assert model_check.error_pct(1.15, 1.0) == pytest.approx(15.0)
    assert model_check.error_pct(0.85, 1.0) == pytest.approx(15.0)
    with pytest.raises(model_check.CheckError):
        model_check.error_pct(1.0, 0.0)


def test_next_source_moves_with_the_miss_then_by_secant():
    first = model_check.next_source([(1.0, 0.40)], 0.45)
    assert first == pytest.approx(1.05)
    # the edge moved 0.8 of its source's move, so the secant asks for more
    second = model_check.next_source([(1.0, 0.40), (1.05, 0.44)], 0.45)
    assert second == pytest.approx(1.05 + 0.01 / 0.8)


def test_model_log_needs_exactly_one_figure():
    assert model_check.parse_model_log("habsram16: access\nmodel_access_ns = 1.642000\n") == \
        pytest.approx(1.642)
    with pytest.raises(model_check.CheckError):
        model_check.parse_model_log("habsram16: access 1.6 ns\n")
    with pytest.raises(model_check.CheckError):
        model_check.parse_model_log("model_access_ns = 1.6\nmodel_access_ns = 1.7\n")
    with pytest.raises(model_check.CheckError):
        model_check.parse_model_log("model_access_ns = fast\n")


def test_output_stage_is_taken_whole_from_the_macro():
    lines = model_check.output_stage(os.path.join(ROOT, "cells", "habsram16.spice"))
    assert len(lines) == 5 * 16
    assert not any(" vss " in f" {line} " for line in lines)


def test_output_stage_short_of_cells_fails(tmp_path):
    short = tmp_path / "macro.spice"
    short.write_text(".subckt habsram16 a vdd vss\n"
                     "xset0 sense_enable_n sa_outb0 vss vss vdd vdd set0 sky130_fd_sc_hd__nor2_1\n"
                     ".ends\n")
    with pytest.raises(model_check.CheckError):
        model_check.output_stage(str(short))


def test_a_steady_input_still_gets_two_points():
    assert len(model_check.steps(1, [])) == 2
    points = model_check.steps(0, [(2e-9, 1), (3e-9, 1)])
    assert points[-1] == (2e-9 + model_check.EDGE / 2, 1)


def test_sense_source_falls_at_the_asked_time():
    line, = model_check.sense_source_lines(3e-9, 1.8)
    assert line == ("alter @vsense_input_source[pwl] = "
                    "[ 0.000000e+00 1.8000 2.950000e-09 1.8000 3.050000e-09 0.0000 ]")


# settled edges of the column deck
NS = 1e-9
VDD = 1.8


def table_of(points):
    """A waveform table with one net, from (time in ns, volts) corners."""
    return {"time": [time * NS for time, _ in points], "v(out)": [value for _, value in points]}


def test_settled_takes_the_last_fall_after_a_dip():
    # dips at 1.05 ns, recovers at 1.15 ns and falls for good at 1.25 ns
    table = table_of([(0, 1.8), (1.0, 1.8), (1.1, 0.0), (1.2, 1.8), (1.3, 0.0), (2.0, 0.0)])
    assert model_check.settled(table, "out", VDD, -1, 0.5 * NS) == pytest.approx(1.25 * NS)


def test_settled_rise_is_told_from_a_fall():
    table = table_of([(0, 0.0), (1.0, 0.0), (1.4, 1.8), (2.0, 1.8)])
    assert model_check.settled(table, "out", VDD, 1, 0.5 * NS) == pytest.approx(1.2 * NS)
    with pytest.raises(model_check.CheckError, match="does not settle low"):
        model_check.settled(table, "out", VDD, -1, 0.5 * NS)


def test_a_net_that_falls_and_comes_back_does_not_settle():
    table = table_of([(0, 1.8), (1.0, 1.8), (1.1, 0.0), (1.2, 1.8), (2.0, 1.8)])
    with pytest.raises(model_check.CheckError, match="does not settle low"):
        model_check.settled(table, "out", VDD, -1, 0.5 * NS)


def test_a_fall_before_the_start_is_not_counted():
    table = table_of([(0, 1.8), (0.2, 0.0), (2.0, 0.0)])
    with pytest.raises(model_check.CheckError, match="does not settle low"):
        model_check.settled(table, "out", VDD, -1, 0.5 * NS)
