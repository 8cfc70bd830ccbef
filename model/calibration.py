import numba
import numpy as np

from .formats import (ALPHA_BITS, AVERAGE_SHIFT, DITHER_LSB, FAST_SAMPLES, GATE_LSB, LUT2_ENTRIES,
                      LUT3_ENTRIES, MAGNITUDE_MAX, OUT_BITS, OUT_FRAC, PRECOMPUTE_CYCLES,
                      RESIDUE_FRAC, STEP_FAST_SHIFT, WEIGHT_FRAC, STEP_SLOW_SHIFT, SUB_RANGE_LSB,
                      WEIGHT_ENTRIES, WINDOW)

ALPHA_MAX = (1 << (ALPHA_BITS - 1)) - 1
ALPHA_MIN = -(1 << (ALPHA_BITS - 1))
OUT_MAX = (1 << (OUT_BITS - 1)) - 1
OUT_MIN = -(1 << (OUT_BITS - 1))
DITHER_Q = DITHER_LSB << RESIDUE_FRAC
GATE_Q = GATE_LSB << RESIDUE_FRAC
OUT_SHIFT = RESIDUE_FRAC - OUT_FRAC
OUT_ROUND = 1 << (OUT_SHIFT - 1)
WEIGHT_SHIFT = 32 + 1 - WEIGHT_FRAC        # alpha1 (Q.32) x (2k - 15) / 2 to Q.13
SUM_SHIFT = WEIGHT_FRAC - RESIDUE_FRAC
LUT2_SHIFT = 32 - RESIDUE_FRAC             # alpha2 x 2 (2i + 1)^2 to Q.6
LUT3_SHIFT = 32                            # alpha3 x (2i + 1)^3 / 64 to Q.6

# PRECOMPUTE STATES
IDLE = -2
LOAD = -1                                  # then steps 0 to 15, then SWAP
SWAP = PRECOMPUTE_CYCLES


class Bank:
    """One bank of precomputed entries: weights alpha1 (k - 7.5) in Q.13, LUT2 and LUT3 in Q.6."""

    def __init__(self, weights, lut2, lut3):
        self.weights = np.asarray(weights, dtype=np.int64)
        self.lut2 = np.asarray(lut2, dtype=np.int64)
        self.lut3 = np.asarray(lut3, dtype=np.int64)
        if (self.weights.shape != (WEIGHT_ENTRIES,) or self.lut2.shape != (LUT2_ENTRIES,)
                or self.lut3.shape != (LUT3_ENTRIES,)):
            raise ValueError("a bank holds 16 weights, 8 LUT2 and 16 LUT3 entries")


# LUT CONTENTS
def lut2_value(index):
    """alpha2's LUT at the centre of its bin of 64 LSB12: y^2 / 512, in LSB12."""
    centre = (index + 0.5) * 64
    return centre * centre / 512


def lut3_value(index):
    """alpha3's LUT at the centre of its bin of 32 LSB12: y^3 / 512^2, in LSB12."""
    centre = (index + 0.5) * 32
    return centre ** 3 / 512 ** 2


def precompute(alpha1, alpha2, alpha3):
    """Bank entries from three coefficient words, as the forward differences produce them."""
    weights = [(alpha1 * (2 * k - 15)) >> WEIGHT_SHIFT for k in range(WEIGHT_ENTRIES)]
    lut2 = [(alpha2 * 2 * (2 * i + 1) ** 2) >> LUT2_SHIFT for i in range(LUT2_ENTRIES)]
    lut3 = [(alpha3 * (2 * i + 1) ** 3) >> LUT3_SHIFT for i in range(LUT3_ENTRIES)]
    return Bank(weights, lut2, lut3)


