import numpy as np

from .spicedata import sample_at

# LEVELS (differential volts)
FULL_SCALE_V = 0.6
SUB_RANGE_V = 0.15
DAC_STEP_V = 0.075
DITHER_V = 0.01875
CODES = 8

# CONVERSION TIMING
PERIOD_S = 100e-9
WARMUP_CYCLES = 3
RAMP_SAMPLES = 128
INPUT_AT_S = 44e-9
READ_AT_S = 94e-9

# VECTORS OF A STAGE TRANSIENT
COMPARATOR_VECTORS = [f"v(q{k})" for k in range(1, 8)]
STAGE_VECTORS = ["vin", "residue", "v(dith)", *COMPARATOR_VECTORS]


def _vector(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def _same_length(**arrays):
    sizes = {name: len(values) for name, values in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"arrays differ in length: {sizes}")


def _gain(gain):
    if not np.isfinite(gain) or gain == 0:
        raise ValueError(f"stage gain {gain} cannot rebuild the input")
    return float(gain)


def dac_level(n):
    n = _vector("code", n)
    if np.any(n != np.round(n)) or n.min() < 0 or n.max() > CODES - 1:
        raise ValueError(f"codes must be integers 0 to {CODES - 1}")
    return (2 * n - 7) * DAC_STEP_V


def dither_level(bits):
    bits = _vector("dither bits", bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("dither bits must be 0 or 1")
    return np.where(bits == 1, DITHER_V, -DITHER_V)


def ideal_code(vin):
    vin = _vector("input", vin)
    return np.clip(np.floor(vin / SUB_RANGE_V) + 4, 0, CODES - 1).astype(int)


def amplifier_input(vin, n, bits):
    vin = _vector("input", vin)
    _same_length(input=vin, code=np.atleast_1d(n), bits=np.atleast_1d(bits))
    return vin - dac_level(n) - dither_level(bits)


def fit_gain(vin, n, bits, residue):
    """Least-squares line residue = gain * (vin - dac - dither) + offset."""
    x = amplifier_input(vin, n, bits)
    residue = _vector("residue", residue)
    _same_length(input=x, residue=residue)
    if x.size < 3 or np.ptp(x) == 0:
        raise ValueError("at least three samples with different amplifier inputs are needed")
    (gain, offset), *_ = np.linalg.lstsq(np.column_stack([x, np.ones_like(x)]), residue, rcond=None)
    return float(gain), float(offset)


def residue_peak(residue):
    return float(np.max(np.abs(_vector("residue", residue))))


def rebuilt_input(n, bits, residue, gain):
    residue = _vector("residue", residue)
    _same_length(code=np.atleast_1d(n), bits=np.atleast_1d(bits), residue=residue)
    return dac_level(n) + dither_level(bits) + residue / _gain(gain)


def bad_sample_reasons(vin, n, bits, residue, gain, limit_v=FULL_SCALE_V, rebuild_tol_v=0.010):
    """Index of every bad sample with the reasons that make it bad."""
    vin = _vector("input", vin)
    n = _vector("code", n)
    residue = _vector("residue", residue)
    _same_length(input=vin, code=n, bits=np.atleast_1d(bits), residue=residue)
    error = rebuilt_input(n, bits, residue, gain) - vin

    code_miss = n - ideal_code(vin)
    reasons = {}
    for index in range(vin.size):
        found = []
        if abs(code_miss[index]) > 1:
            found.append(f"code {n[index]:.0f} against ideal {n[index] - code_miss[index]:.0f}")
        if abs(residue[index]) > limit_v:
            found.append(f"residue {residue[index]:+.4f} V beyond {limit_v} V")
        if abs(error[index]) > rebuild_tol_v:
            found.append(f"input rebuilt {1e3 * error[index]:+.2f} mV off")
        if found:
            reasons[index] = found
    return reasons


def bad_samples(vin, n, bits, residue, gain, limit_v=FULL_SCALE_V, rebuild_tol_v=0.010):
    return len(bad_sample_reasons(vin, n, bits, residue, gain, limit_v, rebuild_tol_v))


def stage_figures(vin, n, bits, residue):
    gain, offset = fit_gain(vin, n, bits, residue)
    error = rebuilt_input(n, bits, residue, gain) - np.asarray(vin, dtype=float)
    return {
        "residue_peak_v": residue_peak(residue),
        "gain": gain,
        "offset_v": offset,
        "bad_samples": bad_samples(vin, n, bits, residue, gain),
        "rebuild_rms_mv": 1e3 * float(np.sqrt(np.mean(error ** 2))),
        "rebuild_max_mv": 1e3 * float(np.max(np.abs(error))),
    }


def cycle_samples(time, waveform, period, offset, first_cycle, count):
    """Waveform at t = (first_cycle + i) * period + offset for i = 0 to count - 1."""
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"sample count must be a positive integer, not {count!r}")
    if not period > 0 or not np.isfinite(offset) or first_cycle < 0:
        raise ValueError(f"bad sampling grid: period {period}, offset {offset}, first cycle {first_cycle}")
    instants = (first_cycle + np.arange(count)) * period + offset
    return sample_at(time, waveform, instants)


def code_from_bits(levels, vdd):
    """Comparators above vdd/2 in each sample, from levels of shape (comparators, samples)."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.size == 0:
        raise ValueError("comparator levels must be a non-empty 2-D array (comparators x samples)")
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd} is not a positive number")
    if not np.all(np.isfinite(levels)):
        raise ValueError("comparator levels hold NaN or infinity")
    undecided = np.argwhere((levels >= 0.3 * vdd) & (levels <= 0.7 * vdd))
    if undecided.size:
        comparator, sample = undecided[0]
        raise ValueError(f"comparator {comparator + 1} is undecided at sample {sample} "
                         f"({levels[comparator, sample]:.3f} V at vdd {vdd} V), "
                         f"{len(undecided)} such levels in all")
    return np.sum(levels > vdd / 2, axis=0).astype(int)


def conversions(data, vdd, count):
    """Input at 44 ns, residue at 94 ns, code and dither bit of each counted conversion.

    data holds the time scale and STAGE_VECTORS of a stage transient, as read_wrdata returns them.
    """
    missing = [name for name in ["time", *STAGE_VECTORS] if name not in data]
    if missing:
        raise ValueError(f"stage transient lacks {missing}")

    def at(name, offset):
        return cycle_samples(data["time"], data[name], PERIOD_S, offset, WARMUP_CYCLES, count)

    vin = at("vin", INPUT_AT_S)
    residue = at("residue", READ_AT_S)
    code = code_from_bits(np.array([at(name, READ_AT_S) for name in COMPARATOR_VECTORS]), vdd)
    bits = code_from_bits(at("v(dith)", READ_AT_S)[np.newaxis, :], vdd)
    return vin, residue, code, bits


def check_dither(bits, drawn):
    """The stage must see the committed LFSR bits of its counted conversions."""
    expected = list(drawn[WARMUP_CYCLES:WARMUP_CYCLES + len(bits)])
    if list(bits) != expected:
        raise ValueError("dither seen by the stage differs from the committed LFSR bits")


def supply_gain_change(gain_low, gain_high, span_v, per_v=0.010):
    """abs(G+ - G-) over their mean in percent, per per_v of supply, for supplies span_v apart."""
    gains = [_gain(gain_low), _gain(gain_high)]
    if not np.isfinite(span_v) or span_v <= 0 or not np.isfinite(per_v) or per_v <= 0:
        raise ValueError(f"bad supply span {span_v} V or step {per_v} V")
    if gains[0] * gains[1] < 0:
        raise ValueError(f"gains {gains} differ in sign")
    return 100 * abs(gains[1] - gains[0]) / abs(np.mean(gains)) * per_v / span_v


def check_supply(supply, expected, tolerance=1e-3):
    """Every point of a supply waveform within tolerance of the level it was set to."""
    supply = _vector("supply", supply)
    worst = float(np.max(np.abs(supply - expected)))
    if worst > tolerance:
        raise ValueError(f"supply strays {1e3 * worst:.2f} mV from {expected} V")
