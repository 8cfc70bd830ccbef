import math

import numpy as np
import pytest

from measure import lfsr
from measure.limits import best_alphas
from model.calibration import calibrate, correct, lut2_value, lut3_value, mean_updates, precompute
from model.dither import dither_bits
from model.formats import (FEED_SHIFT, LSB12_V, RESIDUE_FRAC, from_alpha, gear_shifts,
                           last_gear_start, to_alpha)
from model.stage import StageParameters, convert, ideal_parameters, residue_volts
import model_figures
import model_limits

TONE_HZ = 0.9871e6
AMPLITUDE_V = 0.6 * 10 ** (-0.5 / 20)


def sine(samples):
    return AMPLITUDE_V * np.sin(2 * np.pi * TONE_HZ * np.arange(samples) / 10e6)


def needed_alpha2(params):
    """alpha2 that cancels the stage's square term: y^2/512 scale, y in LSB12."""
    return (params.a2 / params.a1) * params.beta * LSB12_V * 512


def needed_alpha3(params):
    return -(params.a3 / params.a1) * params.beta ** 2 * LSB12_V ** 2 * 512 ** 2


# STAGE
def test_dither_matches_the_bench_lfsr():
    assert list(dither_bits(300)) == lfsr.dither_bits(300)


def test_stage_gain_and_sign():
    params = ideal_parameters(gain=4.0)
    vin = np.array([0.010, -0.010])
    residue = residue_volts(vin, np.array([3, 3]), np.array([1, 0]), params)
    # code 3 sits at -75 mV: (10 + 75 - 18.75) mV x 4 and (-10 + 75 + 18.75) mV x 4
    assert residue == pytest.approx([0.265, 0.335])


def test_stage_cubic_uses_the_signed_sweep():
    params = ideal_parameters(gain=4.0, hd3_ratio=2.0)
    residue = residue_volts(np.array([0.1]), np.array([3]), np.array([0]), params)
    step = -params.beta * (0.1 + 0.075 + 0.01875)
    assert residue[0] == pytest.approx(params.a1 * step * (1 + 2.0 * step ** 2))


def test_stage_rejects_bad_parameters():
    with pytest.raises(ValueError):
        StageParameters(a1=-4.6, a2=0, a3=0, beta=0.86, dac_levels_v=[0] * 7, dither_v=0.01875,
                        trips_v=[0] * 7)
    with pytest.raises(ValueError):
        StageParameters(a1=4.6, a2=0, a3=0, beta=0.86, dac_levels_v=[0] * 8, dither_v=0.01875,
                        trips_v=[0] * 7)
    with pytest.raises(ValueError):
        StageParameters(a1=-4.6, a2=math.nan, a3=0, beta=0.86, dac_levels_v=[0] * 8,
                        dither_v=0.01875, trips_v=[0] * 7)


def test_convert_rejects_garbled_records():
    params = ideal_parameters()
    with pytest.raises(ValueError):
        convert(np.array([0.0, np.nan]), np.array([0, 1]), params)
    with pytest.raises(ValueError):
        convert(np.zeros(3), np.array([0, 2, 1]), params)
    with pytest.raises(ValueError):
        convert(np.zeros(3), np.array([0, 1]), params)
    with pytest.raises(ValueError):
        convert(np.zeros(3), np.array([0, 1, 1]), ideal_parameters(noise_v=1e-4))


# R11: LUT CONTENTS AND THEIR ERROR ON A KNOWN CUBIC
def test_lut_entries_are_the_bin_centres():
    bank = precompute(to_alpha(1.0), to_alpha(0.1875), to_alpha(0.125))
    scale = 1 << RESIDUE_FRAC
    assert bank.lut2[0] / scale == pytest.approx(0.1875 * 32 ** 2 / 512, abs=1 / scale)
    assert bank.lut2[7] / scale == pytest.approx(0.1875 * 480 ** 2 / 512, abs=1 / scale)
    assert bank.lut3[15] / scale == pytest.approx(0.125 * 496 ** 3 / 512 ** 2, abs=1 / scale)
    assert bank.weight(0) / (1 << 13) == pytest.approx(-7.5, abs=1e-3)


