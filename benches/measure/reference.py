import numpy as np

from .power import mean_power
from .spicedata import check_time


def cycle_charges(time, current, period, first_cycle, count):
    """Charge in coulombs that a source delivers in each cycle, with ngspice's sign of current."""
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"cycle count must be a positive integer, not {count!r}")
    time = check_time(time)
    ones = np.ones_like(time)
    starts = (first_cycle + np.arange(count)) * period
    return np.array([mean_power(time, ones, current, start, start + period) * period for start in starts])


def _window(time, values, t_start, t_stop):
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and match the time points")
    if not (t_start < t_stop and t_start >= time[0] and t_stop <= time[-1]):
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty or outside the data")
    inside = (time >= t_start) & (time <= t_stop)
    if not np.any(inside):
        raise ValueError(f"no time point between {t_start:g} and {t_stop:g} s")
    return values[inside]


def largest(time, values, t_start, t_stop):
    """The value of largest magnitude in the window, with its sign."""
    inside = _window(time, values, t_start, t_stop)
    return float(inside[np.argmax(np.abs(inside))])
