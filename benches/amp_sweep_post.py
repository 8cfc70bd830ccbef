import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import fit

POINTS = 33
SPAN_V = 0.075


def coefficients(path):
    """a0 to a3 of the cubic fitted to a written sweep, after checking its points."""
    x, y = fit.read_sweep(path)
    if x.size != POINTS:
        raise ValueError(f"{path}: expected {POINTS} points, got {x.size}")
    if abs(x[0] + SPAN_V) > 1e-6 or abs(x[-1] - SPAN_V) > 1e-6:
        raise ValueError(f"{path}: sweep does not span +-{SPAN_V} V")
    return fit.cubic(x, y)


def main():
    _, a1, a2, a3 = coefficients(os.path.join(os.environ["SIGNOFF_DIR"], "amp_sweep.txt"))
    hd2, hd3 = fit.harmonics_dbc(a1, a2, a3)
    print(f"hd2_dbc = {hd2:.3f}")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"a1 = {a1:.6g}")
    print(f"a2 = {a2:.6g}")
    print(f"a3 = {a3:.6g}")


if __name__ == "__main__":
    main()
