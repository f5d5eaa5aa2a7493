import pytest

from habsram import hold


def test_each_node_gets_a_pull_that_is_let_go():
    lines = hold.hold_lines({"x.q": "{vdd}", "x.qb": 0})
    assert lines[2] == "vhold_start hold_start 0 PWL(0 1 10p 1 100p 0)"
    assert lines[3] == "bhold0 x.q 0 I = v(hold_start) * 1m * (v(x.q) - {vdd})"
    assert lines[4] == "bhold1 x.qb 0 I = v(hold_start) * 1m * (v(x.qb) - 0)"
    assert hold.RELEASED_BY == pytest.approx(100e-12)


def test_no_nodes_is_refused():
    with pytest.raises(ValueError):
        hold.hold_lines({})
