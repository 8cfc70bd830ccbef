import numpy as np
import pytest

from measure import noise

BOLTZMANN = 1.380649e-23


def test_white_density_known_rms():
    freq = np.linspace(1.0, 1e6 + 1.0, 1001)
    assert noise.integrated_rms(freq, np.full_like(freq, 2e-8)) == pytest.approx(2e-5, rel=1e-9)


def test_resistor_into_capacitor_gives_kt_over_c():
    resistance, capacitance, temperature = 1e3, 1e-12, 300.0
    corner = 1 / (2 * np.pi * resistance * capacitance)
    freq = np.logspace(0, 14, 20001)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (freq / corner) ** 2))
    expected = np.sqrt(BOLTZMANN * temperature / capacitance)
    assert noise.integrated_rms(freq, density) == pytest.approx(expected, rel=2e-3)


def test_input_referred_parts():
    weight = noise.CODE_SEVEN_WEIGHT
    figures = noise.input_referred(1e-4, 4e-4, 0.9 * weight, 4.0 * weight)
    assert figures["beta"] == pytest.approx(0.9)
    assert figures["amp_gain"] == pytest.approx(4.0 / 0.9)
    assert figures["gain"] == pytest.approx(4.0)
    assert figures["ktc_uv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["amp_uv"] == pytest.approx(100.0, rel=1e-9)
    assert figures["input_uv"] == pytest.approx(141.421, rel=1e-5)


def test_input_referred_order_matters():
    weight = noise.CODE_SEVEN_WEIGHT
    swapped = noise.input_referred(4e-4, 1e-4, 0.9 * weight, 4.0 * weight)
    assert swapped["ktc_uv"] == pytest.approx(400.0, rel=1e-9)
    assert swapped["amp_uv"] == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("args", [
    (float("nan"), 1e-4, 0.9, 3.6),
    (1e-4, 1e-4, 0.0, 3.6),
    (1e-4, 1e-4, 0.9, -3.6),
    (-1e-4, 1e-4, 0.9, 3.6),
])
def test_input_referred_rejects_bad_values(args):
    with pytest.raises(ValueError):
        noise.input_referred(*args)


@pytest.mark.parametrize("freq, density", [
    ([1.0], [1e-9]),
    ([1.0, 2.0], [1e-9]),
    ([2.0, 1.0], [1e-9, 1e-9]),
    ([0.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 2.0], [1e-9, float("nan")]),
    ([1.0, 2.0], [1e-9, -1e-9]),
])
def test_integrated_rms_rejects_garbled_input(freq, density):
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, density)


def test_top_common_mode_between_time_points():
    time = np.array([0.0, 290e-9, 300e-9])
    top_p = np.array([1.1, 1.1, 1.3])
    top_n = np.array([1.1, 0.9, 0.9])
    # at 294 ns: p = 1.18, n = 0.9
    assert noise.top_common_mode(time, top_p, top_n) == pytest.approx(1.04, abs=1e-12)
    assert noise.top_common_mode(time, top_n, top_p) == pytest.approx(1.04, abs=1e-12)
    assert noise.top_common_mode(time, top_p, top_n, 290e-9) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("time, top_p, top_n", [
    ([0.0, 200e-9], [1.0, 1.0], [1.0, 1.0]),
    ([0.0, 300e-9], [1.0, float("nan")], [1.0, 1.0]),
    ([0.0, 300e-9], [1.0, 1.0], [1.0]),
    ([300e-9, 0.0], [1.0, 1.0], [1.0, 1.0]),
])
def test_top_common_mode_rejects_bad_waveforms(time, top_p, top_n):
    with pytest.raises(ValueError):
        noise.top_common_mode(time, top_p, top_n)


def test_check_hold_passes_within_tolerance():
    assert noise.check_hold(1.0405, 1.0398, 1.0400) == pytest.approx(0.5e-3, abs=1e-9)


@pytest.mark.parametrize("held_p, held_n", [(1.0420, 1.0400), (1.0400, 1.0420), (0.9070, 0.9070)])
def test_check_hold_rejects_either_plate_off(held_p, held_n):
    with pytest.raises(ValueError):
        noise.check_hold(held_p, held_n, 1.0400)


def test_check_hold_rejects_nan():
    with pytest.raises(ValueError):
        noise.check_hold(float("nan"), 1.04, 1.04)
