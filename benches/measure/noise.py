import numpy as np

# DAC TRANSFER
# With every comparator high and the dither bit high, the top plates move by
# beta x (7/8 + 1/32) of a differential step on the references.
CODE_SEVEN_WEIGHT = 7 / 8 + 1 / 32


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
        "gain": gain,
        "ktc_uv": 1e6 * sampled,
        "amp_uv": 1e6 * amplifier,
        "input_uv": 1e6 * float(np.hypot(sampled, amplifier)),
    }
