import math

import numpy as np

SAMPLE_RATE_HZ = 10e6
FULL_SCALE = 8192               # peak of a full-scale sine in dout counts (quarter LSB12)
MIN_LENGTH = 16
FLOOR_DBFS = -300.0             # empty bins in the plotted spectrum


def _power_of_two(length):
    if not isinstance(length, (int, np.integer)) or length < MIN_LENGTH or length & (length - 1):
        raise ValueError(f"record length {length!r} is not a power of two of at least {MIN_LENGTH}")
    return int(length)


def tone_bin(length, frequency_hz, rate_hz=SAMPLE_RATE_HZ):
    """Odd bin nearest the target frequency, so the tone is coherent in a power-of-two record."""
    length = _power_of_two(length)
    if not (math.isfinite(frequency_hz) and math.isfinite(rate_hz) and rate_hz > 0):
        raise ValueError(f"frequency {frequency_hz!r} or rate {rate_hz!r} is not a number")
    if not 0 < frequency_hz < rate_hz / 2:
        raise ValueError(f"{frequency_hz:g} Hz is not between 0 and half the rate {rate_hz:g} Hz")
    target = frequency_hz * length / rate_hz
    odd = 2 * math.floor((target - 1) / 2 + 0.5) + 1
    return int(min(max(odd, 1), length // 2 - 1))


def _checked_bin(length, bin_index):
    if not isinstance(bin_index, (int, np.integer)) or isinstance(bin_index, bool):
        raise ValueError(f"tone bin {bin_index!r} is not an integer")
    if bin_index % 2 == 0 or not 0 < bin_index < length // 2:
        raise ValueError(f"tone bin {bin_index} is not odd and between 0 and {length // 2}")
    return int(bin_index)


def tone_frequency(length, bin_index, rate_hz=SAMPLE_RATE_HZ):
    length = _power_of_two(length)
    return _checked_bin(length, bin_index) * rate_hz / length


def _record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise ValueError(f"record must be one-dimensional, not of shape {record.shape}")
    _power_of_two(record.size)
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds NaN or infinity")
    return record


# POWER PER BIN

def bin_power(record):
    """One-sided power of bins 0 to N/2 in squared record units, summing to the mean square."""
    record = _record(record)
    length = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / length ** 2
    power[1:-1] *= 2
    return power


def power_spectrum_dbfs(record, full_scale=FULL_SCALE):
    """Bin power in dBFS, where a full-scale sine in one bin reads 0 dBFS."""
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise ValueError(f"full scale {full_scale!r} is not a positive number")
    ratio = bin_power(record) / (full_scale ** 2 / 2)
    return 10 * np.log10(np.maximum(ratio, 10 ** (FLOOR_DBFS / 10)))


def _tone_power(record, bin_index):
    """Bin power with the tone checked to be the largest bin above DC."""
    record = _record(record)
    _checked_bin(record.size, bin_index)
    power = bin_power(record)
    largest = int(np.argmax(power[1:])) + 1
    if largest != bin_index or power[bin_index] <= 0:
        raise ValueError(f"largest bin is {largest}, not the tone at bin {bin_index}")
    return power


# FIGURES

def sndr_db(record, bin_index):
    """Tone bin over every other bin from 1 to N/2 (DC excluded)."""
    power = _tone_power(record, bin_index)
    rest = np.sum(np.delete(power[1:], bin_index - 1))
    if rest <= 0:
        raise ValueError("record has no noise or distortion at all")
    return float(10 * np.log10(power[bin_index] / rest))


def sfdr_db(record, bin_index):
    """Tone bin over the largest other bin above DC."""
    power = _tone_power(record, bin_index)
    others = np.delete(power[1:], bin_index - 1)
    spur = np.max(others)
    if spur <= 0:
        raise ValueError("record has no spur at all")
    return float(10 * np.log10(power[bin_index] / spur))


def harmonic_bin(length, bin_index, order):
    """Bin of a harmonic after folding about DC and N/2."""
    folded = (order * bin_index) % length
    return min(folded, length - folded)


def harmonics_dbc(record, bin_index):
    """HD2 and HD3 in dBc, each from the single bin that its harmonic folds into."""
    power = _tone_power(record, bin_index)
    length = 2 * (power.size - 1)
    levels = []
    for order in (2, 3):
        index = harmonic_bin(length, bin_index, order)
        if power[index] <= 0:
            raise ValueError(f"harmonic {order} at bin {index} is exactly zero")
        levels.append(float(10 * np.log10(power[index] / power[bin_index])))
    return tuple(levels)