def test_lut_error_on_a_known_cubic():
    alpha2, alpha3 = 0.02, 0.05
    magnitude = np.arange(512)
    lut = alpha2 * lut2_value(magnitude >> 6) + alpha3 * lut3_value(magnitude >> 5)
    exact = alpha2 * magnitude ** 2 / 512 + alpha3 * magnitude ** 3 / 512 ** 2
    error = lut - exact
    # the largest error is at the top of the last bins: y = 511 against centres 480 and 496
    expected = alpha2 * (480 ** 2 - 511 ** 2) / 512 + alpha3 * (496 ** 3 - 511 ** 3) / 512 ** 2
    assert np.abs(error).max() == pytest.approx(abs(expected), rel=1e-9)
    # by hand: 0.02 x (230400 - 261121) / 512 = -1.200 and 0.05 x (496^3 - 511^3) / 512^2 = -2.176
    assert expected == pytest.approx(-3.376, abs=0.001)
    assert error[511] == pytest.approx(expected)


# R5, R20, R30 AND R31: ESTIMATES WITH AND WITHOUT HD
def run_estimates(params, samples, start, seed=5):
    return calibrated(params, samples, start, seed)[0]


def calibrated(params, samples, start, seed=5):
    """Coefficients in use after a calibration on the -0.5 dBFS sine, and that bank."""
    dith = dither_bits(samples)
    codes, _ = convert(sine(samples), dith, params, seed=seed)
    run = calibrate(codes, dith, to_alpha(start), snapshot_every=samples)
    return [from_alpha(int(word)) for word in run.used[-1]], run.banks[-1]


def test_alpha2_and_alpha3_stay_near_zero_without_hd():
    params = ideal_parameters(gain=4.0, noise_v=200e-6)
    alpha1, alpha2, alpha3 = run_estimates(params, last_gear_start(), 1.0)
    assert alpha1 == pytest.approx(1.0, abs=0.002)
    assert abs(alpha2) < 0.002
    assert abs(alpha3) < 0.006


@pytest.mark.parametrize("sign", [1, -1])
def test_alpha2_converges_to_a_known_hd2(sign):
    params = ideal_parameters(gain=4.0, hd2_ratio=sign * 0.168, noise_v=200e-6)
    needed = needed_alpha2(params)
    assert abs(needed) == pytest.approx(0.0217, abs=1e-4)
    _, alpha2, _ = run_estimates(params, last_gear_start(), 1.0)
    assert alpha2 == pytest.approx(needed, rel=0.15)


@pytest.mark.parametrize("sign", [1, -1])
def test_alpha3_arrives_within_the_sndr_tolerance(sign):
    """alpha3 starts at zero and, after 2^21 updates, lies within 25% of the SNDR-best alpha3
    found by a scan, with the estimated bank's SNDR within 1 dB of the best coefficients'.

    The comparators here are ideal, so the residue ends at 256 LSB12, on a LUT3 bin edge, and the
    loop settles up to 20% from the scan's alpha3 for a compressive cube."""
    params = ideal_parameters(gain=4.0, hd3_ratio=sign * 4.49, noise_v=200e-6)
    vin, tone = model_figures.test_input()
    test = model_figures.Record(vin, model_figures.TEST_SEEDS, params)

    def sndr(alpha1, alpha2, alpha3):
        bank = precompute(to_alpha(alpha1), to_alpha(alpha2), to_alpha(alpha3))
        return model_figures.bank_sndr(bank, test, tone)

    best = best_alphas(sndr, *model_limits.needed_alphas(params))
    assert np.sign(best.alpha3) == -sign and 0.05 < abs(best.alpha3) < 0.1

    (_, _, alpha3), bank = calibrated(params, last_gear_start(), 1.0)
    assert alpha3 == pytest.approx(best.alpha3, rel=0.25)
    assert model_figures.bank_sndr(bank, test, tone) > best.sndr_db - 1.0
    # held at zero, the same stage loses far more than the band
    assert sndr(best.alpha1, best.alpha2, 0.0) < best.sndr_db - 5.0


# DRIVE MATRIX AT THE LIMITS
DRIVE_STAGES = ["g3p5_hd2pos_hd3comp_alt30", "g4p5_hd2neg_hd3exp_alt30"]
DRIVE_STEPS = (0.004, 0.004, 0.008)


