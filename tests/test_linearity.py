import numpy as np
import pytest

from measure.linearity import codes_from_dout, dnl_inl, histogram, linearity

LEVELS = 1024
POINTS_PER_LSB = 64


def bowed_codes(bow_lsb, levels=LEVELS):
    """Codes of a ramp through a transfer that leads the ideal one by bow_lsb at mid-scale."""
    position = -8 + (np.arange((levels + 16) * POINTS_PER_LSB) + 0.5) / POINTS_PER_LSB
    fraction = position / levels
    output = position + 4 * bow_lsb * fraction * (1 - fraction)
    return np.clip(np.floor(output), 0, levels - 1).astype(int)


def perfect_codes(hits=32, levels=LEVELS):
    return np.repeat(np.arange(levels), hits)


# DOUT TO CODES

def test_dout_to_ten_bit_codes():
    dout = [-9000, -8192, -8177, -8176, -16, -1, 0, 15, 16, 4000, 8191, 8192, 9000]
    assert list(codes_from_dout(dout)) == [0, 0, 0, 1, 511, 511, 512, 512, 513, 762, 1023, 1023, 1023]


def test_dout_to_twelve_bit_codes():
    assert list(codes_from_dout([-8192, -4, 0, 3, 4, 8188], bits=12)) == [0, 2047, 2048, 2048, 2049, 4095]


@pytest.mark.parametrize("dout, bits", [
    ([0.5, 1.0], 10), ([np.nan], 10), ([np.inf], 10), ([], 10), ([[0, 1]], 10), (["4"], 10),
    ([True, False], 10), ([0], 10.0), ([0], 1), ([0], 15),
])
def test_dout_rejects(dout, bits):
    with pytest.raises(ValueError):
        codes_from_dout(dout, bits=bits)


# PERFECT RAMP

def test_perfect_ramp_is_flat():
    dnl, inl = dnl_inl(perfect_codes())
    assert dnl.size == LEVELS - 2 and inl.size == LEVELS - 1
    assert linearity(perfect_codes()) == (0.0, 0.0, 0)


def test_fine_ideal_ramp_is_near_zero():
    result = linearity(bowed_codes(0.0))
    assert result.inl_lsb < 0.02
    assert result.dnl_lsb < 0.02
    assert result.missing_codes == 0


def test_ideal_dout_ramp_with_overdrive():
    dout = np.repeat(np.arange(-8400, 8400), 2)
    assert linearity(codes_from_dout(dout)) == (0.0, 0.0, 0)


# BOW

@pytest.mark.parametrize("bow", [2.0, 1.0, -2.0])
def test_quadratic_bow_gives_known_inl(bow):
    _, inl = dnl_inl(bowed_codes(bow))
    # a transfer that leads the line makes its transitions come early, so INL is negative
    assert inl[LEVELS // 2 - 1] == pytest.approx(-bow, abs=0.03)
    assert linearity(bowed_codes(bow)).inl_lsb == pytest.approx(abs(bow), abs=0.03)


def test_bow_through_dout():
    codes = bowed_codes(2.0)
    dout = 16 * codes - 8192 + 5
    result = linearity(codes_from_dout(dout))
    assert result.inl_lsb == pytest.approx(2.0, abs=0.03)
    assert result.dnl_lsb < 0.05


# DNL AND MISSING CODES

def test_missing_code_next_to_a_double_code():
    codes = perfect_codes()
    codes[codes == 300] = 301
    dnl, inl = dnl_inl(codes)
    assert dnl[299] == -1.0 and dnl[300] == 1.0
    assert inl[300] == pytest.approx(-1.0, abs=1e-12)
    assert linearity(codes) == pytest.approx((1.0, 1.0, 1))


def test_double_code_before_the_missing_one():
    codes = perfect_codes()
    codes[codes == 301] = 300
    _, inl = dnl_inl(codes)
    assert inl[300] == pytest.approx(1.0, abs=1e-12)
    assert linearity(codes) == pytest.approx((1.0, 1.0, 1))


def test_wide_code_gives_known_dnl():
    codes = np.concatenate([perfect_codes(), np.full(16, 700)])
    result = linearity(codes)
    assert result.dnl_lsb == pytest.approx(48 / (32 + 16 / 1022) - 1, rel=1e-12)
    assert result.missing_codes == 0


def test_histogram_counts():
    assert list(histogram([0, 1, 1, 3], bits=2)) == [1, 2, 0, 1]


def test_minimum_hits_is_inclusive():
    assert linearity(perfect_codes(hits=16)).missing_codes == 0
    with pytest.raises(ValueError, match="hits per code"):
        linearity(perfect_codes(hits=15))


# BAD INPUT

def test_ramp_that_misses_an_end_raises():
    with pytest.raises(ValueError, match="both end codes"):
        linearity(perfect_codes()[32:])
    with pytest.raises(ValueError, match="both end codes"):
        linearity(perfect_codes()[:-32])


@pytest.mark.parametrize("codes", [
    [], [[0, 1023]], np.append(perfect_codes(), 1024), np.append(perfect_codes(), -1),
    np.append(perfect_codes(), 2.5), np.append(perfect_codes(), np.nan), ["0", "1023"],
])
def test_garbled_codes_raise(codes):
    with pytest.raises(ValueError):
        linearity(codes)
