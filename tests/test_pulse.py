import math

import pytest

from habsram import pulse

FEMTO = 1e-15
PICO = 1e-12


@pytest.mark.parametrize("tau_ps", [3, 33, 90])
def test_pwl_integrates_to_charge(tau_ps):
    charge = 5 * FEMTO
    points = pulse.strike_points(charge, tau_ps * PICO)
    assert pulse.integrate(points) == pytest.approx(charge, rel=0.01)


@pytest.mark.parametrize("tau_ps", [3, 33, 90])
def test_peak_at_half_tau(tau_ps):
    tau = tau_ps * PICO
    points = pulse.strike_points(2 * FEMTO, tau, points_per_tau=400)
    peak_time, peak = max(points, key=lambda point: point[1])
    assert peak_time == pytest.approx(tau / 2, rel=0.02)
    # (2/sqrt(pi)) (Q/tau) sqrt(1/2) exp(-1/2)
    expected = 2 / math.sqrt(math.pi) * 2 * FEMTO / tau * math.sqrt(0.5) * math.exp(-0.5)
    assert peak == pytest.approx(expected, rel=0.001)


def test_pulse_starts_at_zero_and_is_delayed():
    points = pulse.strike_points(1 * FEMTO, 10 * PICO, start=100 * PICO)
    assert points[0] == (100 * PICO, 0.0)
    assert points[-1][1] == 0.0
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_pwl_text():
    text = pulse.pwl([(0.0, 0.0), (1e-12, 2e-6)])
    assert text == "PWL(0.000000e+00 0.000000e+00 1.000000e-12 2.000000e-06)"