def drive_matrix(params, updates, samples=1 << 20):
    """d(mean update of loop i)/d(alpha_j) about the coefficients that cancel the stage's
    cubic, per sample and per unit of alpha, in LSB12 of D_LMS at the gears in force."""
    record = model_figures.Record(model_figures.calibration_input()[:samples],
                                  model_figures.CAL_SEEDS, params)
    centre = list(model_limits.needed_alphas(params))
    matrix = np.zeros((3, 3))
    for j, step in enumerate(DRIVE_STEPS):
        moves = []
        for offset in (step, -step):
            alphas = list(centre)
            alphas[j] += offset
            bank = precompute(*(to_alpha(alpha) for alpha in alphas))
            moves.append(mean_updates(record.codes, record.dith, bank, updates))
        matrix[:, j] = (moves[0] - moves[1]) / (2 * step) / 2 ** 6
    return matrix


def decoupling(matrix):
    """1 - (cross drives)/(own drives) of alpha1 and alpha3, the determinant over the diagonal:
    0 for parallel rows and 1 for a diagonal pair."""
    pair = matrix[np.ix_([0, 2], [0, 2])]
    return np.linalg.det(pair) / (pair[0, 0] * pair[1, 1])


@pytest.mark.parametrize("stage", DRIVE_STAGES)
def test_drive_matrix_rows_are_far_from_parallel(stage):
    params = model_limits.limit_stages()[stage]
    for block in (4, 10, 16):
        matrix = drive_matrix(params, block << 17)
        print(f"\n{stage}, gear block {block}, rows alpha1 (with its share of alpha3's steps), "
              f"alpha2, alpha3:\n{np.array2string(matrix, precision=2)}")

        # alpha1's own samples without the share of alpha3's steps, at the same step as alpha3
        shifts = gear_shifts(block << 17)
        own = matrix.copy()
        own[0] = (matrix[0] + matrix[2] / 2 ** FEED_SHIFT) * 2.0 ** (shifts[2] - shifts[0])
        print(f"alpha1 on its own samples, at alpha3's step: {np.array2string(own[0], precision=2)}")

        # each loop on its own samples pulls its coefficient back
        assert np.all(np.diag(own) < 0)

        # their rows are far from parallel; the sets of the first design, every sample for
        # alpha1 and above 64 LSB12 for alpha3, read -0.1 to 0.03
        assert decoupling(own) > 0.3

        # with alpha3's share, the alpha1 and alpha3 pair settles at these steps
        pair = matrix[np.ix_([0, 2], [0, 2])]
        assert np.all(np.linalg.eigvals(pair).real < 0)


def test_mean_updates_of_an_ideal_bank_are_small():
    params = ideal_parameters(gain=4.0, noise_v=200e-6)
    record = model_figures.Record(model_figures.calibration_input()[:1 << 18],
                                  model_figures.CAL_SEEDS, params)
    ideal = precompute(to_alpha(1.0), 0, 0)
    low = precompute(to_alpha(0.98), 0, 0)
    still = mean_updates(record.codes, record.dith, ideal)
    pulled = mean_updates(record.codes, record.dith, low)
    # 2% low in alpha1 leaves the dither 2% uncorrected: about 0.02 x 64 LSB12 x 2^5 a sample
    assert pulled[0] / 2 ** 6 == pytest.approx(0.02 * 64 * 32, rel=0.2)
    assert abs(still[0]) < 0.1 * abs(pulled[0])
    with pytest.raises(ValueError):
        mean_updates(record.codes[:10], record.dith, ideal)


def test_sndr_rises_from_both_starts_with_an_ideal_stage():
    params = ideal_parameters(gain=3.8, noise_v=190e-6)
    samples = 1 << 19
    dith = dither_bits(samples)
    codes, _ = convert(sine(samples), dith, params, seed=3)
    for start in (4 / 3.5, 4 / 4.5):
        run = calibrate(codes, dith, to_alpha(start), snapshot_every=samples)
        assert from_alpha(int(run.used[-1][0])) == pytest.approx(4 / 3.8, rel=0.01)


def test_calibration_rejects_garbled_codes():
    codes = np.zeros((4, 5), dtype=int)
    with pytest.raises(ValueError):
        correct(codes, np.array([0, 1, 0]), precompute(0, 0, 0))
    codes[2, 4] = 16
    with pytest.raises(ValueError):
        correct(codes, np.array([0, 1, 0, 1]), precompute(0, 0, 0))
