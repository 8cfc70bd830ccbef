from dataclasses import dataclass, field

import numba
import numpy as np

from .formats import LSB12_V

# LEVELS (differential volts)
FULL_SCALE_V = 0.6
SUB_RANGE_V = 0.15
DAC_STEP_V = 0.075
DITHER_V = 0.01875

# BACK END: three 8-level gain-4 stages and a 4-bit flash, in LSB12 at the stage input
BACKEND_LSB_V = 4 * LSB12_V
BACKEND_STEP = 128.0
BACKEND_GAIN = 4.0
FLASH_STEP = 64.0


@dataclass
class StageParameters:
    """Block figures that set the stage model at one corner, in volts."""

    a1: float                       # amplifier cubic on its differential input
    a2: float
    a3: float
    beta: float                     # top-plate step over (vin - DAC - dither)
    dac_levels_v: tuple             # DAC level for n = 0 to 7, offsets included
    dither_v: float                 # dith = 1 adds this to the DAC, dith = 0 subtracts it
    trips_v: tuple                  # comparator trips, k = 1 to 7
    noise_v: float = 0.0            # input-referred rms
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.dac_levels_v = tuple(float(level) for level in self.dac_levels_v)
        self.trips_v = tuple(float(trip) for trip in self.trips_v)
        if len(self.dac_levels_v) != 8 or len(self.trips_v) != 7:
            raise ValueError("the stage needs 8 DAC levels and 7 trips")
        values = [self.a1, self.a2, self.a3, self.beta, self.dither_v, self.noise_v,
                  *self.dac_levels_v, *self.trips_v]
        if not all(np.isfinite(value) for value in values):
            raise ValueError("stage parameters must be finite")
        if self.a1 >= 0 or self.beta <= 0:
            raise ValueError("the amplifier inverts (a1 < 0) and beta is positive")
        # a dither step of any size or sign is a stage that the calibration must cope with
        if self.noise_v < 0:
            raise ValueError("noise must not be negative")

    @property
    def gain(self):
        return -self.a1 * self.beta


def ideal_parameters(gain=4.0, hd2_ratio=0.0, hd3_ratio=0.0, beta=0.86, noise_v=0.0):
    """An ideal stage: exact levels and trips, a2/a1 and a3/a1 given in 1/V and 1/V^2."""
    a1 = -gain / beta
    return StageParameters(
        a1=a1, a2=hd2_ratio * a1, a3=hd3_ratio * a1, beta=beta,
        dac_levels_v=[(2 * n - 7) * DAC_STEP_V for n in range(8)], dither_v=DITHER_V,
        trips_v=[(k - 4) * SUB_RANGE_V for k in range(1, 8)], noise_v=noise_v,
        sources={"all": "ideal"})


def residue_volts(vin, n, dith, params):
    """The amplifier's cubic applied to the top-plate step, -beta (vin - DAC - dither)."""
    vin = np.asarray(vin, dtype=float)
    n = np.asarray(n, dtype=int)
    dith = np.asarray(dith, dtype=int)
    if vin.shape != n.shape or vin.shape != dith.shape:
        raise ValueError("input, code and dither must be the same length")
    if n.size and (n.min() < 0 or n.max() > 7):
        raise ValueError("codes must be 0 to 7")
    if not np.all((dith == 0) | (dith == 1)):
        raise ValueError("dither bits must be 0 or 1")
    levels = np.asarray(params.dac_levels_v)
    step = -params.beta * (vin - levels[n] - np.where(dith == 1, params.dither_v, -params.dither_v))
    return params.a1 * step + params.a2 * step ** 2 + params.a3 * step ** 3


@numba.njit
def _flash(value, step):
    count = 0
    for k in range(1, 8):
        if value > (k - 4) * step:
            count += 1
    return count


@numba.njit
def _convert(vin, dith, noise, trips, levels, dither_v, beta, a1, a2, a3, codes, residue):
    for i in range(vin.size):
        sampled = vin[i] + noise[i]
        n = 0
        for k in range(7):
            if sampled > trips[k]:
                n += 1
        dither = dither_v if dith[i] else -dither_v
        step = -beta * (sampled - levels[n] - dither)
        out = a1 * step + a2 * step * step + a3 * step * step * step
        residue[i] = out

        # ideal back end, each stage re-centred on its decision and multiplied by 4
        value = out / BACKEND_LSB_V
        codes[i, 0] = n
        for stage in range(1, 4):
            k = _flash(value, BACKEND_STEP)
            codes[i, stage] = k
            value = BACKEND_GAIN * (value - BACKEND_STEP * (k - 3.5))
        k5 = int(np.floor(value / FLASH_STEP + 8.0))
        codes[i, 4] = min(max(k5, 0), 15)


def convert(vin, dith, params, seed=None):
    """Stage and back end on a record of inputs (volts) and dither bits.

    Returns the codes as an (N, 5) integer array of n, k2, k3, k4, k5 and the residue in volts.
    Input noise is drawn from a seeded generator when the parameters carry any.
    """
    vin = np.ascontiguousarray(vin, dtype=np.float64)
    dith = np.ascontiguousarray(dith, dtype=np.int64)
    if vin.ndim != 1 or dith.shape != vin.shape:
        raise ValueError("input and dither must be 1-D and the same length")
    if not np.all(np.isfinite(vin)):
        raise ValueError("input holds NaN or infinity")
    if not np.all((dith == 0) | (dith == 1)):
        raise ValueError("dither bits must be 0 or 1")
    if params.noise_v > 0:
        if seed is None:
            raise ValueError("a noisy stage needs a seed")
        noise = np.random.default_rng(seed).normal(0.0, params.noise_v, vin.size)
    else:
        noise = np.zeros(vin.size)
    codes = np.empty((vin.size, 5), dtype=np.int64)
    residue = np.empty(vin.size)
    _convert(vin, dith, noise, np.asarray(params.trips_v), np.asarray(params.dac_levels_v),
             params.dither_v, params.beta, params.a1, params.a2, params.a3, codes, residue)
    return codes, residue


def backend_value(codes):
    """D_RES in LSB12 from k2 to k5."""
    codes = np.asarray(codes)
    return (128.0 * (codes[:, 1] - 3.5) + 32.0 * (codes[:, 2] - 3.5) + 8.0 * (codes[:, 3] - 3.5)
            + (codes[:, 4] - 7.5))
