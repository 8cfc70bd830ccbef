import math

import numpy as np


def decisions(levels, vdd):
    """Comparator outputs as 0 or 1. A level between 10% and 90% of vdd is not a settled decision."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive number")
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("levels must be a non-empty 1-D list")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold NaN or infinity")
    high = levels > 0.9 * vdd
    low = levels < 0.1 * vdd
    unsettled = np.flatnonzero(~(high | low))
    if unsettled.size:
        index = unsettled[0]
        raise ValueError(f"output {levels[index]:.3f} V at strobe {index} is not settled "
                         f"(vdd {vdd} V)")
    return high.astype(int)


def bracket(inputs, outputs):
    """Highest input decided 0 and lowest input decided 1, from a staircase in any order.

    The output must rise with the input: a 1 below a 0, a repeated input with two answers,
    or a record without both answers raises.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs)
    if inputs.ndim != 1 or inputs.size == 0 or outputs.shape != inputs.shape:
        raise ValueError(f"{inputs.size} inputs against {outputs.size} decisions")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs hold NaN or infinity")
    if not np.all((outputs == 0) | (outputs == 1)):
        raise ValueError("decisions must be 0 or 1")

    # repeated inputs must agree
    answers = {}
    for value, answer in zip(inputs.tolist(), outputs.tolist()):
        if answers.setdefault(value, answer) != answer:
            raise ValueError(f"input {value:g} decided both ways")

    zeros = [value for value, answer in answers.items() if answer == 0]
    ones = [value for value, answer in answers.items() if answer == 1]
    if not zeros or not ones:
        raise ValueError(f"no flip over {inputs.min():g} to {inputs.max():g}")
    if max(zeros) > min(ones):
        raise ValueError(f"not monotonic: 0 at {max(zeros):g} above 1 at {min(ones):g}")
    return max(zeros), min(ones)


def trip_point(inputs, outputs):
    """Input where the output flips, taken as the middle of the tightest bracket."""
    low, high = bracket(inputs, outputs)
    return 0.5 * (low + high)


def worst(errors):
    """Position and value of the error with the largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("no errors given")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or infinity")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def crossing_delay(time, wave, start, level):
    """Time from start until the wave first crosses level, in either direction."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or wave.shape != time.shape:
        raise ValueError(f"{wave.size} values against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("time or wave holds NaN or infinity")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    first = np.searchsorted(time, start)
    before = np.interp(start, time, wave)
    points = np.concatenate([[start], time[first:]])
    values = np.concatenate([[before], wave[first:]])
    side = values > level
    change = np.flatnonzero(side[1:] != side[:-1])
    if change.size == 0:
        raise ValueError(f"no crossing of {level:g} after {start:g} s")
    index = change[0]
    t0, t1 = points[index], points[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)


def missing_side(outputs):
    """-1 if every decision is 1 (a lower input is needed), +1 if every one is 0, else 0."""
    outputs = np.asarray(outputs)
    if outputs.ndim != 1 or outputs.size == 0:
        raise ValueError("no decisions given")
    if not np.all((outputs == 0) | (outputs == 1)):
        raise ValueError("decisions must be 0 or 1")
    if np.all(outputs == 1):
        return -1
    if np.all(outputs == 0):
        return 1
    return 0
