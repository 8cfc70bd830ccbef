from pathlib import Path

import numpy as np


def _key(name):
    """Column key. ngspice keeps the case as typed, and i(vs) names the same column as vs#branch."""
    name = name.strip().lower()
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _number(text, path, line_number):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: '{text}' is not a number") from None


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, the scale included."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: wrdata file not found")
    if isinstance(names, str) or not names:
        raise ValueError(f"{path}: give a non-empty list of vector names")

    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # HEADER
    header = lines[0][1]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
    keys = [_key(name) for name in header]
    if len(set(keys)) != len(keys):
        raise ValueError(f"{path}: repeated column names {header} (set wr_singlescale before wrdata)")

    # TABLE
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append([_number(field, path, number) for field in fields])
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    table = np.array(rows)

    # REQUESTED COLUMNS
    columns = {header[0]: table[:, 0]}
    for name in names:
        if _key(name) not in keys:
            raise ValueError(f"{path}: no column '{name}' among {header}")
        columns[name] = table[:, keys.index(_key(name))]
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: column '{name}' holds NaN or infinity")
    return columns


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds NaN or infinity")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    return time


def sample_at(time, values, instants):
    """Linear interpolation of a waveform at the given instants."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if values.shape != time.shape:
        raise ValueError(f"{values.size} values against {time.size} time points")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform holds NaN or infinity")
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants are empty or not finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants {instants.min():g} to {instants.max():g} s lie outside "
                         f"the waveform's {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, values)
