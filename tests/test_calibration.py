import numpy as np
import pytest

from model import calibration
from model.calibration import (ALPHA3_GATE_Q, GATE_Q, IDLE, _correct, _update, calibrate, correct,
                               precompute)
from model.dither import dither_bits
from model.formats import (DITHER_LSB, LSB12_V, MAGNITUDE_MAX, OUT_BITS, OUT_FRAC, PRECOMPUTE_STEPS,
                           RESIDUE_FRAC, from_alpha, gear_shifts, last_gear_start, to_alpha)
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


# PRECOMPUTE IN PLACE

def test_first_bank_is_the_precomputed_bank(interpreted):
    codes, dith = tone_codes(96, record_stage())
    start = to_alpha(START)
    run = calibrate(codes, dith, start, snapshot_every=4, trace=True)
    first = precompute(start, 0, 0)

    # weights loaded at sample 0 and written at 1 to 8, LUT2 at 10 to 17, LUT3 at 19 to 34
    assert not run.ready[:35].any() and run.ready[35:].all()
    assert not run.out[:35].any() and run.out[35:].all()
    # after 4 samples weights 0 to 2 are in place and the rest are not
    assert np.array_equal(run.banks[0].weights[:3], first.weights[:3])
    assert not run.banks[0].weights[3:].any()
    assert same_bank(run.banks[8], first)
    # the coefficient outputs show the averages the bank is built from, here the start cut to 2^-16
    assert list(run.coefficients[0]) == [start >> 16 << 16, 0, 0]


def test_second_bank_is_written_in_place_over_the_first(interpreted):
    codes, dith = tone_codes(128, record_stage())
    run = calibrate(codes, dith, to_alpha(START), snapshot_every=4)
    first = run.banks[15]

    # the first window's average is loaded at sample 64 and written over 65 to 98
    average = run.used[24]
    assert average[0] != to_alpha(START) >> 16 << 16
    second = precompute(*(int(value) for value in average))
    assert same_bank(run.banks[24], second)
    assert not np.array_equal(first.weights[3:], second.weights[3:])
    # after 68 samples the new weights 0 to 2 sit beside the old 3 to 7
    assert np.array_equal(run.banks[16].weights[:3], second.weights[:3])
    assert np.array_equal(run.banks[16].weights[3:], first.weights[3:])


def test_precompute_known_entries():
    bank = precompute(to_alpha(1.0), to_alpha(1 / 64), to_alpha(1 / 64))

    # alpha1 (k - 7.5) in Q.13, y^2/512 and y^3/512^2 at the bin centres in Q.6
    assert bank.weight(8) == 0.5 * 2 ** 13 and bank.weight(15) == 7.5 * 2 ** 13
    assert bank.weight(7) == -0.5 * 2 ** 13 - 1 and bank.weight(0) == -7.5 * 2 ** 13 - 1
    assert bank.lut2[0] == 2 and bank.lut2[7] == 2 * 225
    assert bank.lut3[0] == 0 and bank.lut3[15] == 31 ** 3 // 64


def test_weights_are_one_complement_antisymmetric():
    alpha1 = to_alpha(4 / 3.7)
    bank = precompute(alpha1, 0, 0)
    for k in range(16):
        assert bank.weight(k) == -bank.weight(15 - k) - 1
        # the cut to 2^-16 and the floor each move an entry by less than one LSB
        assert abs(bank.weight(k) - from_alpha(alpha1) * (k - 7.5) * 2 ** 13) < 2.0


def test_precompute_rejects_coefficients_out_of_range():
    with pytest.raises(ValueError):
        precompute(to_alpha(2.0), 0, 0)
    with pytest.raises(ValueError):
        precompute(to_alpha(1.0), to_alpha(0.25), 0)
    with pytest.raises(ValueError):
        precompute(to_alpha(1.0), 0, to_alpha(-0.25) - 1)


# ESTIMATOR LIMITS AND GEARS

def test_estimators_saturate_at_their_limits(interpreted, monkeypatch):
    # a large step from the first update drives every estimate into its limit
    monkeypatch.setattr(calibration, "GEARS", np.full((3, 17), 14, dtype=np.int64))
    count = 256
    codes = codes_of([(7, 7, 7, 7, 15)] * count)
    run = calibrate(codes, np.ones(count, dtype=np.int64), to_alpha(1.0), snapshot_every=count)
    assert list(run.estimates[-1]) == [2 ** 33 - 1, 2 ** 30 - 1, 2 ** 30 - 1]
    run = calibrate(codes, np.zeros(count, dtype=np.int64), to_alpha(1.0), snapshot_every=count)
    assert list(run.estimates[-1]) == [-2 ** 33, -2 ** 30, -2 ** 30]


