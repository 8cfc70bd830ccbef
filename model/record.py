import argparse
from pathlib import Path

import numpy as np

from .calibration import calibrate
from .dither import dither_bits
from .formats import last_gear_start, to_alpha
from .stage import DAC_STEP_V, DITHER_V, SUB_RANGE_V, StageParameters, convert

# A stage at the high end of the gain spread with the comp_error limit on its trips, started from
# alpha1 = 4/3.5, so that the LUT index saturates at 511 and every change of gear and many
# precomputes pass.
GAIN = 4.45
BETA = 0.86
HD2_RATIO = 0.04                 # a2/a1, 1/V
HD3_RATIO = 2.0                  # a3/a1, 1/V^2
TRIP_ERROR_V = 0.030
NOISE_V = 190e-6
START = 4 / 3.5
SAMPLES = last_gear_start() + 8192
TONE_HZ = 0.9871e6
AMPLITUDE_V = 0.6 * 10 ** (-0.5 / 20)
SEED = 11

COLUMNS = "n dith k2 k3 k4 k5 dout ready alpha1 alpha2 alpha3"


def record_stage():
    a1 = -GAIN / BETA
    trips = [(k - 4) * SUB_RANGE_V + (TRIP_ERROR_V if k % 2 else -TRIP_ERROR_V)
             for k in range(1, 8)]
    return StageParameters(
        a1=a1, a2=HD2_RATIO * a1, a3=HD3_RATIO * a1, beta=BETA,
        dac_levels_v=[(2 * n - 7) * DAC_STEP_V for n in range(8)], dither_v=DITHER_V,
        trips_v=trips, noise_v=NOISE_V, sources={"all": "record stage"})


def make_record(samples=SAMPLES):
    time = np.arange(samples) / 10e6
    vin = AMPLITUDE_V * np.sin(2 * np.pi * TONE_HZ * time)
    dith = dither_bits(samples)
    codes, _ = convert(vin, dith, record_stage(), seed=SEED)
    start = to_alpha(START)
    run = calibrate(codes, dith, start, trace=True)
    return start, codes, dith, run


def write_record(path, samples=SAMPLES):
    start, codes, dith, run = make_record(samples)
    table = np.column_stack([codes[:, 0], dith, codes[:, 1:], run.out, run.ready, run.coefficients])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# written by model/record.py: alpha1_start then {samples} samples\n")
        handle.write(f"# {COLUMNS}\n")
        handle.write(f"# samples {last_gear_start()} on are in the last gear\n")
        handle.write(f"{start}\n")
        np.savetxt(handle, table, fmt="%d")
    return path


def main():
    parser = argparse.ArgumentParser(description="Write the calibration record for the RTL bench.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args()
    if arguments.samples < 1:
        parser.error("--samples must be at least 1")
    write_record(arguments.out, arguments.samples)


if __name__ == "__main__":
    main()
