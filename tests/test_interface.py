import numpy as np
import pytest

from measure.reference import cycle_charges, largest
from measure.settling import relative_errors, settled_from

PERIOD = 100e-9


def pulse_train(amplitude, cycles=6):
    """A source delivering `amplitude` amps for 10 ns from 50 ns of every cycle (ngspice sign: negative)."""
    corners = []
    for k in range(cycles):
        start = k * PERIOD
        corners += [(start, 0.0), (start + 50e-9, 0.0), (start + 50.1e-9, -amplitude),
                    (start + 60e-9, -amplitude), (start + 60.1e-9, 0.0)]
    corners.append((cycles * PERIOD, 0.0))
    corners = np.array(corners)
    extra = np.random.default_rng(5).uniform(0, cycles * PERIOD, 2000)
    time = np.unique(np.concatenate([corners[:, 0], extra]))
    return time, np.interp(time, corners[:, 0], corners[:, 1])


# SETTLING

def test_settled_from_known_answer():
    values = np.array([1.3, 0.8, 1.05, 1.02, 0.99, 1.0])
    assert settled_from(values, 1.0, 0.06) == 2
    assert settled_from(values, 1.0, 0.015) == 4
    assert settled_from(values, 1.0, 0.5) == 0


def test_settled_from_sign_and_last_value():
    assert settled_from([-0.5, -0.9, -1.0], -1.0, 0.2) == 1
    assert settled_from([1.0, 1.0, 1.4], 1.0, 0.1) is None


def test_relative_errors_sign():
    errors = relative_errors([1.0026, 1.0014, 1.0], 1.0)
    assert errors == pytest.approx([0.0026, 0.0014, 0.0])
    assert relative_errors([-1.0026], -1.0)[0] == pytest.approx(0.0026)


@pytest.mark.parametrize("values, target, tolerance", [
    ([], 1.0, 0.1), ([1.0, np.nan], 1.0, 0.1), ([1.0], 1.0, 0.0), ([[1.0]], 1.0, 0.1)])
def test_settled_from_refuses_garbled_input(values, target, tolerance):
    with pytest.raises(ValueError):
        settled_from(values, target, tolerance)


def test_relative_errors_refuses_zero_target():
    with pytest.raises(ValueError):
        relative_errors([1.0], 0.0)


# REFERENCE CHARGE

def test_cycle_charges_known_answer():
    time, current = pulse_train(2e-3)
    charges = cycle_charges(time, current, PERIOD, 1, 4)
    # 2 mA for 9.9 ns of flat top plus two 0.1 ns edges at half height
    assert charges == pytest.approx(np.full(4, 2e-3 * 10e-9), rel=1e-9)


def test_cycle_charges_sign_follows_delivery():
    time, current = pulse_train(1e-3)
    assert cycle_charges(time, -current, PERIOD, 0, 2) == pytest.approx([-1e-11, -1e-11], rel=1e-9)


def test_cycle_charges_refuses_window_outside_data():
    time, current = pulse_train(1e-3, cycles=3)
    with pytest.raises(ValueError):
        cycle_charges(time, current, PERIOD, 2, 2)
    with pytest.raises(ValueError):
        cycle_charges(time, current, PERIOD, 0, 0)


def test_largest_picks_magnitude_in_both_orders():
    time = np.linspace(0, 1e-6, 11)
    values = np.zeros(11)
    values[3], values[7] = -0.4, 0.3
    assert largest(time, values, 0, 1e-6) == pytest.approx(-0.4)
    assert largest(time, -values, 0, 1e-6) == pytest.approx(0.4)
    values[3], values[7] = 0.3, -0.4
    assert largest(time, values, 0, 1e-6) == pytest.approx(-0.4)
    assert largest(time, values, 0, 0.5e-6) == pytest.approx(0.3)


def test_largest_refuses_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        largest(time, np.zeros(10), 0, 1e-6)
    with pytest.raises(ValueError):
        largest(time, np.full(11, np.nan), 0, 1e-6)
    with pytest.raises(ValueError):
        largest(time, np.zeros(11), 0.5e-6, 2e-6)
