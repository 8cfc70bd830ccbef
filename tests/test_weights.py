import numpy as np
import pytest

from measure import weights

BETA = 0.8613
DITHER_V = 0.018712
LEVELS_V = [(2 * n - 7) * 0.075 + error for n, error in
            enumerate([6.1e-4, 4.9e-4, 3.0e-4, 1.1e-4, -0.9e-4, -3.1e-4, -4.6e-4, -6.0e-4])]
CUBIC = (-4.72, 0.31, 4.8)

# codes, bits and amplifier input targets of the sixteen held levels in benches/stage_weights.sp
HELD = [(1, 0, -40), (6, 0, 70), (2, 1, -60), (7, 1, -40), (0, 1, -85), (3, 0, -10), (7, 0, -25),
        (5, 1, -10), (3, 1, 25), (0, 0, 85), (6, 1, 10), (4, 0, 60), (1, 1, 40), (2, 0, 25),
        (4, 1, -25), (5, 0, 40)]


def held_stage(beta=BETA, levels=LEVELS_V, dither=DITHER_V):
    n = np.array([code for code, _, _ in HELD])
    bits = np.array([bit for _, bit, _ in HELD])
    target = 1e-3 * np.array([target for _, _, target in HELD])
    sign = np.where(bits == 1, 1.0, -1.0)
    vin = target + (2 * n - 7) * 0.075 + sign * 0.01875
    x = -beta * (vin - np.asarray(levels)[n] - sign * dither)
    return vin, n, bits, x


def cubic(x, a1=CUBIC[0], a2=CUBIC[1], a3=CUBIC[2]):
    return a1 * x + a2 * x ** 2 + a3 * x ** 3


# CUBIC INVERSION

def test_inversion_known_answer():
    x = np.array([-0.08, -0.031, 0.0, 0.012, 0.079])
    assert weights.amplifier_input(cubic(x), *CUBIC) == pytest.approx(x, abs=1e-12)


def test_inversion_keeps_the_sign_of_a2():
    x = np.array([0.05, -0.05])
    flipped = weights.amplifier_input(cubic(x, a2=-0.31), CUBIC[0], -0.31, CUBIC[2])
    assert flipped == pytest.approx(x, abs=1e-12)
    assert weights.amplifier_input(cubic(x), CUBIC[0], -0.31, CUBIC[2])[0] != pytest.approx(0.05, abs=1e-5)


def test_inversion_is_not_linear():
    residue = cubic(np.array([0.08]))
    linear = residue / CUBIC[0]
    assert abs(weights.amplifier_input(residue, *CUBIC)[0] - linear[0]) > 1e-4


@pytest.mark.parametrize("residue, a1, a2, a3", [
    ([0.1, np.nan], *CUBIC),
    ([], *CUBIC),
    ([0.1], 0.0, 0.31, 4.8),
    ([0.1], -4.72, np.nan, 4.8),
    ([0.5], -4.72, 0.0, 400.0),          # folds over: the slope changes sign before the root
])
def test_inversion_rejects(residue, a1, a2, a3):
    with pytest.raises(ValueError):
        weights.amplifier_input(residue, a1, a2, a3)


# WEIGHTS FIT

def test_fit_recovers_the_stage():
    found = weights.fit(*held_stage())
    assert found.beta == pytest.approx(BETA, rel=1e-10)
    assert found.levels_v == pytest.approx(LEVELS_V, abs=1e-12)
    assert found.dither_v == pytest.approx(DITHER_V, abs=1e-12)
    assert found.fit_rms_v < 1e-12


def test_fit_through_the_cubic():
    vin, n, bits, x = held_stage()
    found = weights.fit(vin, n, bits, weights.amplifier_input(cubic(x), *CUBIC))
    assert found.beta == pytest.approx(BETA, rel=1e-9)
    assert found.levels_v == pytest.approx(LEVELS_V, abs=1e-10)
    assert found.dither_v == pytest.approx(DITHER_V, abs=1e-10)


def test_fit_other_stage():
    levels = [(2 * n - 7) * 0.075 * 1.002 for n in range(8)]
    found = weights.fit(*held_stage(beta=0.43, levels=levels, dither=0.0191))
    assert found.beta == pytest.approx(0.43, rel=1e-10)
    assert found.levels_v == pytest.approx(levels, abs=1e-12)
    assert found.dither_v == pytest.approx(0.0191, abs=1e-12)


def test_swapped_dither_bits_flip_the_dither():
    vin, n, bits, x = held_stage()
    assert weights.fit(vin, n, 1 - bits, x).dither_v == pytest.approx(-DITHER_V, abs=1e-12)


def test_fit_reports_misfit():
    vin, n, bits, x = held_stage()
    x[4] += 1e-4
    assert weights.fit(vin, n, bits, x).fit_rms_v > 1e-5


def test_code_never_seen_raises():
    vin, n, bits, x = held_stage()
    keep = n != 5
    with pytest.raises(ValueError, match="never seen"):
        weights.fit(vin[keep], n[keep], bits[keep], x[keep])


def test_one_dither_value_is_singular():
    vin, n, bits, x = held_stage()
    with pytest.raises(ValueError, match="singular"):
        weights.fit(vin, n, np.zeros_like(bits), x)


def test_equal_steps_within_every_code_are_singular():
    # the same input step between the two cycles of every code cannot tell beta from the dither
    n = np.repeat(np.arange(8), 2)
    bits = np.tile([1, 0], 8)
    vin = (2 * n - 7) * 0.075 + np.where(bits == 1, 0.01, -0.01)
    x = -BETA * (vin - np.asarray(LEVELS_V)[n] - np.where(bits == 1, DITHER_V, -DITHER_V))
    with pytest.raises(ValueError, match="singular"):
        weights.fit(vin, n, bits, x)


@pytest.mark.parametrize("field, index, value", [
    (0, 3, np.nan), (3, 0, np.inf), (1, 2, 8), (1, 2, 2.5), (2, 1, 2)])
def test_bad_samples_raise(field, index, value):
    data = [np.array(column, dtype=float) for column in held_stage()]
    data[field][index] = value
    with pytest.raises(ValueError):
        weights.fit(*data)


def test_unequal_lengths_raise():
    vin, n, bits, x = held_stage()
    with pytest.raises(ValueError):
        weights.fit(vin, n, bits, x[:-1])


def test_negative_beta_raises():
    vin, n, bits, x = held_stage()
    with pytest.raises(ValueError, match="beta"):
        weights.fit(vin, n, bits, -x)
