import numpy as np
import pytest

from measure.spectrum import (
    FULL_SCALE, bin_power, harmonic_bin, harmonics_dbc, power_spectrum_dbfs, sfdr_db, sndr_db,
    tone_bin, tone_frequency,
)

LENGTH = 1 << 14
BIN = 1639                      # nearest odd bin to 1 MHz at 10 MS/s
BACKOFF = 10 ** (-0.5 / 20)


def tone(amplitude, bin_index=BIN, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(length) / length + phase)


# TONE BIN

def test_bin_near_one_megahertz():
    assert tone_bin(LENGTH, 1e6) == BIN
    assert tone_frequency(LENGTH, BIN) == pytest.approx(1000366.2109375, abs=1e-6)


@pytest.mark.parametrize("length, frequency, expected", [
    (4096, 3.3e6, 1351), (1024, 1e3, 1), (1024, 4.999e6, 511), (1 << 16, 1e6, 6553),
])
def test_bin_known_answers(length, frequency, expected):
    assert tone_bin(length, frequency) == expected


def test_bin_is_odd_and_nearest():
    for frequency in np.linspace(0.05e6, 4.9e6, 97):
        chosen = tone_bin(LENGTH, frequency)
        assert chosen % 2 == 1
        assert abs(tone_frequency(LENGTH, chosen) - frequency) <= 10e6 / LENGTH + 1e-6


@pytest.mark.parametrize("length, frequency", [
    (1000, 1e6), (8, 1e6), (LENGTH, 0.0), (LENGTH, -1e6), (LENGTH, 5e6), (LENGTH, float("nan")),
    (float(LENGTH), 1e6),
])
def test_bin_rejects(length, frequency):
    with pytest.raises(ValueError):
        tone_bin(length, frequency)


