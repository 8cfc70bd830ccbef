import numpy as np
import pytest

from model import calibration
from model.calibration import _correct, calibrate, correct, precompute
from model.dither import dither_bits
from model.formats import (DITHER_LSB, LSB12_V, MAGNITUDE_MAX, OUT_BITS, OUT_FRAC, RESIDUE_FRAC,
                           from_alpha, to_alpha)
from model.record import AMPLITUDE_V, SEED, START, TONE_HZ, record_stage
from model.stage import convert, ideal_parameters

OUT_MAX = (1 << (OUT_BITS - 1)) - 1
OUT_MIN = -(1 << (OUT_BITS - 1))
DITHER_Q = DITHER_LSB << RESIDUE_FRAC


@pytest.fixture
def interpreted(monkeypatch):
    """Run the cycle loop in the interpreter, because compiling it takes about 10 s."""
    monkeypatch.setattr(calibration, "_run", calibration._run.py_func)


def codes_of(rows):
    return np.array(rows, dtype=np.int64)


def tone_codes(count, params):
    time = np.arange(count) / 10e6
    vin = AMPLITUDE_V * np.sin(2 * np.pi * TONE_HZ * time)
    dith = dither_bits(count)
    codes, _ = convert(vin, dith, params, seed=SEED)
    return codes, dith


def same_bank(first, second):
    return (np.array_equal(first.weights, second.weights) and np.array_equal(first.lut2, second.lut2)
            and np.array_equal(first.lut3, second.lut3))


# PRECOMPUTE AND SWAP

def test_first_swap_is_the_precomputed_bank(interpreted):
    codes, dith = tone_codes(96, record_stage())
    start = to_alpha(START)
    run = calibrate(codes, dith, start, snapshot_every=16, trace=True)

    # the shadow bank is swapped in at sample 17 and used from sample 18
    assert not run.ready[:18].any() and run.ready[18:].all()
    # snapshots are taken after every 16 samples
    assert not run.banks[0].weights.any()
    assert same_bank(run.banks[1], precompute(start, 0, 0))
    assert list(run.used[1]) == [start, 0, 0]
    assert list(run.coefficients[17]) == [0, 0, 0]
    assert list(run.coefficients[18]) == [start, 0, 0]


def test_second_swap_is_the_precomputed_bank_of_the_average(interpreted):
    codes, dith = tone_codes(128, record_stage())
    run = calibrate(codes, dith, to_alpha(START), snapshot_every=16)

    # the first window's average is loaded at sample 64 and swapped in at 81
    average = run.used[5]
    assert average[0] != to_alpha(START)
    assert same_bank(run.banks[5], precompute(*(int(value) for value in average)))
    assert not same_bank(run.banks[4], run.banks[5])


def test_precompute_known_entries():
    bank = precompute(to_alpha(1.0), to_alpha(1 / 64), to_alpha(1 / 64))

    # alpha1 (k - 7.5) in Q.13, y^2/512 and y^3/512^2 at the bin centres in Q.6
    assert bank.weights[0] == -7.5 * 2 ** 13 and bank.weights[15] == 7.5 * 2 ** 13
    assert bank.lut2[0] == 2 and bank.lut2[7] == 2 * 225
    assert bank.lut3[0] == 0 and bank.lut3[15] == 31 ** 3 // 64


# LUT INDEX

def test_lut_index_saturates_at_511():
    # the record's stage, at the top of the gain spread with 30 mV trips, from the 4/3.5 start
    codes, dith = tone_codes(4096, record_stage())
    start = to_alpha(START)
    linear = precompute(start, 0, 0)
    bank = precompute(start, to_alpha(0.02), to_alpha(0.02))

    over = 0
    wrapped_differs = 0
    for row, bit in zip(codes, dith):
        _, plain = _correct(*row, bit, linear.weights, linear.lut2, linear.lut3)
        _, full = _correct(*row, bit, bank.weights, bank.lut2, bank.lut3)
        value = plain - (DITHER_Q if bit else -DITHER_Q)
        raw = abs(value) >> RESIDUE_FRAC
        sign = -1 if value < 0 else 1
        index = min(raw, MAGNITUDE_MAX)
        assert full - plain == bank.lut2[index >> 6] + sign * bank.lut3[index >> 5]
        if raw > MAGNITUDE_MAX:
            over += 1
            wrap = raw & MAGNITUDE_MAX
            wrapped_differs += (full - plain
                                != bank.lut2[wrap >> 6] + sign * bank.lut3[wrap >> 5])
    assert over > 0
    assert wrapped_differs == over


# OUTPUT WORD

def test_ideal_stage_rebuilds_the_input_with_either_dither():
    vin = np.linspace(-0.595, 0.595, 2001)
    bank = precompute(to_alpha(1.0), 0, 0)
    rebuilt = []
    for bit in (0, 1):
        dith = np.full(vin.size, bit)
        codes, _ = convert(vin, dith, ideal_parameters(gain=4.0))
        rebuilt.append(correct(codes, dith, bank) / 2 ** OUT_FRAC)
        assert np.max(np.abs(rebuilt[-1] - vin / LSB12_V)) <= 1.0
    assert np.max(np.abs(rebuilt[0] - rebuilt[1])) <= 1.0


@pytest.mark.parametrize("row, bit, word", [
    ((4, 4, 4, 4, 8), 1, 1618),            # 256 + 84.5 + 64 LSB12
    ((4, 4, 4, 4, 8), 0, 1106),            # 256 + 84.5 - 64 LSB12
    ((3, 3, 3, 3, 7), 0, -1618),           # floor of -1617.875
    ((3, 3, 3, 3, 7), 1, -1106),
])
def test_output_word_known_answer(row, bit, word):
    bank = precompute(to_alpha(1.0), 0, 0)
    assert correct(codes_of([row]), np.array([bit]), bank)[0] == word


@pytest.mark.parametrize("row, bit, word", [
    ((7, 7, 7, 7, 15), 1, OUT_MAX),        # 2570 LSB12 would wrap to -6103
    ((0, 0, 0, 0, 0), 0, OUT_MIN),
])
def test_output_word_saturates(row, bit, word):
    bank = precompute(to_alpha(1.2), 0, 0)
    assert correct(codes_of([row]), np.array([bit]), bank)[0] == word


def test_coefficient_word_range():
    assert from_alpha(to_alpha(START)) == pytest.approx(START, abs=2 ** -32)
    with pytest.raises(ValueError):
        to_alpha(4.0)
