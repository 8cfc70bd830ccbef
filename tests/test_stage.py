import numpy as np
import pytest

from measure.lfsr import dither_bits
from measure.stage import (
    COMPARATOR_VECTORS, PERIOD_S, STAGE_VECTORS, WARMUP_CYCLES, bad_sample_reasons, bad_samples,
    check_dither, code_from_bits, conversions, cycle_samples, dac_level, dither_level, fit_gain,
    ideal_code, rebuilt_input, residue_peak, stage_figures,
)

VDD = 1.8


def ideal_stage(gain=4.0, offset=0.0, count=128):
    vin = np.linspace(-0.6, 0.6, count)
    bits = np.array(dither_bits(count))
    n = ideal_code(vin)
    residue = gain * (vin - dac_level(n) - dither_level(bits)) + offset
    return vin, n, bits, residue


# LEVELS

def test_dac_levels():
    assert np.allclose(dac_level([0, 3, 4, 7]), [-0.525, -0.075, 0.075, 0.525])


def test_dither_sign():
    assert np.allclose(dither_level([1, 0]), [0.01875, -0.01875])


def test_ideal_code():
    vin = [-0.7, -0.6, -0.3001, -0.01, 0.0, 0.149, 0.15, 0.45, 0.6, 0.7]
    assert list(ideal_code(vin)) == [0, 0, 1, 3, 4, 4, 5, 7, 7, 7]


@pytest.mark.parametrize("call", [
    lambda: dac_level([8]), lambda: dac_level([-1]), lambda: dac_level([2.5]), lambda: dac_level([]),
    lambda: dither_level([2]), lambda: dither_level([0.5]), lambda: ideal_code([np.nan]),
])
def test_levels_reject(call):
    with pytest.raises(ValueError):
        call()


# GAIN FIT

def test_fit_ideal_stage():
    gain, offset = fit_gain(*ideal_stage(4.0, 0.003))
    assert gain == pytest.approx(4.0, abs=1e-12)
    assert offset == pytest.approx(0.003, abs=1e-12)


def test_fit_keeps_sign():
    gain, offset = fit_gain(*ideal_stage(-4.0, -0.002))
    assert gain == pytest.approx(-4.0, abs=1e-12)
    assert offset == pytest.approx(-0.002, abs=1e-12)


def test_fit_catches_factor_of_two():
    gain, _ = fit_gain(*ideal_stage(8.0))
    assert gain == pytest.approx(8.0, abs=1e-12)


def test_swapped_dither_halves_gain():
    # Four samples at n = 4 with amplifier inputs of -37.5, -37.5, +37.5, +37.5 mV. Reading the
    # dither with the wrong sign moves each input by twice the dither, which halves the slope here.
    vin = np.array([0.05625, 0.01875, 0.13125, 0.09375])
    n = np.full(4, 4)
    bits = np.array([1, 0, 1, 0])
    residue = np.array([-0.148, -0.148, 0.152, 0.152])
    assert fit_gain(vin, n, bits, residue) == pytest.approx((4.0, 0.002), abs=1e-12)
    assert fit_gain(vin, n, 1 - bits, residue) == pytest.approx((2.0, 0.002), abs=1e-12)


# PEAK AND REBUILD

def test_residue_peak_picks_largest_magnitude_in_any_order():
    assert residue_peak([0.1, -0.5, 0.3]) == 0.5
    assert residue_peak([0.3, -0.5, 0.1]) == 0.5
    assert residue_peak([0.5, -0.2]) == 0.5
    assert residue_peak([-0.2, 0.5]) == 0.5


def test_rebuilt_input():
    assert rebuilt_input([4], [1], [0.2], 4.0) == pytest.approx([0.14375])
    assert rebuilt_input([4], [0], [0.2], 4.0) == pytest.approx([0.10625])


# BAD SAMPLES

def single(n, bit, residue, gain, error=0.0):
    """One sample whose input is rebuilt exactly, plus a chosen error."""
    vin = dac_level([n]) + dither_level([bit]) + residue / gain - error
    return vin, [n], [bit], [residue], gain


def test_ideal_stage_has_no_bad_samples():
    vin, n, bits, residue = ideal_stage(4.0)
    assert bad_samples(vin, n, bits, residue, 4.0) == 0


@pytest.mark.parametrize("residue, n, bit, count", [
    (0.61, 4, 1, 1), (-0.61, 3, 0, 1), (0.59, 4, 1, 0), (-0.59, 3, 0, 0),
])
def test_residue_limit(residue, n, bit, count):
    sample = single(n, bit, residue, 6.5)
    assert bad_samples(*sample) == count
    if count:
        assert "residue" in bad_sample_reasons(*sample)[0][0]


@pytest.mark.parametrize("shift, count", [(2, 1), (-2, 1), (1, 0), (-1, 0)])
def test_code_off_by_two_counts(shift, count):
    n = 4 + shift
    vin = np.array([0.07])
    residue = 1.0 * (vin - dac_level([n]) - dither_level([1]))
    assert bad_samples(vin, [n], [1], residue, 1.0) == count
    if count:
        assert bad_sample_reasons(vin, [n], [1], residue, 1.0)[0] == [f"code {n} against ideal 4"]


@pytest.mark.parametrize("error, count", [(0.011, 1), (-0.011, 1), (0.009, 0), (-0.009, 0)])
def test_rebuild_tolerance(error, count):
    sample = single(4, 0, 0.1, 4.0, error)
    assert bad_samples(*sample) == count


def test_reasons_point_at_the_right_sample():
    vin, n, bits, residue = ideal_stage(4.0)
    residue = residue.copy()
    residue[17] += 0.1
    residue[90] += 0.2
    reasons = bad_sample_reasons(vin, n, bits, residue, 4.0)
    assert list(reasons) == [17, 90]
    assert "+25.00 mV" in reasons[17][0] and "+50.00 mV" in reasons[90][0]


