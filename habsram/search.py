"""Threshold search by bisection, and worst-case picking."""

import math


class SearchError(RuntimeError):
    """A bracket that does not hold, or a search that cannot finish."""


def bisect_threshold(flips, low, high, cap, relative=0.005):
    """Smallest x in [low, cap] for which flips(x) is True, to `relative` of the result.

    Both ends are simulated before the search: low must hold and high must flip, with high
    doubled up to cap until it does. The step count then follows from the bracket so that
    the interval ends below `relative` times the lower end. flips() raises on a failed run,
    and that error is passed on, never read as a hold.
    """
    if not 0.0 < low < high <= cap:
        raise SearchError(f"bracket must satisfy 0 < low < high <= cap, got {low}, {high}, {cap}")

    if flips(low):
        raise SearchError(f"the low end {low:g} already flips")

    while not flips(high):
        if high >= cap:
            raise SearchError(f"no flip up to the cap {cap:g}")
        low, high = high, min(2.0 * high, cap)

    steps = max(1, math.ceil(math.log2((high - low) / (relative * low))))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def worst(results, lowest=True):
    """(name, value) of the lowest value in a mapping, or the highest with lowest=False.

    Raises on an empty mapping or a value that is not a finite number.
    """
    if not results:
        raise ValueError("no results to pick from")
    for name, value in results.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a finite number")
    pick = min if lowest else max
    name = pick(results, key=lambda key: results[key])
    return name, results[name]
