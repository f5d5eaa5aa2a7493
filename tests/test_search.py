import os

import pytest

from habsram import ngspice, qcrit, search

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FEMTO = 1e-15
PICO = 1e-12

RC_LATCH = "\n".join(
    [
        f".include {CASES}/rc_latch.sp",
        "xlatch q qb rc_latch",
    ]
)


@pytest.fixture
def sessions():
    opened = []
    yield opened
    for session in opened:
        session.close()


def strike_flips(strike, folder, sessions, name):
    """flips(charge_fc) of a strike at tau 3 ps, every step in one ngspice session."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("* no models\n")
    session = ngspice.Session(strike.deck(header, 1.8, 3 * PICO), folder, name)
    sessions.append(session)
    count = {"runs": 0}

    def flips(charge_fc):
        count["runs"] += 1
        return strike.flips(session, 1.8, f"{name} step {count['runs']}", charge_fc, 3 * PICO)

    return flips, count


def rc_latch_flips(folder, sessions):
    return strike_flips(qcrit.Strike(RC_LATCH, True, "q", "qb"), folder, sessions, "rc")


def test_bisection_finds_rc_latch_threshold(tmp_path, sessions):
    flips, count = rc_latch_flips(str(tmp_path), sessions)
    threshold = search.bisect_threshold(flips, 0.25, 4.0, 64.0)
    assert threshold == pytest.approx(7.2, rel=0.01)
    assert count["runs"] < 20


def test_threshold_above_bracket_fails(tmp_path, sessions):
    flips, _ = rc_latch_flips(str(tmp_path), sessions)
    with pytest.raises(search.SearchError, match="no flip"):
        search.bisect_threshold(flips, 0.25, 1.0, 4.0)


def test_low_end_that_flips_fails(tmp_path, sessions):
    flips, _ = rc_latch_flips(str(tmp_path), sessions)
    with pytest.raises(search.SearchError, match="low end"):
        search.bisect_threshold(flips, 8.0, 16.0, 64.0)


def test_aborted_run_fails(tmp_path, sessions):
    # A strike on a node that carries no capacitor gives a matrix with no solution at that
    # node, so ngspice stops; the search must pass the error on, never read it as a hold.
    strike = qcrit.Strike("rfloat float_a 0 1e30\n", True, "float_b", "float_a")
    flips, _ = strike_flips(strike, str(tmp_path), sessions, "aborted")
    with pytest.raises(ngspice.SimulationError):
        search.bisect_threshold(flips, 0.25, 4.0, 64.0)


def test_search_passes_on_errors():
    def flips(_charge):
        raise ngspice.SimulationError("aborted")

    with pytest.raises(ngspice.SimulationError):
        search.bisect_threshold(flips, 1.0, 2.0, 4.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_lowest_in_either_order(order):
    values = {"a": 0.93, "b": 0.87}
    results = {name: values[name] for name in order}
    assert search.worst(results) == ("b", 0.87)
    assert search.worst(results, lowest=False) == ("a", 0.93)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(ValueError):
        search.worst({})
    with pytest.raises(ValueError):
        search.worst({"a": float("nan"), "b": 1.0})