# CORRECTION
@numba.njit
def _correct(n, k2, k3, k4, k5, dith, weights, lut2, lut3):
    """Output word and D_LMS (Q.6) of one sample with one bank."""
    value = ((weights[k2 + 4] << 7) + (weights[k3 + 4] << 5) + (weights[k4 + 4] << 3)
             + weights[k5]) >> SUM_SHIFT
    magnitude = (-value if value < 0 else value) >> RESIDUE_FRAC
    if magnitude > MAGNITUDE_MAX:
        magnitude = MAGNITUDE_MAX
    odd = lut3[magnitude >> 5]
    if value < 0:
        odd = -odd
    corrected = value + lut2[magnitude >> 6] + odd
    dither_free = corrected + (DITHER_Q if dith else -DITHER_Q)
    total = ((SUB_RANGE_LSB * n - 7 * SUB_RANGE_LSB // 2) << RESIDUE_FRAC) + dither_free
    out = (total + OUT_ROUND) >> OUT_SHIFT
    if out > OUT_MAX:
        out = OUT_MAX
    elif out < OUT_MIN:
        out = OUT_MIN
    return out, dither_free


@numba.njit
def _correct_record(codes, dith, weights, lut2, lut3, out):
    for t in range(dith.size):
        out[t], _ = _correct(codes[t, 0], codes[t, 1], codes[t, 2], codes[t, 3], codes[t, 4],
                             dith[t], weights, lut2, lut3)


@numba.njit
def _error_record(codes, dith, weights, lut2, lut3, error):
    for t in range(dith.size):
        _, error[t] = _correct(codes[t, 0], codes[t, 1], codes[t, 2], codes[t, 3], codes[t, 4],
                               dith[t], weights, lut2, lut3)


def lms_errors(codes, dith, bank):
    """D_LMS of every sample with a fixed bank, in Q.6."""
    codes, dith = _checked(codes, dith)
    error = np.empty(dith.size, dtype=np.int64)
    _error_record(codes, dith, bank.weights, bank.lut2, bank.lut3, error)
    return error


def correct(codes, dith, bank):
    """Output words of a record with a fixed bank."""
    codes, dith = _checked(codes, dith)
    out = np.empty(dith.size, dtype=np.int64)
    _correct_record(codes, dith, bank.weights, bank.lut2, bank.lut3, out)
    return out


# ESTIMATION, AVERAGING AND BANK SWAP, CYCLE BY CYCLE
@numba.njit
def _saturate(value):
    if value > ALPHA_MAX:
        return ALPHA_MAX
    if value < ALPHA_MIN:
        return ALPHA_MIN
    return value


@numba.njit
def _run(codes, dith, alpha1_start, out, ready, coefficients, trace, snapshot_every, snapshots,
         snapshot_alphas):
    estimate = np.zeros(3, dtype=np.int64)
    estimate[0] = alpha1_start
    average = estimate.copy()
    sums = np.zeros(3, dtype=np.int64)
    used = np.zeros(3, dtype=np.int64)
    active_weights = np.zeros(WEIGHT_ENTRIES, dtype=np.int64)
    active_lut2 = np.zeros(LUT2_ENTRIES, dtype=np.int64)
    active_lut3 = np.zeros(LUT3_ENTRIES, dtype=np.int64)
    shadow_weights = np.zeros(WEIGHT_ENTRIES, dtype=np.int64)
    shadow_lut2 = np.zeros(LUT2_ENTRIES, dtype=np.int64)
    shadow_lut3 = np.zeros(LUT3_ENTRIES, dtype=np.int64)
    is_ready = 0
    samples = 0
    window = 0
    state = LOAD
    weight_acc = 0
    lut2_acc = 0
    lut2_step = 0
    lut2_rise = 0
    lut3_acc = 0
    lut3_step = 0
    lut3_rise = 0
    lut3_jerk = 0
    taken = 0

    for t in range(dith.size):
        # correction with the active bank
        word, error = _correct(codes[t, 0], codes[t, 1], codes[t, 2], codes[t, 3], codes[t, 4],
                               dith[t], active_weights, active_lut2, active_lut3)
        out[t] = word
        ready[t] = is_ready
        if trace:
            coefficients[t, :] = used

        # precompute into the shadow bank from the held average, one entry of each table a
        # cycle, then swap in one cycle
        a1 = average[0]
        a2 = average[1]
        a3 = average[2]
        if state == LOAD:
            weight_acc = a1 - (a1 << 4)
            lut2_acc = a2 << 1
            lut2_step = a2 << 4
            lut2_rise = a2 << 4
            lut3_acc = a3
            lut3_step = (a3 << 4) + (a3 << 3) + (a3 << 1)
            lut3_rise = (a3 << 6) + (a3 << 3)
            lut3_jerk = (a3 << 5) + (a3 << 4)
            next_state = 0
        elif state == SWAP:
            active_weights[:] = shadow_weights
            active_lut2[:] = shadow_lut2
            active_lut3[:] = shadow_lut3
            used[0] = a1
            used[1] = a2
            used[2] = a3
            is_ready = 1
            next_state = IDLE
        elif state >= 0:
            shadow_weights[state] = weight_acc >> WEIGHT_SHIFT
            weight_acc += a1 << 1
            if state < LUT2_ENTRIES:
                shadow_lut2[state] = lut2_acc >> LUT2_SHIFT
                lut2_acc += lut2_step
                lut2_step += lut2_rise
            shadow_lut3[state] = lut3_acc >> LUT3_SHIFT
            lut3_acc += lut3_step
            lut3_step += lut3_rise
            lut3_rise += lut3_jerk
            next_state = state + 1
        else:
            next_state = IDLE

        # averaging over the window, from the estimates before this sample's update
        if window == WINDOW - 1:
            for j in range(3):
                average[j] = (sums[j] + estimate[j]) >> AVERAGE_SHIFT
                sums[j] = 0
            next_state = LOAD
        else:
            for j in range(3):
                sums[j] += estimate[j]
        window = (window + 1) % WINDOW
        state = next_state

        # sign LMS on the dither, the error keeping its value (the letter's equations 3 and 5).
        # alpha2 and alpha3 wait for the slow gear: while alpha1 converges from a gain error of
        # up to 16%, its large error would push alpha3 along the weak alpha1-alpha3 direction,
        # from where it takes longer than the whole run to come back.
        shift = STEP_FAST_SHIFT if samples < FAST_SAMPLES else STEP_SLOW_SHIFT
        step_size = error << shift
        # the dither enters the residue with a minus sign, so dith = 1 has D_d = -1
        if dith[t]:
            estimate[0] = _saturate(estimate[0] + step_size)
        else:
            estimate[0] = _saturate(estimate[0] - step_size)
        if samples == FAST_SAMPLES and (error > GATE_Q or error < -GATE_Q):
            magnitude_step = (-error if error < 0 else error) << shift
            if dith[t]:
                estimate[1] = _saturate(estimate[1] + magnitude_step)
                estimate[2] = _saturate(estimate[2] + step_size)
            else:
                estimate[1] = _saturate(estimate[1] - magnitude_step)
                estimate[2] = _saturate(estimate[2] - step_size)
        if samples < FAST_SAMPLES:
            samples += 1

        if snapshot_every > 0 and (t + 1) % snapshot_every == 0:
            snapshots[taken, :WEIGHT_ENTRIES] = active_weights
            snapshots[taken, WEIGHT_ENTRIES:WEIGHT_ENTRIES + LUT2_ENTRIES] = active_lut2
            snapshots[taken, WEIGHT_ENTRIES + LUT2_ENTRIES:] = active_lut3
            snapshot_alphas[taken, :3] = used
            snapshot_alphas[taken, 3:] = estimate
            taken += 1
    return taken


def _checked(codes, dith):
    codes = np.ascontiguousarray(codes, dtype=np.int64)
    dith = np.ascontiguousarray(dith, dtype=np.int64)
    if codes.ndim != 2 or codes.shape[1] != 5 or dith.shape != (codes.shape[0],):
        raise ValueError("codes must be (N, 5) and the dither N bits")
    if np.any(codes[:, :4] < 0) or np.any(codes[:, :4] > 7):
        raise ValueError("n, k2, k3 and k4 must be 0 to 7")
    if np.any(codes[:, 4] < 0) or np.any(codes[:, 4] > 15):
        raise ValueError("k5 must be 0 to 15")
    if not np.all((dith == 0) | (dith == 1)):
        raise ValueError("dither bits must be 0 or 1")
    return codes, dith


class Run:
    """Outputs of a calibration run: words, ready, coefficients and bank snapshots."""

    def __init__(self, out, ready, coefficients, snapshots, snapshot_alphas, snapshot_every):
        self.out = out
        self.ready = ready
        self.coefficients = coefficients
        self.snapshot_every = snapshot_every
        self.banks = [Bank(row[:WEIGHT_ENTRIES], row[WEIGHT_ENTRIES:WEIGHT_ENTRIES + LUT2_ENTRIES],
                           row[WEIGHT_ENTRIES + LUT2_ENTRIES:]) for row in snapshots]
        self.used = snapshot_alphas[:, :3]
        self.estimates = snapshot_alphas[:, 3:]


def calibrate(codes, dith, alpha1_start, snapshot_every=0, trace=False):
    """Run the calibration over a record, cycle by cycle, as rtl/nempipe_cal.sv does.

    snapshot_every > 0 keeps the active bank and the coefficients after every such number of
    samples, for SNDR against time. trace keeps the coefficients in use every cycle.
    """
    codes, dith = _checked(codes, dith)
    count = dith.size
    out = np.empty(count, dtype=np.int64)
    ready = np.empty(count, dtype=np.int64)
    coefficients = np.empty((count if trace else 1, 3), dtype=np.int64)
    taken = count // snapshot_every if snapshot_every > 0 else 0
    snapshots = np.empty((taken, WEIGHT_ENTRIES + LUT2_ENTRIES + LUT3_ENTRIES), dtype=np.int64)
    snapshot_alphas = np.empty((taken, 6), dtype=np.int64)
    _run(codes, dith, int(alpha1_start), out, ready, coefficients, trace, snapshot_every,
         snapshots, snapshot_alphas)
    return Run(out, ready, coefficients if trace else None, snapshots, snapshot_alphas,
               snapshot_every)
