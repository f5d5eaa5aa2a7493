"""Single-event strike current and its PWL form."""

import math


def strike_current(t, charge, tau):
    """I(t) = (2/sqrt(pi)) (Q/tau) sqrt(t/tau) exp(-t/tau), zero before t = 0."""
    if t <= 0.0:
        return 0.0
    x = t / tau
    return 2.0 / math.sqrt(math.pi) * charge / tau * math.sqrt(x) * math.exp(-x)


def strike_points(charge, tau, start=0.0, points_per_tau=40, length_in_tau=14.0):
    """Time and current pairs of the pulse, dense near its square-root rise."""
    if charge < 0.0 or tau <= 0.0:
        raise ValueError("strike needs a charge >= 0 and tau > 0")

    # The rise goes as sqrt(t), so the first tau is sampled on a quadratic grid.
    early = [tau * (k / points_per_tau) ** 2 for k in range(points_per_tau + 1)]
    steps = int(length_in_tau * points_per_tau)
    late = [tau * (1.0 + k * (length_in_tau - 1.0) / steps) for k in range(1, steps + 1)]

    points = [(start + t, strike_current(t, charge, tau)) for t in early + late]
    end = points[-1][0]
    points.append((end + tau / points_per_tau, 0.0))
    return points


def pwl(points):
    """ngspice PWL(...) text for (time, value) pairs."""
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"PWL({body})"


def integrate(points):
    """Trapezoidal charge of a PWL current."""
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        total += 0.5 * (i0 + i1) * (t1 - t0)
    return total
