import numba
import numpy as np

from .formats import (ALPHA1_BITS, ALPHA1_SHIFTS, ALPHA2_SHIFTS, ALPHA3_GATE_LSB, ALPHA3_SHIFTS,
                      ALPHA23_BITS, AVERAGE1_DROP, AVERAGE1_FRAC, AVERAGE23_DROP, AVERAGE23_FRAC,
                      AVERAGE_SHIFT, DITHER_LSB, FEED_SHIFT, GATE_LSB, GEAR_BLOCK_SHIFT, GEAR_BLOCKS,
                      LAST_STEP, LUT2_ENTRIES, LUT2_LOAD_STEP, LUT3_ENTRIES, LUT3_LOAD_STEP,
                      MAGNITUDE_MAX, OUT_BITS, OUT_FRAC, PRECOMPUTE_PERIOD, RESIDUE_FRAC,
                      STORED_WEIGHTS, SUB_RANGE_LSB, WEIGHT_FRAC, WEIGHT_LOAD_STEP, WINDOW)

ALPHA1_MAX = (1 << (ALPHA1_BITS - 1)) - 1
ALPHA1_MIN = -(1 << (ALPHA1_BITS - 1))
ALPHA23_MAX = (1 << (ALPHA23_BITS - 1)) - 1
ALPHA23_MIN = -(1 << (ALPHA23_BITS - 1))
OUT_MAX = (1 << (OUT_BITS - 1)) - 1
OUT_MIN = -(1 << (OUT_BITS - 1))
DITHER_Q = DITHER_LSB << RESIDUE_FRAC
GATE_Q = GATE_LSB << RESIDUE_FRAC
ALPHA3_GATE_Q = ALPHA3_GATE_LSB << RESIDUE_FRAC
OUT_SHIFT = RESIDUE_FRAC - OUT_FRAC
OUT_ROUND = 1 << (OUT_SHIFT - 1)
SUM_SHIFT = WEIGHT_FRAC - RESIDUE_FRAC

# GEARS
IDLE = -128                     # gear table entry of a coefficient that does not update yet


def _gear_table(shifts):
    """A coefficient's shift for each gear block, the last entry repeated to the last block."""
    table = [IDLE if shift is None else shift for shift in shifts]
    return np.array(table + table[-1:] * (GEAR_BLOCKS + 1 - len(table)), dtype=np.int64)


GEARS = np.stack([_gear_table(ALPHA1_SHIFTS), _gear_table(ALPHA2_SHIFTS), _gear_table(ALPHA3_SHIFTS)])

# Entry scales on the averages: alpha1 (j + 1/2) in Q.13 is a1 (2j + 1) >> 4, alpha2 x 2y^2/512
# at the bin centres in Q.6 is a2 (2i + 1)^2 >> 8 and alpha3 x y^3/512^2 is a3 (2i + 1)^3 >> 15.
WEIGHT_SHIFT = AVERAGE1_FRAC + 1 - WEIGHT_FRAC
LUT2_SHIFT = AVERAGE23_FRAC - 1 - RESIDUE_FRAC
LUT3_SHIFT = AVERAGE23_FRAC


class Bank:
    """The bank: weights alpha1 (k - 7.5) for k = 8 to 15 in Q.13, LUT2 and LUT3 in Q.6."""

    def __init__(self, weights, lut2, lut3):
        self.weights = np.asarray(weights, dtype=np.int64)
        self.lut2 = np.asarray(lut2, dtype=np.int64)
        self.lut3 = np.asarray(lut3, dtype=np.int64)
        if (self.weights.shape != (STORED_WEIGHTS,) or self.lut2.shape != (LUT2_ENTRIES,)
                or self.lut3.shape != (LUT3_ENTRIES,)):
            raise ValueError("a bank holds 8 weights, 8 LUT2 and 16 LUT3 entries")

    def weight(self, k):
        """alpha1 (k - 7.5) as the correction reads it, k = 0 to 15."""
        return int(_weight(self.weights, k))


# LUT CONTENTS
def lut2_value(index):
    """alpha2's LUT at the centre of its bin of 64 LSB12: y^2 / 512, in LSB12."""
    centre = (index + 0.5) * 64
    return centre * centre / 512


def lut3_value(index):
    """alpha3's LUT at the centre of its bin of 32 LSB12: y^3 / 512^2, in LSB12."""
    centre = (index + 0.5) * 32
    return centre ** 3 / 512 ** 2


def averages(alpha1, alpha2, alpha3):
    """Coefficient words in Q.32 cut to the bits that the precompute consumes."""
    if not (ALPHA1_MIN <= alpha1 <= ALPHA1_MAX and ALPHA23_MIN <= alpha2 <= ALPHA23_MAX
            and ALPHA23_MIN <= alpha3 <= ALPHA23_MAX):
        raise ValueError("alpha1 must lie within +-2 and alpha2 and alpha3 within +-1/4")
    return alpha1 >> AVERAGE1_DROP, alpha2 >> AVERAGE23_DROP, alpha3 >> AVERAGE23_DROP


