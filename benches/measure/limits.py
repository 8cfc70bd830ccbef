import math
from collections import namedtuple

import numpy as np

# SCAN FOR THE SNDR-BEST COEFFICIENTS
SEARCH_EVALUATIONS = 14         # golden-section points of each 1-D search
ALPHA1_SPAN = 0.03              # alpha1 searched within 3% of its start
ALPHA23_SPAN = 0.4              # alpha2 and alpha3 within 40% of their starts
ALPHA23_SPAN_MIN = 0.005        # and at least this far, for a start of zero
SCAN_POINTS = 9                 # coarse alpha3 points over the span, then fine ones over a coarse step

GOLDEN = (math.sqrt(5) - 1) / 2

Best = namedtuple("Best", "alpha1 alpha2 alpha3 sndr_db evaluations")


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{what} {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return float(value)


def golden_max(function, low, high, evaluations=SEARCH_EVALUATIONS):
    """Point of [low, high] with the largest value that a golden-section search found, and that
    value. Raises ValueError when the search closed on an end, where the peak may lie beyond."""
    low, high = _finite(low, "search start"), _finite(high, "search end")
    if not low < high:
        raise ValueError(f"search bracket {low:g} to {high:g} is empty")
    if not isinstance(evaluations, int) or evaluations < 3:
        raise ValueError(f"{evaluations!r} evaluations is too few for a search")

    def value(x):
        return _finite(function(x), f"value at {x:g}")

    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = value(c), value(d)
    for _ in range(evaluations - 2):
        if fc >= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = value(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = value(d)
    if a == low or b == high:
        raise ValueError(f"the peak lies at an end of the bracket {low:g} to {high:g}")
    return (c, fc) if fc >= fd else (d, fd)


def _vertex(points):
    """alpha3 at the top of the parabola through the best point and its neighbours, or None."""
    (x0, f0), (x1, f1), (x2, f2) = points
    below = (x1 - x0) * (f1 - f2) - (x1 - x2) * (f1 - f0)
    if below == 0 or f1 < f0 or f1 < f2:
        return None
    return x1 - 0.5 * ((x1 - x0) ** 2 * (f1 - f2) - (x1 - x2) ** 2 * (f1 - f0)) / below


def best_alphas(sndr, alpha1, alpha2, alpha3, points=SCAN_POINTS):
    """Coefficients with the highest SNDR, found with no estimation.

    sndr(alpha1, alpha2, alpha3) gives SNDR in dB. alpha1 and alpha2 are searched at the start's
    alpha3, then alpha1 again at each alpha3 of a coarse scan over the span and a fine scan over
    one coarse step either side of the best. The parabola through the best fine point and its
    neighbours gives one more alpha3, and alpha2 and alpha1 are searched once more at the best.
    """
    start = [_finite(value, name) for value, name in
             ((alpha1, "alpha1 start"), (alpha2, "alpha2 start"), (alpha3, "alpha3 start"))]
    alpha1, alpha2, alpha3 = start
    if alpha1 <= 0:
        raise ValueError(f"alpha1 start {alpha1:g} is not positive")
    if not isinstance(points, int) or points < 5 or points % 2 == 0:
        raise ValueError(f"{points!r} is not an odd number of scan points of at least 5")
    count = [0]

    def value(a1, a2, a3):
        count[0] += 1
        return _finite(sndr(a1, a2, a3), f"SNDR at alpha1 {a1:g}, alpha2 {a2:g}, alpha3 {a3:g}")

    def search1(a2, a3):
        return golden_max(lambda a1: value(a1, a2, a3),
                          alpha1 * (1 - ALPHA1_SPAN), alpha1 * (1 + ALPHA1_SPAN))

    def search2(a1, a3):
        half = max(ALPHA23_SPAN * abs(alpha2), ALPHA23_SPAN_MIN)
        return golden_max(lambda a2: value(a1, a2, a3), alpha2 - half, alpha2 + half)

    a1, _ = search1(alpha2, alpha3)
    a2, _ = search2(a1, alpha3)

    # COARSE AND FINE alpha3 SCANS: alpha3 -> (alpha1, SNDR)
    half = max(ALPHA23_SPAN * abs(alpha3), ALPHA23_SPAN_MIN)
    coarse = np.linspace(alpha3 - half, alpha3 + half, points)
    tried = {float(a3): search1(a2, a3) for a3 in coarse}
    top = max(tried, key=lambda a3: tried[a3][1])
    if top in (coarse[0], coarse[-1]):
        raise ValueError(f"the SNDR-best alpha3 lies at an end of the scan {coarse[0]:g} to {coarse[-1]:g}")
    step = float(coarse[1] - coarse[0])
    steps = points // 2
    for k in range(1 - steps, steps):
        if k:
            tried[top + step * k / steps] = search1(a2, top + step * k / steps)
    ordered = sorted(tried)
    index = max(range(len(ordered)), key=lambda i: tried[ordered[i]][1])
    if 0 < index < len(ordered) - 1:
        vertex = _vertex([(a3, tried[a3][1]) for a3 in ordered[index - 1:index + 2]])
        if vertex is not None and vertex not in tried:
            tried[vertex] = search1(a2, vertex)
    a3 = max(tried, key=lambda key: tried[key][1])
    a1, level = tried[a3]

    # alpha2 and alpha1 once more at the best alpha3
    a2_again, _ = search2(a1, a3)
    a1_again, level_again = search1(a2_again, a3)
    if level_again > level:
        a1, a2, level = a1_again, a2_again, level_again
    return Best(a1, a2, a3, level, count[0])


# ALPHA3 AGAINST THE BEST

def alpha3_distance(used, best):
    """Absolute distance of alpha3 from the SNDR-best alpha3, and that distance over the best's size."""
    used, best = _finite(used, "alpha3 in use"), _finite(best, "best alpha3")
    if best == 0:
        raise ValueError("the best alpha3 is zero, so a relative distance has no meaning")
    return abs(used - best), abs(used - best) / abs(best)


# WORST OF MANY

def largest(by_key, what):
    """Key with the largest figure, and that figure: the worst INL or distance."""
    if not isinstance(by_key, dict) or not by_key:
        raise ValueError(f"give a non-empty mapping to each {what}")
    values = {key: _finite(value, f"{what} of {key!r}") for key, value in by_key.items()}
    key = max(values, key=values.get)
    return key, values[key]
