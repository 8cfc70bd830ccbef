import math

import numpy as np

AMPLITUDE_V = 0.075
MIN_POINTS = 4


def cubic(x, y):
    """Least-squares a0 + a1 x + a2 x^2 + a3 x^3, returned as (a0, a1, a2, a3)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError("x and y must be one-dimensional and the same length")
    if x.size < MIN_POINTS:
        raise ValueError(f"a cubic fit needs at least {MIN_POINTS} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("sweep contains NaN or infinite values")
    if np.unique(x).size < MIN_POINTS:
        raise ValueError("sweep needs at least four distinct inputs")
    matrix = np.vander(x, MIN_POINTS, increasing=True)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < MIN_POINTS:
        raise ValueError("sweep is rank-deficient for a cubic fit")
    return tuple(float(c) for c in coefficients)


def harmonics_dbc(a1, a2, a3, amplitude=AMPLITUDE_V):
    """HD2 and HD3 in dBc of a sine of the given amplitude through a1 x + a2 x^2 + a3 x^3."""
    if not all(math.isfinite(v) for v in (a1, a2, a3, amplitude)):
        raise ValueError("coefficients must be finite")
    if a1 == 0 or amplitude <= 0:
        raise ValueError("a1 must be nonzero and the amplitude positive")
    hd2 = abs(a2) * amplitude / (2 * abs(a1))
    hd3 = abs(a3) * amplitude ** 2 / (4 * abs(a1))
    if hd2 == 0 or hd3 == 0:
        raise ValueError("a harmonic of exactly zero has no level in dBc")
    return 20 * math.log10(hd2), 20 * math.log10(hd3)


def read_sweep(path):
    """Two columns (input, output) from a text file written by ngspice wrdata or by hand."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise ValueError(f"{path}:{number}: expected two columns")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not a number") from error
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]
