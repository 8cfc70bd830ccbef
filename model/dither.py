import numba
import numpy as np

SEED = 0xACE1


@numba.njit
def _shift_out(state, bits):
    for i in range(bits.size):
        bits[i] = state & 1
        feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (feedback << 15)


def dither_bits(count, seed=SEED):
    """Bits of the bench's 16-bit LFSR, x^16 + x^14 + x^13 + x^11 + 1, one per sample."""
    if count < 1 or not 0 < seed <= 0xFFFF:
        raise ValueError("need a positive count and a nonzero 16-bit seed")
    bits = np.empty(count, dtype=np.int64)
    _shift_out(seed, bits)
    return bits