def precompute(alpha1, alpha2, alpha3):
    """The bank that the precompute builds from three coefficient words in Q.32."""
    a1, a2, a3 = averages(alpha1, alpha2, alpha3)
    weights = [(a1 * (2 * j + 1)) >> WEIGHT_SHIFT for j in range(STORED_WEIGHTS)]
    lut2 = [(a2 * (2 * i + 1) ** 2) >> LUT2_SHIFT for i in range(LUT2_ENTRIES)]
    lut3 = [(a3 * (2 * i + 1) ** 3) >> LUT3_SHIFT for i in range(LUT3_ENTRIES)]
    return Bank(weights, lut2, lut3)


# CORRECTION
@numba.njit
def _weight(weights, k):
    """Entries below k = 8 are the one's complement of their mirror, -alpha1 (7.5 - k) - 1 LSB."""
    if k >= STORED_WEIGHTS:
        return weights[k - STORED_WEIGHTS]
    return ~weights[STORED_WEIGHTS - 1 - k]


@numba.njit
def _correct(n, k2, k3, k4, k5, dith, weights, lut2, lut3):
    """Output word and D_LMS (Q.6) of one sample with one bank."""
    value = ((_weight(weights, k2 + 4) << 7) + (_weight(weights, k3 + 4) << 5)
             + (_weight(weights, k4 + 4) << 3) + _weight(weights, k5)) >> SUM_SHIFT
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


@numba.njit
def _mean_updates(codes, dith, weights, lut2, lut3, gears, block):
    total = np.zeros(3)
    move = np.zeros(3, dtype=np.int64)
    for t in range(dith.size):
        _, error = _correct(codes[t, 0], codes[t, 1], codes[t, 2], codes[t, 3], codes[t, 4],
                            dith[t], weights, lut2, lut3)
        move[:] = 0
        _update(move, error, dith[t], gears, block)
        total += move
    return total / dith.size


def mean_updates(codes, dith, bank, updates=0):
    """Mean move of each estimate per sample with a fixed bank, in Q.32, at the gears in force
    after a number of updates. alpha1's includes its share of alpha3's steps."""
    codes, dith = _checked(codes, dith)
    block = min(updates >> GEAR_BLOCK_SHIFT, GEAR_BLOCKS)
    return _mean_updates(codes, dith, bank.weights, bank.lut2, bank.lut3, GEARS, block)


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


# ESTIMATION, AVERAGING AND PRECOMPUTE, CYCLE BY CYCLE
@numba.njit
def _saturate(value, low, high):
    if value > high:
        return high
    if value < low:
        return low
    return value


@numba.njit
def _step(error, shift):
    return error << shift if shift >= 0 else error >> -shift


@numba.njit
def _update(estimate, error, dith, gears, block):
    """One sample's update of the three estimates in place.

    The dither enters the residue with a minus sign, so dith = 1 moves an estimate up. alpha2 moves
    by the step's magnitude (equation 5). alpha3's step is also taken off alpha1, shifted down.
    """
    magnitude = -error if error < 0 else error
    direction = 1 if dith else -1

    shift = gears[0, block]
    move1 = direction * _step(error, shift)

    shift = gears[1, block]
    if shift != IDLE and magnitude > GATE_Q:
        estimate[1] = _saturate(estimate[1] + direction * _step(magnitude, shift),
                                ALPHA23_MIN, ALPHA23_MAX)

    shift = gears[2, block]
    if shift != IDLE and magnitude > ALPHA3_GATE_Q:
        move3 = direction * _step(error, shift)
        estimate[2] = _saturate(estimate[2] + move3, ALPHA23_MIN, ALPHA23_MAX)
        move1 -= move3 >> FEED_SHIFT

    estimate[0] = _saturate(estimate[0] + move1, ALPHA1_MIN, ALPHA1_MAX)