# FIGURES

def test_stage_figures_known_answer():
    vin, n, bits, residue = ideal_stage(4.0, 0.004)
    figures = stage_figures(vin, n, bits, residue)
    assert figures["gain"] == pytest.approx(4.0, abs=1e-12)
    assert figures["offset_v"] == pytest.approx(0.004, abs=1e-12)
    assert figures["bad_samples"] == 0
    assert figures["rebuild_rms_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["rebuild_max_mv"] == pytest.approx(1.0, abs=1e-9)
    assert 0.3 < figures["residue_peak_v"] <= 4.0 * 0.09375 + 0.004 + 1e-12


def test_stage_figures_with_swapped_dither_fail():
    vin, n, bits, residue = ideal_stage(4.0)
    figures = stage_figures(vin, n, 1 - bits, residue)
    assert figures["bad_samples"] > 64
    assert figures["rebuild_max_mv"] > 30


@pytest.mark.parametrize("change", ["nan", "short", "empty", "gain"])
def test_figures_reject(change):
    vin, n, bits, residue = ideal_stage(4.0)
    if change == "nan":
        residue[5] = np.nan
    elif change == "short":
        residue = residue[:-1]
    elif change == "empty":
        vin, n, bits, residue = [], [], [], []
    with pytest.raises(ValueError):
        if change == "gain":
            bad_samples(vin, n, bits, residue, 0.0)
        else:
            stage_figures(vin, n, bits, residue)


def test_length_mismatch_rejected_everywhere():
    vin, n, bits, residue = ideal_stage(4.0)
    with pytest.raises(ValueError):
        fit_gain(vin, n, bits[:-1], residue)
    with pytest.raises(ValueError):
        rebuilt_input(n[:-1], bits, residue, 4.0)
    with pytest.raises(ValueError):
        bad_samples(vin[:1], n, bits, residue, 4.0)


# SAMPLING

def test_cycle_samples_known_answer():
    time = np.concatenate([[0.0], np.sort(np.random.default_rng(7).uniform(0, 1e-6, 300)), [1e-6]])
    waveform = 2e6 * time
    values = cycle_samples(time, waveform, 100e-9, 44e-9, 1, 3)
    assert np.allclose(values, [0.288, 0.488, 0.688], atol=1e-12)


def test_cycle_samples_past_the_end():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        cycle_samples(time, time, 100e-9, 44e-9, 3, 10)
    with pytest.raises(ValueError):
        cycle_samples(time, time, 100e-9, 44e-9, 0, 0)


def test_code_from_bits():
    high, low = 0.98 * VDD, 0.02 * VDD
    levels = np.array([
        [high, low, high],
        [high, low, high],
        [low, low, high],
        [low, low, 0.5],
    ])
    assert list(code_from_bits(levels, VDD)) == [2, 0, 3]


@pytest.mark.parametrize("level", [0.55, 0.9, 1.25])
def test_code_from_bits_undecided(level):
    levels = np.full((7, 4), 1.78)
    levels[3, 2] = level
    with pytest.raises(ValueError, match="undecided"):
        code_from_bits(levels, VDD)


@pytest.mark.parametrize("levels, vdd", [
    (np.full(7, 1.8), VDD), (np.full((7, 3), np.nan), VDD), (np.zeros((0, 3)), VDD), (np.zeros((7, 3)), 0.0),
])
def test_code_from_bits_rejects(levels, vdd):
    with pytest.raises(ValueError):
        code_from_bits(levels, vdd)


# CONVERSIONS OF A STAGE TRANSIENT

def transient(count, vdd=1.8, drop=None):
    """Two time points a conversion, at 44 ns and 94 ns, with known levels."""
    times, columns = [], {name: [] for name in STAGE_VECTORS}
    for cycle in range(WARMUP_CYCLES + count):
        index = cycle - WARMUP_CYCLES
        for offset in (44e-9, 94e-9):
            times.append(cycle * PERIOD_S + offset)
            columns["vin"].append(0.01 * index if offset < 50e-9 else -1.0)
            columns["residue"].append(-0.02 * index if offset > 50e-9 else 1.0)
            columns["v(dith)"].append(vdd if index % 2 else 0.0)
            for k, name in enumerate(COMPARATOR_VECTORS, 1):
                columns[name].append(vdd if k <= index % 8 else 0.0)
    data = {"time": np.array(times), **{name: np.array(values) for name, values in columns.items()}}
    if drop:
        del data[drop]
    return data


def test_conversions_known_answer():
    vin, residue, code, bits = conversions(transient(6), 1.8, 6)
    assert np.allclose(vin, [0.0, 0.01, 0.02, 0.03, 0.04, 0.05])
    assert np.allclose(residue, [0.0, -0.02, -0.04, -0.06, -0.08, -0.10])
    assert list(code) == [0, 1, 2, 3, 4, 5]
    assert list(bits) == [0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("drop", ["time", "residue", "v(q4)", "v(dith)"])
def test_conversions_missing_vector(drop):
    with pytest.raises(ValueError):
        conversions(transient(6, drop=drop), 1.8, 6)


def test_conversions_past_the_end():
    with pytest.raises(ValueError):
        conversions(transient(6), 1.8, 7)


def test_check_dither():
    drawn = [1, 1, 0, 0, 1, 1, 0]
    check_dither([0, 1, 1, 0], drawn)
    with pytest.raises(ValueError):
        check_dither([1, 0, 1, 0], drawn)
    with pytest.raises(ValueError):
        check_dither([0, 1, 1, 0, 1], drawn)
