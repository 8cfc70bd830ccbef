import numpy as np

from .spicedata import sample_at

# DAC TRANSFER
# With every comparator high and the dither bit high, the top plates move by
# beta x (7/8 + 1/32) of a differential step on the references.
CODE_SEVEN_WEIGHT = 7 / 8 + 1 / 32

# PHI2 COMMON MODE
READ_AT_S = 294e-9       # 94 ns into the third conversion of the transient
HOLD_TOLERANCE_V = 1e-3


def integrated_rms(freq, density):
    """RMS of a noise density in V/sqrt(Hz) over its frequency grid, trapezoidal in power."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or density.shape != freq.shape:
        raise ValueError(f"{density.size} densities against {freq.size} frequencies, at least two needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds NaN or infinity")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def top_common_mode(time, top_p, top_n, instant=READ_AT_S):
    """Common mode of the two top plates at one instant of the transient."""
    top_p, top_n = sample_at(time, top_p, [instant]), sample_at(time, top_n, [instant])
    return float(0.5 * (top_p[0] + top_n[0]))


def check_hold(held_p, held_n, common_mode, tolerance=HOLD_TOLERANCE_V):
    """The phi2 operating point must hold both top plates at the transient's common mode."""
    values = np.array([held_p, held_n, common_mode], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"top-plate levels hold NaN or infinity: {values}")
    miss = max(abs(held_p - common_mode), abs(held_n - common_mode))
    if miss > tolerance:
        raise ValueError(f"phi2 operating point holds the top plates at {held_p:.4f} and {held_n:.4f} V, "
                         f"{1e3 * miss:.1f} mV off the transient's common mode {common_mode:.4f} V")
    return miss


def input_referred(sampled_v, output_v, dac_to_top, dac_to_out):
    """Sampled and amplifier noise referred to the stage input, in V rms, and their sum.

    sampled_v is the differential top-plate charge noise in phi1 over the sampling capacitance,
    which is already an input error.
    """
    values = np.array([sampled_v, output_v, dac_to_top, dac_to_out], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[:2] < 0) or np.any(values[2:] <= 0):
        raise ValueError(f"noise or gain out of range: {values}")
    beta = dac_to_top / CODE_SEVEN_WEIGHT
    gain = dac_to_out / CODE_SEVEN_WEIGHT
    sampled = sampled_v
    amplifier = output_v / gain
    return {
        "beta": beta,
        "amp_gain": gain / beta,
        "gain": gain,
        "ktc_uv": 1e6 * sampled,
        "amp_uv": 1e6 * amplifier,
        "input_uv": 1e6 * float(np.hypot(sampled, amplifier)),
    }
