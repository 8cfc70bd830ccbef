from collections import namedtuple

import numpy as np

FULL_SCALE = 8192               # dout counts (quarter LSB12) from mid-scale to either end
RESOLUTION_BITS = 10
MIN_MEAN_HITS = 16

Linearity = namedtuple("Linearity", "inl_lsb dnl_lsb missing_codes")


def _integers(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if values.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numbers, not {values.dtype}")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds NaN or infinity")
        if np.any(values != np.round(values)):
            raise ValueError(f"{name} holds values that are not integers")
    return values.astype(np.int64)


def _levels(bits):
    if not isinstance(bits, int) or isinstance(bits, bool) or not 2 <= bits <= 14:
        raise ValueError(f"resolution {bits!r} is not a whole number of bits from 2 to 14")
    return 1 << bits


def codes_from_dout(dout, bits=RESOLUTION_BITS):
    """Offset-binary codes at the given resolution, saturating at both ends."""
    dout = _integers("dout", dout)
    levels = _levels(bits)
    width = 2 * FULL_SCALE // levels
    return np.clip((dout + FULL_SCALE) // width, 0, levels - 1)


def histogram(codes, bits=RESOLUTION_BITS):
    codes = _integers("codes", codes)
    levels = _levels(bits)
    if codes.min() < 0 or codes.max() >= levels:
        raise ValueError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {levels - 1}")
    return np.bincount(codes, minlength=levels)


def dnl_inl(codes, bits=RESOLUTION_BITS, min_mean_hits=MIN_MEAN_HITS):
    """DNL of the inner codes and INL at every transition between codes, both in LSB.

    The end codes are dropped because they collect the overdrive. INL is the running sum of DNL,
    so it is the error of each transition against the line through the first and last, positive
    when the transition comes late in the ramp.
    """
    hits = histogram(codes, bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < min_mean_hits:
        raise ValueError(f"{mean:.1f} hits per code on average, at least {min_mean_hits} needed")

    dnl = inner / mean - 1
    running = np.concatenate([[0.0], np.cumsum(dnl)])
    line = np.linspace(running[0], running[-1], running.size)
    return dnl, running - line


def linearity(codes, bits=RESOLUTION_BITS, min_mean_hits=MIN_MEAN_HITS):
    """Largest abs INL and DNL in LSB and the count of inner codes that were never hit."""
    dnl, inl = dnl_inl(codes, bits, min_mean_hits)
    return Linearity(float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))),
                     int(np.count_nonzero(dnl == -1)))
