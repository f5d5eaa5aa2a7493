import re

import pytest

from habsram import pulse, qcrit

FEMTO = 1e-15
PICO = 1e-12


def strike():
    return qcrit.Strike(qcrit.BITCELL, True, "xcell.q", "xcell.qb")


def test_the_strike_scales_a_unit_pulse_by_its_charge():
    tau = 33 * PICO
    deck = strike().deck("header.spice", 1.8, tau)
    shape = re.search(r"^vstrike_shape strike_shape 0 PWL\(([^)]*)\)", deck, re.M).group(1)
    values = [float(value) for value in shape.split()]
    points = list(zip(values[0::2], values[1::2]))
    # the shape carries the current of a 1 fC pulse, so the gain in fC gives the charge
    assert pulse.integrate(points) == pytest.approx(FEMTO, rel=0.01)
    assert "gstrike xcell.q 0 strike_shape 0 0" in deck
    assert ".ic v(xcell.q)=1.8000 v(xcell.qb)=0" in deck
    assert ".control" not in deck
    commands = strike().commands(12.5, tau)
    assert commands[0] == "alter gstrike gain=1.250000000e+01"
    assert commands[1].startswith("tran 2.0000e-11 ")
    assert any(line.startswith("meas tran struck_end find v(xcell.q) at=") for line in commands)
    assert commands[-1] == "destroy all"


class Session:
    """Answers each strike's batch with the latch's final levels."""

    def __init__(self, struck, other):
        self.levels = (struck, other)

    def batch(self, commands):
        return f"struck_final = {self.levels[0]}\nother_final = {self.levels[1]}\n"


def test_a_flip_is_read_from_the_final_levels():
    assert strike().flips(Session(0.0, 1.8), 1.8, "step", 10.0, 33 * PICO)
    assert not strike().flips(Session(1.8, 0.0), 1.8, "step", 10.0, 33 * PICO)


def test_an_undecided_latch_is_an_error():
    with pytest.raises(qcrit.ngspice.SimulationError, match="undecided"):
        strike().flips(Session(1.0, 0.9), 1.8, "step", 10.0, 33 * PICO)


class SlowSession:
    """Undecided at the first stop, settled when the run is made longer."""

    def __init__(self, late):
        self.late = late
        self.stops = []

    def batch(self, commands):
        self.stops.append(float(commands[1].split()[2]))
        levels = (0.9, 1.0) if len(self.stops) == 1 else self.late
        return f"struck_final = {levels[0]}\nother_final = {levels[1]}\n"


def test_an_undecided_step_is_run_again_longer():
    session = SlowSession(late=(0.0, 1.8))
    assert strike().flips(session, 1.8, "step", 10.0, 33 * PICO)
    assert len(session.stops) == 2
    assert session.stops[1] - session.stops[0] == pytest.approx(
        qcrit.LONG_SETTLE - qcrit.SETTLE)


def test_a_latch_undecided_after_the_long_run_is_an_error():
    with pytest.raises(qcrit.ngspice.SimulationError, match="undecided"):
        strike().flips(SlowSession(late=(0.8, 1.0)), 1.8, "step", 10.0, 33 * PICO)
