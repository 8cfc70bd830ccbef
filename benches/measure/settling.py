import numpy as np


def settled_from(values, target, tolerance):
    """Index of the first value from which every later one stays within tolerance of target.

    Returns None when the last value is still outside.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)) or not np.isfinite(target):
        raise ValueError("values and target must be finite")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} is not positive")
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] == values.size - 1:
        return None
    return int(outside[-1]) + 1


def relative_errors(values, target):
    """(value - target) / target for each value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and not empty")
    if not np.isfinite(target) or target == 0:
        raise ValueError(f"target {target} must be finite and non-zero")
    return (values - target) / target
