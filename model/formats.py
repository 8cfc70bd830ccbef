# Word widths and fixed-point scales shared by the model and rtl/nempipe_cal.sv

# LEVELS
LSB12_V = 1.2 / 4096
SUB_RANGE_LSB = 512
DITHER_LSB = 64
RESIDUE_FULL_SCALE_LSB = 1024           # back-end word, -512 to +512 at gain 4

# CODES
STAGE_CODES = 8                         # n, k2, k3, k4: 3 bits
FLASH_CODES = 16                        # k5: 4 bits

# COEFFICIENTS: signed, 2 integer bits and 32 fractional bits
ALPHA_BITS = 35
ALPHA_FRAC = 32

# RESIDUE PATH: signed LSB12 with 6 fractional bits. Entries and sums are sized for any
# coefficient that the saturating estimators can hold (+-4), so no word can wrap.
RESIDUE_FRAC = 6
WEIGHT_FRAC = 13                        # weights are shifted up by as much as 7 before the sum
WEIGHT_BITS = 19                        # alpha1 (k - 7.5), up to 4 x 7.5 LSB12
SUM_BITS = 28                           # alpha1 x D_RES in Q.13, before it drops to Q.6
MAGNITUDE_BITS = 9                      # LUT index source, saturating at 511
MAGNITUDE_MAX = (1 << MAGNITUDE_BITS) - 1
LUT2_INDEX_BITS = 3
LUT3_INDEX_BITS = 4
LUT_BITS = 18                           # one alpha2 or alpha3 entry, up to 4 x 465.5 LSB12

# OUTPUT: signed LSB12 with 2 fractional bits, saturating
OUT_FRAC = 2
OUT_BITS = 14

# ESTIMATION: alpha1 alone at mu = 2^-23 for the first 2^19 samples, then all three at 2^-26
GATE_LSB = 64                           # alpha2 and alpha3 update above this dither-free residue
STEP_FAST_SHIFT = 3                     # D_LMS (Q.6) << 3 in Q.32 units is 2^-23 x D_LMS
STEP_SLOW_SHIFT = 0
FAST_SAMPLES = 1 << 19

# AVERAGING AND BANK
AVERAGE_SHIFT = 6                       # N = 64 samples a window
WINDOW = 1 << AVERAGE_SHIFT
WEIGHT_ENTRIES = 16                     # alpha1 x (k - 7.5), k = 0 to 15
LUT2_ENTRIES = 1 << LUT2_INDEX_BITS
LUT3_ENTRIES = 1 << LUT3_INDEX_BITS
PRECOMPUTE_CYCLES = 16


def to_alpha(value):
    """Nearest coefficient word to a real value."""
    word = round(value * (1 << ALPHA_FRAC))
    limit = 1 << (ALPHA_BITS - 1)
    if not -limit <= word < limit:
        raise ValueError(f"{value} does not fit a {ALPHA_BITS}-bit coefficient")
    return word


def from_alpha(word):
    return word / (1 << ALPHA_FRAC)