@numba.njit
def _run(codes, dith, alpha1_start, gears, out, ready, coefficients, trace, snapshot_every, snapshots,
         snapshot_alphas):
    estimate = np.zeros(3, dtype=np.int64)
    estimate[0] = _saturate(alpha1_start, ALPHA1_MIN, ALPHA1_MAX)
    drop = np.array([AVERAGE1_DROP, AVERAGE23_DROP, AVERAGE23_DROP], dtype=np.int64)
    average = estimate >> drop
    sums = np.zeros(3, dtype=np.int64)
    weights = np.zeros(STORED_WEIGHTS, dtype=np.int64)
    lut2 = np.zeros(LUT2_ENTRIES, dtype=np.int64)
    lut3 = np.zeros(LUT3_ENTRIES, dtype=np.int64)
    filled = 0
    updates = 0
    window = 0
    acc = 0
    acc_step = 0
    acc_rise = 0
    acc_jerk = 0
    taken = 0

    for t in range(dith.size):
        # correction with the bank as it stands; the output waits for a complete bank
        word, error = _correct(codes[t, 0], codes[t, 1], codes[t, 2], codes[t, 3], codes[t, 4],
                               dith[t], weights, lut2, lut3)
        out[t] = word if filled else 0
        ready[t] = filled

        # precompute in place from the held averages: the weights, LUT2 and LUT3 in turn, each
        # loaded and then written one entry a step. The correction reads a bank that is part old
        # and part new until the last entry lands.
        a1 = average[0]
        a2 = average[1]
        a3 = average[2]
        if window % PRECOMPUTE_PERIOD == 0 and window // PRECOMPUTE_PERIOD <= LAST_STEP:
            step = window // PRECOMPUTE_PERIOD
            if step == WEIGHT_LOAD_STEP:
                acc, acc_step, acc_rise, acc_jerk = a1, a1 << 1, 0, 0
            elif step == LUT2_LOAD_STEP:
                acc, acc_step, acc_rise, acc_jerk = a2, a2 << 3, a2 << 3, 0
            elif step == LUT3_LOAD_STEP:
                acc = a3
                acc_step = (a3 << 4) + (a3 << 3) + (a3 << 1)
                acc_rise = (a3 << 6) + (a3 << 3)
                acc_jerk = (a3 << 5) + (a3 << 4)
            else:
                if step < LUT2_LOAD_STEP:
                    weights[step - WEIGHT_LOAD_STEP - 1] = acc >> WEIGHT_SHIFT
                elif step < LUT3_LOAD_STEP:
                    lut2[step - LUT2_LOAD_STEP - 1] = acc >> LUT2_SHIFT
                else:
                    lut3[step - LUT3_LOAD_STEP - 1] = acc >> LUT3_SHIFT
                acc += acc_step
                acc_step += acc_rise
                acc_rise += acc_jerk
                if step == LAST_STEP:
                    filled = 1

        # averages over the window of the estimates before this sample's update, each cut to
        # the average's LSB before the sum
        for j in range(3):
            term = estimate[j] >> drop[j]
            sums[j] = term if window == 0 else sums[j] + term
            if window == WINDOW - 1:
                average[j] = sums[j] >> AVERAGE_SHIFT
        window = (window + 1) % WINDOW
        if trace:
            coefficients[t, :] = average << drop

        # sign LMS on the dither, the error keeping its value (the letter's equations 3 and 5),
        # from the first complete bank on
        if ready[t]:
            _update(estimate, error, dith[t], gears, min(updates >> GEAR_BLOCK_SHIFT, GEAR_BLOCKS))
            updates += 1

        if snapshot_every > 0 and (t + 1) % snapshot_every == 0:
            snapshots[taken, :STORED_WEIGHTS] = weights
            snapshots[taken, STORED_WEIGHTS:STORED_WEIGHTS + LUT2_ENTRIES] = lut2
            snapshots[taken, STORED_WEIGHTS + LUT2_ENTRIES:] = lut3
            snapshot_alphas[taken, :3] = average << drop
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
        self.banks = [Bank(row[:STORED_WEIGHTS], row[STORED_WEIGHTS:STORED_WEIGHTS + LUT2_ENTRIES],
                           row[STORED_WEIGHTS + LUT2_ENTRIES:]) for row in snapshots]
        self.used = snapshot_alphas[:, :3]
        self.estimates = snapshot_alphas[:, 3:]


def calibrate(codes, dith, alpha1_start, snapshot_every=0, trace=False):
    """Run the calibration over a record, cycle by cycle, as rtl/nempipe_cal.sv does.

    snapshot_every > 0 keeps the bank and the coefficients after every such number of samples,
    for SNDR against time. trace keeps the coefficient outputs of every cycle.
    """
    codes, dith = _checked(codes, dith)
    count = dith.size
    out = np.empty(count, dtype=np.int64)
    ready = np.empty(count, dtype=np.int64)
    coefficients = np.empty((count if trace else 1, 3), dtype=np.int64)
    taken = count // snapshot_every if snapshot_every > 0 else 0
    snapshots = np.empty((taken, STORED_WEIGHTS + LUT2_ENTRIES + LUT3_ENTRIES), dtype=np.int64)
    snapshot_alphas = np.empty((taken, 6), dtype=np.int64)
    _run(codes, dith, int(alpha1_start), GEARS, out, ready, coefficients, trace, snapshot_every,
         snapshots, snapshot_alphas)
    return Run(out, ready, coefficients if trace else None, snapshots, snapshot_alphas,
               snapshot_every)
