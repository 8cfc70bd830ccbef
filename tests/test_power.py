import numpy as np
import pytest

from measure.power import mean_power, power_figures
from measure.spicedata import read_wrdata

GRID = np.array([0.0, 1e-9, 5e-9, 2e-8, 3.3e-8, 1e-7])


def square_current(amplitude, periods=20):
    """-amplitude for 30 ns of every 100 ns with 0.1 ns edges, on an uneven grid."""
    corners = []
    for k in range(periods):
        start = k * 100e-9
        corners += [(start, 0.0), (start + 0.1e-9, -amplitude), (start + 30.0e-9, -amplitude), (start + 30.1e-9, 0.0)]
    corners.append((periods * 100e-9, 0.0))
    corners = np.array(corners)
    extra = np.random.default_rng(3).uniform(0, periods * 100e-9, 3000)
    time = np.unique(np.concatenate([corners[:, 0], extra]))
    return time, np.interp(time, corners[:, 0], corners[:, 1])


# KNOWN ANSWERS

def test_constant_supply():
    voltage = np.full(GRID.size, 1.8)
    current = np.full(GRID.size, -100e-6)
    assert mean_power(GRID, voltage, current, 0.0, 1e-7) == pytest.approx(180e-6, rel=1e-12)
    assert mean_power(GRID, voltage, current, 3e-9, 7e-8) == pytest.approx(180e-6, rel=1e-12)


def test_square_current_mean():
    time, current = square_current(200e-6)
    voltage = np.full(time.size, 1.8)
    assert mean_power(time, voltage, current, 300e-9, 1900e-9) == pytest.approx(1.8 * 200e-6 * 0.3, rel=1e-9)
    assert mean_power(time, voltage, current, 310e-9, 360e-9) == pytest.approx(1.8 * 200e-6 * 20.05 / 50, rel=1e-9)


def test_absorbing_source_is_negative():
    voltage = np.full(GRID.size, 1.8)
    current = np.full(GRID.size, 100e-6)
    assert mean_power(GRID, voltage, current, 0.0, 1e-7) == pytest.approx(-180e-6, rel=1e-12)


def test_real_source_charging_a_capacitor(cases):
    # After the 0.1 ns edge the 1 V source delivers 1 V x C x (rise of v(b)), with C = 1 pF.
    data = read_wrdata(cases / "wrdata_sample.txt", ["v(a)", "v(b)", "i(vs)"])
    start, stop = 1.2e-9, 5e-9
    rise = np.interp(stop, data["time"], data["v(b)"]) - np.interp(start, data["time"], data["v(b)"])
    power = mean_power(data["time"], data["v(a)"], data["i(vs)"], start, stop)
    assert power == pytest.approx(1.0 * 1e-12 * rise / (stop - start), rel=0.01)


def test_power_figures_groups():
    ones = np.ones(GRID.size)
    sources = {
        "vdda": (1.8 * ones, -100e-6 * ones),
        "vrefp": (1.2 * ones, -10e-6 * ones),
        "vrefn": (0.6 * ones, 5e-6 * ones),
        "vddd": (1.8 * ones, -50e-6 * ones),
    }
    groups = {"vdda": "analog", "vrefp": "analog", "vrefn": "analog", "vddd": "digital"}
    figures = power_figures(GRID, sources, groups, 0.0, 1e-7)
    assert figures == pytest.approx({"analog_uw": 180 + 12 - 3, "digital_uw": 90}, rel=1e-12)


# BAD INPUT

@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-8), (0.0, 2e-7), (5e-8, 5e-8), (6e-8, 5e-8), (np.nan, 5e-8)])
def test_window_outside(start, stop):
    ones = np.ones(GRID.size)
    with pytest.raises(ValueError):
        mean_power(GRID, 1.8 * ones, -1e-4 * ones, start, stop)


@pytest.mark.parametrize("change", ["nan", "short", "time"])
def test_garbled_waveforms(change):
    time, voltage, current = GRID.copy(), np.full(GRID.size, 1.8), np.full(GRID.size, -1e-4)
    if change == "nan":
        current[2] = np.nan
    elif change == "short":
        voltage = voltage[:-1]
    else:
        time[3] = time[2]
    with pytest.raises(ValueError):
        mean_power(time, voltage, current, 0.0, 1e-7)


def test_missing_source():
    ones = np.ones(GRID.size)
    sources = {"vdda": (1.8 * ones, -1e-4 * ones), "vddd": (1.8 * ones, -1e-5 * ones)}
    with pytest.raises(ValueError, match="vrefp"):
        power_figures(GRID, sources, {"vdda": "analog", "vrefp": "analog", "vddd": "digital"}, 0.0, 1e-7)


@pytest.mark.parametrize("groups", [
    {"vdda": "analog"},
    {"vdda": "analog", "vddd": "logic"},
    {"vdda": "analog", "vddd": "analog"},
])
def test_bad_groups(groups):
    ones = np.ones(GRID.size)
    sources = {"vdda": (1.8 * ones, -1e-4 * ones), "vddd": (1.8 * ones, -1e-5 * ones)}
    with pytest.raises(ValueError):
        power_figures(GRID, sources, groups, 0.0, 1e-7)
