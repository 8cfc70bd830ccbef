import pytest

from measure.lfsr import SEED, dither_bits, read_bits

PERIOD = 65535

# 0xACE1 read out from its least significant bit
SEED_BITS = [1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1, 0, 1]

# o[k+16] = o[k] ^ o[k+2] ^ o[k+3] ^ o[k+5], worked by hand for k = 0 to 5
NEXT_BITS = [0, 1, 0, 0, 0, 1]


def test_first_bits_known():
    assert SEED == 0xACE1
    assert dither_bits(22) == SEED_BITS + NEXT_BITS


def test_recurrence_holds():
    bits = dither_bits(2000)
    assert all(bits[k + 16] == bits[k] ^ bits[k + 2] ^ bits[k + 3] ^ bits[k + 5] for k in range(1984))


def test_period_is_maximal():
    bits = dither_bits(PERIOD + 64)
    assert bits[PERIOD:] == bits[:64]
    for prime in (3, 5, 17, 257):
        shift = PERIOD // prime
        assert bits[shift:shift + 64] != bits[:64], f"repeats after {shift} bits"
    assert sum(bits[:PERIOD]) == 32768


def test_seed_is_used():
    assert dither_bits(32, seed=0x0001) != dither_bits(32)
    assert dither_bits(16, seed=0x0001) == [1] + [0] * 15


@pytest.mark.parametrize("count, seed", [(8, 0), (8, 0x10000), (8, -1), (0, SEED), (-3, SEED), (2.5, SEED)])
def test_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        dither_bits(count, seed)


def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("# header\n1\n0\n\n1\n")
    assert read_bits(path) == [1, 0, 1]


@pytest.mark.parametrize("text", ["1\n2\n", "1\nx\n", "# only a comment\n", "", "10\n"])
def test_read_bits_garbled(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_bits(path)


def test_read_bits_missing(tmp_path):
    with pytest.raises(ValueError):
        read_bits(tmp_path / "none.txt")
