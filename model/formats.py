# Word widths and fixed-point scales shared by the model and rtl/nempipe_cal.sv

# LEVELS
LSB12_V = 1.2 / 4096
SUB_RANGE_LSB = 512
DITHER_LSB = 64
RESIDUE_FULL_SCALE_LSB = 1024           # back-end word, -512 to +512 at gain 4

# CODES
STAGE_CODES = 8                         # n, k2, k3, k4: 3 bits
FLASH_CODES = 16                        # k5: 4 bits

# COEFFICIENT PORTS: alpha1_start and the alpha outputs, signed Q.32
ALPHA_BITS = 35
ALPHA_FRAC = 32

# ESTIMATORS: signed Q.32, saturating at their word limits. The LSB is the slow step's
# increment (one Q.6 unit of D_LMS at 2^-26), so the words are trimmed at the top only.
ALPHA1_BITS = 34                        # +-2 holds 4/G for any stage gain above 2
ALPHA23_BITS = 31                       # +-1/4; the limit stages need +-0.022 and +-0.076

# AVERAGES: only the bits that the precompute consumes. One LSB of an average moves a
# weight by at most 7.5 x 2^13 x 2^-16 = 0.94 LSB, a LUT2 entry by 225 x 128 x 2^-15 = 0.88 LSB
# and a LUT3 entry by 31^3 x 2^-15 = 0.91 LSB.
AVERAGE1_FRAC = 16
AVERAGE23_FRAC = 15
AVERAGE1_DROP = ALPHA_FRAC - AVERAGE1_FRAC
AVERAGE23_DROP = ALPHA_FRAC - AVERAGE23_FRAC
AVERAGE1_BITS = ALPHA1_BITS - AVERAGE1_DROP       # 18
AVERAGE23_BITS = ALPHA23_BITS - AVERAGE23_DROP    # 14

# RESIDUE PATH: signed LSB12 with 6 fractional bits
RESIDUE_FRAC = 6
WEIGHT_FRAC = 13                        # weights are shifted up by as much as 7 before the sum
WEIGHT_BITS = 18                        # alpha1 (k - 7.5) below 2 x 7.5 LSB12
LUT_BITS = 14                           # alpha2 2y^2/512 and alpha3 y^3/512^2 below 116.4 LSB12
SUM_BITS = 26                           # 169 weights' worth, before the sum drops to Q.6
VALUE_BITS = 19                         # residue, corrected residue and D_LMS in Q.6
MAGNITUDE_BITS = 9                      # LUT index source, saturating at 511
MAGNITUDE_MAX = (1 << MAGNITUDE_BITS) - 1
LUT2_INDEX_BITS = 3
LUT3_INDEX_BITS = 4

# OUTPUT: signed LSB12 with 2 fractional bits, saturating
OUT_FRAC = 2
OUT_BITS = 14

# ESTIMATION
# alpha1 takes every sample, alpha2 the samples above GATE_LSB and alpha3 those above ALPHA3_GATE_LSB,
# where the residue's density ends and alpha3's drive is furthest from parallel to alpha1's. Each
# alpha3 step is also taken off alpha1, shifted by FEED_SHIFT, so that alpha1 follows the change of
# mean slope that alpha3 makes instead of relearning it.
GATE_LSB = 64                           # dither-free residue, 1/16 of the residue word's full scale
ALPHA3_GATE_LSB = 224
FEED_SHIFT = 2                          # 3 alpha1 E[y^2] / 512^2 is near 1/4 for a busy residue

# GEARS: step shifts by gear block, a block being 2^17 updates; the last entry holds from then on.
# A shift s is D_LMS (Q.6) << s in Q.32 units, 2^(s - 26) x D_LMS; a negative one drops bits.
GEAR_BLOCK_SHIFT = 17
ALPHA1_SHIFTS = (5, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 1, 0, 0, -1, -1, -2)
ALPHA2_SHIFTS = (4, 4, 2, 2, 2, 2, 1, 1, 1, 1, 1, 1, 0)
ALPHA3_SHIFTS = (None, None, 5, 5, 5, 5, 3, 3, 3, 3, 1, 1, 0)
GEAR_BLOCKS = max(len(ALPHA1_SHIFTS), len(ALPHA2_SHIFTS), len(ALPHA3_SHIFTS)) - 1
LAST_GEAR_UPDATES = GEAR_BLOCKS << GEAR_BLOCK_SHIFT    # updates before the last gear, 2^21
STEP_MAX_SHIFT = max(shift for shift in ALPHA1_SHIFTS + ALPHA2_SHIFTS + ALPHA3_SHIFTS
                     if shift is not None)

# AVERAGING AND BANK
AVERAGE_SHIFT = 6                       # N = 64 samples a window
WINDOW = 1 << AVERAGE_SHIFT
WEIGHT_ENTRIES = 16                     # alpha1 (k - 7.5), k = 0 to 15
STORED_WEIGHTS = WEIGHT_ENTRIES // 2    # k = 8 to 15; k = 0 to 7 read their one's complement
LUT2_ENTRIES = 1 << LUT2_INDEX_BITS
LUT3_ENTRIES = 1 << LUT3_INDEX_BITS

# PRECOMPUTE: the weights, LUT2 and LUT3 in turn, each after its own load step
WEIGHT_LOAD_STEP = 0
LUT2_LOAD_STEP = WEIGHT_LOAD_STEP + STORED_WEIGHTS + 1
LUT3_LOAD_STEP = LUT2_LOAD_STEP + LUT2_ENTRIES + 1
LAST_STEP = LUT3_LOAD_STEP + LUT3_ENTRIES
PRECOMPUTE_STEPS = LAST_STEP + 1
PRECOMPUTE_PERIOD = 1                   # window counts between steps

if PRECOMPUTE_STEPS * PRECOMPUTE_PERIOD > WINDOW - 2:
    raise ValueError("the precompute does not finish within the averaging window")


# The estimators update from the first filled bank on, one update a sample, and the gears count
# updates, so the last gear starts this many samples after reset.
LAST_GEAR_START = PRECOMPUTE_STEPS * PRECOMPUTE_PERIOD + LAST_GEAR_UPDATES


def last_gear_start():
    """Index of the first record sample in the last gear of every coefficient."""
    return LAST_GEAR_START


def gear_shifts(updates):
    """Step shifts of alpha1, alpha2 and alpha3 after a number of updates; None where one waits."""
    if updates < 0:
        raise ValueError("a count of updates is never negative")
    block = min(updates >> GEAR_BLOCK_SHIFT, GEAR_BLOCKS)
    return tuple(shifts[min(block, len(shifts) - 1)]
                 for shifts in (ALPHA1_SHIFTS, ALPHA2_SHIFTS, ALPHA3_SHIFTS))


def to_alpha(value):
    """Nearest coefficient word to a real value."""
    word = round(value * (1 << ALPHA_FRAC))
    limit = 1 << (ALPHA_BITS - 1)
    if not -limit <= word < limit:
        raise ValueError(f"{value} does not fit a {ALPHA_BITS}-bit coefficient")
    return word


def from_alpha(word):
    return word / (1 << ALPHA_FRAC)