def updated(error, dith, shifts, start=(0, 0, 0)):
    estimate = np.array(start, dtype=np.int64)
    gears = np.array([[IDLE if shift is None else shift] for shift in shifts], dtype=np.int64)
    _update.py_func(estimate, error, dith, gears, 0)
    return list(estimate)


@pytest.mark.parametrize("error, dith, shifts, moved", [
    # alpha1 alone below the alpha2 gate, up for dith = 1, shifted up or down
    (100, 1, (5, 4, 5), [3200, 0, 0]),
    (100, 0, (5, 4, 5), [-3200, 0, 0]),
    (-101, 1, (-2, 4, 5), [-26, 0, 0]),          # floor of -101 / 4
    (-101, 0, (-2, 4, 5), [26, 0, 0]),
    # alpha2 above its gate by the magnitude, alpha3 not yet
    (5000, 1, (0, 2, 5), [5000, 20000, 0]),
    (-5000, 1, (0, 2, 5), [-5000, 20000, 0]),
    (-5000, 0, (0, 2, 5), [5000, -20000, 0]),
    (GATE_Q, 1, (0, 2, 5), [GATE_Q, 0, 0]),     # the gate is strict
    # alpha3 above its own gate, and a quarter of its step taken off alpha1
    (20000, 1, (1, 0, 3), [40000 - 40000, 20000, 160000]),
    (20000, 0, (1, 0, 3), [-40000 + 40000, -20000, -160000]),
    (-20000, 1, (2, 0, 1), [-80000 + 10000, 20000, -40000]),
    (ALPHA3_GATE_Q, 1, (0, 0, 3), [ALPHA3_GATE_Q, ALPHA3_GATE_Q, 0]),
    # a coefficient that waits does not move, and feeds nothing to alpha1
    (20000, 1, (1, None, None), [40000, 0, 0]),
])
def test_update_known_answers(error, dith, shifts, moved):
    assert updated(error, dith, shifts) == moved


def test_update_feeds_the_floor_of_a_negative_step():
    # -14339 / 2 floors to -7170 and -7170 / 4 to -1793, so alpha1 moves by -14339 + 1793
    error = -(ALPHA3_GATE_Q + 3)
    assert error == -14339
    assert updated(error, 1, (0, None, -1)) == [-12546, 0, -7170]


def test_gear_tables():
    block = 1 << 17
    assert gear_shifts(0) == (5, 4, None)
    assert gear_shifts(block - 1) == (5, 4, None)
    assert gear_shifts(block) == (3, 4, None)
    assert gear_shifts(2 * block) == (3, 2, 5)
    assert gear_shifts(12 * block) == (0, 0, 0)
    assert gear_shifts(16 * block - 1) == (-1, 0, 0)
    assert gear_shifts(16 * block) == (-2, 0, 0)
    assert gear_shifts(1 << 40) == (-2, 0, 0)
    with pytest.raises(ValueError):
        gear_shifts(-1)
    assert last_gear_start() == PRECOMPUTE_STEPS + (1 << 21)


def test_gears_count_updates_from_the_first_bank(interpreted, monkeypatch):
    # blocks of 8 updates: alpha3 waits two blocks, so its first move is 16 updates after the
    # first complete bank
    monkeypatch.setattr(calibration, "GEAR_BLOCK_SHIFT", 3)
    count = PRECOMPUTE_STEPS + 24
    codes = codes_of([(7, 7, 7, 7, 15)] * count)
    run = calibrate(codes, np.ones(count, dtype=np.int64), to_alpha(1.0), snapshot_every=1)
    first = PRECOMPUTE_STEPS + 16
    assert (run.estimates[:PRECOMPUTE_STEPS, 0] == to_alpha(1.0)).all()
    assert not run.estimates[:first, 2].any()
    assert run.estimates[first:, 2].all()
    # alpha1's step falls from 2^5 to 2^3 after the first block
    steps = np.diff(run.estimates[PRECOMPUTE_STEPS - 1:PRECOMPUTE_STEPS + 10, 0])
    assert steps[7] == 4 * steps[8]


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
    ((3, 3, 3, 3, 7), 0, -1618),           # -256 - 84.53 - 64 LSB12, floor of -1617.625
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
