import numpy as np

from .spicedata import check_time

GROUPS = ("analog", "digital")


def mean_power(time, voltage, current, t_start, t_stop):
    """Mean power delivered by a source over [t_start, t_stop], trapezoidal on the simulator's grid.

    ngspice counts a source's current positive into its + terminal from the circuit, so a supply
    that delivers power has a negative current and the delivered power is -v * i.
    """
    time = check_time(time)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError(f"{voltage.size} voltages and {current.size} currents "
                         f"against {time.size} time points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("voltage or current holds NaN or infinity")
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise ValueError(f"window {t_start} to {t_stop} s is empty or not finite")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside "
                         f"the data's {time[0]:g} to {time[-1]:g} s")

    power = -voltage * current
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate([[t_start], time[inside], [t_stop]])
    samples = np.interp(window, time, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(window))
    return float(energy / (t_stop - t_start))


def power_figures(time, sources, groups, t_start, t_stop):
    """Analog and digital power in uW; sources maps a name to (voltage, current), groups a name to its group."""
    if not sources:
        raise ValueError("no sources given")
    unknown = {name: group for name, group in groups.items() if group not in GROUPS}
    if unknown:
        raise ValueError(f"groups must be one of {GROUPS}: {unknown}")
    missing = sorted(set(groups) - set(sources))
    if missing:
        raise ValueError(f"no waveforms for sources {missing}")
    unassigned = sorted(set(sources) - set(groups))
    if unassigned:
        raise ValueError(f"sources {unassigned} belong to no group")

    totals = {group: [] for group in GROUPS}
    for name, (voltage, current) in sources.items():
        totals[groups[name]].append(mean_power(time, voltage, current, t_start, t_stop))
    empty = [group for group, powers in totals.items() if not powers]
    if empty:
        raise ValueError(f"no source in group {empty}")
    return {f"{group}_uw": 1e6 * sum(powers) for group, powers in totals.items()}