@pytest.mark.parametrize("bin_index", [1638, 0, -1, LENGTH // 2, LENGTH // 2 + 1, 1639.0, True])
def test_tone_frequency_rejects_bad_bin(bin_index):
    with pytest.raises(ValueError):
        tone_frequency(LENGTH, bin_index)


# POWER SPECTRUM

@pytest.mark.parametrize("level_db", [0.0, -0.5, -20.0])
def test_tone_level_in_dbfs(level_db):
    spectrum = power_spectrum_dbfs(tone(FULL_SCALE * 10 ** (level_db / 20)))
    assert spectrum.size == LENGTH // 2 + 1
    assert spectrum[BIN] == pytest.approx(level_db, abs=1e-9)
    assert np.max(np.delete(spectrum, BIN)) < -200


def test_bin_power_sums_to_mean_square():
    record = tone(3000.0) + 200.0 + np.random.default_rng(1).normal(0, 30, LENGTH)
    assert np.sum(bin_power(record)) == pytest.approx(np.mean(record ** 2), rel=1e-12)


def test_spectrum_rejects_bad_full_scale():
    with pytest.raises(ValueError):
        power_spectrum_dbfs(tone(1000.0), full_scale=0.0)


# SNDR

@pytest.mark.parametrize("amplitude, expected", [
    (FULL_SCALE * BACKOFF, 59.706), (FULL_SCALE * 0.1, 40.206),
])
def test_sndr_with_a_known_spur(amplitude, expected):
    record = tone(amplitude) + tone(8.0, bin_index=2001, phase=1.1)
    assert sndr_db(record, BIN) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("amplitude, expected", [
    (FULL_SCALE * BACKOFF, 62.717), (FULL_SCALE * 0.1, 43.218),
])
def test_sndr_with_known_white_noise(amplitude, expected):
    noise = np.random.default_rng(7).normal(0.0, 4.0, LENGTH)
    assert sndr_db(tone(amplitude) + noise, BIN) == pytest.approx(expected, abs=0.1)


def test_doubled_noise_power_costs_three_db():
    noise = np.random.default_rng(11).normal(0.0, 4.0, LENGTH)
    once = sndr_db(tone(FULL_SCALE * BACKOFF) + noise, BIN)
    twice = sndr_db(tone(FULL_SCALE * BACKOFF) + np.sqrt(2) * noise, BIN)
    assert once - twice == pytest.approx(3.0103, abs=0.01)


def test_ideal_twelve_bit_quantiser():
    # dout counts are quarter LSB12, so an ideal 12-bit output moves in steps of 4
    record = 4 * np.round(tone(FULL_SCALE * BACKOFF / 4))
    assert sndr_db(record, BIN) == pytest.approx(6.02 * 12 + 1.76 - 0.5, abs=0.3)


def test_dc_is_not_noise():
    record = tone(FULL_SCALE * BACKOFF) + tone(8.0, bin_index=2001)
    assert sndr_db(record + 500.0, BIN) == pytest.approx(sndr_db(record, BIN), abs=1e-9)


def test_integer_record():
    record = np.round(tone(FULL_SCALE * BACKOFF)).astype(np.int64)
    assert sndr_db(record, BIN) > 80


# SFDR AND HARMONICS

@pytest.mark.parametrize("first, second", [(-70.0, -80.0), (-80.0, -70.0)])
def test_sfdr_takes_the_largest_spur_wherever_it_is(first, second):
    amplitude = FULL_SCALE * BACKOFF
    record = (tone(amplitude) + tone(amplitude * 10 ** (first / 20), bin_index=101)
              + tone(amplitude * 10 ** (second / 20), bin_index=5001))
    assert sfdr_db(record, BIN) == pytest.approx(70.0, abs=1e-4)


def harmonic_record(hd2_dbc, hd3_dbc, bin_index=BIN, length=LENGTH, amplitude=FULL_SCALE * BACKOFF):
    phase = 2 * np.pi * bin_index * np.arange(length) / length + 0.3
    return amplitude * (np.sin(phase) + 10 ** (hd2_dbc / 20) * np.cos(2 * phase)
                        + 10 ** (hd3_dbc / 20) * np.sin(3 * phase))


@pytest.mark.parametrize("hd2, hd3", [(-60.0, -70.0), (-70.0, -60.0)])
def test_known_harmonics_do_not_swap(hd2, hd3):
    assert harmonics_dbc(harmonic_record(hd2, hd3), BIN) == pytest.approx((hd2, hd3), abs=1e-4)


def test_harmonics_fold_about_nyquist():
    length, bin_index = 8192, 3001
    assert harmonic_bin(length, bin_index, 2) == 2190
    assert harmonic_bin(length, bin_index, 3) == 811
    record = harmonic_record(-55.0, -65.0, bin_index, length)
    assert harmonics_dbc(record, bin_index) == pytest.approx((-55.0, -65.0), abs=1e-4)
    assert sfdr_db(record, bin_index) == pytest.approx(55.0, abs=1e-4)


def test_harmonics_scale_with_amplitude():
    small = harmonic_record(-60.0, -70.0, amplitude=FULL_SCALE * 0.1)
    assert harmonics_dbc(small, BIN) == pytest.approx((-60.0, -70.0), abs=1e-4)


# BAD RECORDS

@pytest.mark.parametrize("figure", [sndr_db, sfdr_db, harmonics_dbc])
@pytest.mark.parametrize("record, bin_index", [
    (tone(1000.0, length=1000), BIN),
    (tone(1000.0)[:LENGTH - 1], BIN),
    (np.vstack([tone(1000.0), tone(1000.0)]), BIN),
    (np.where(np.arange(LENGTH) == 5, np.nan, tone(1000.0)), BIN),
    (tone(1000.0), 1638),
    (tone(1000.0), 0),
    (tone(1000.0), LENGTH // 2),
    (tone(1000.0), LENGTH // 2 + 1),
    (tone(1000.0), 1641),
    (tone(1000.0) + tone(2000.0, bin_index=2001), BIN),
    (np.zeros(LENGTH), 1),
    ([], BIN),
])
def test_garbled_record_raises(figure, record, bin_index):
    with pytest.raises(ValueError):
        figure(record, bin_index)


def test_non_numeric_record_raises():
    with pytest.raises(ValueError):
        sndr_db(["a"] * LENGTH, BIN)
