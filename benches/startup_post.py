import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import settling, spicedata, stage  # noqa: E402

IREF_ON_S = 10e-9
FIRST_RUN = 60               # conversions before the pause
RESTART_CYCLE = 110          # first conversion after the pause
SECOND_RUN = 20
SETTLED_CYCLES = 10          # the last ones before the pause give the settled residue

# A conversion is good once its residue is within a quarter of a 12-bit LSB, referred to the input
# through the stage gain: 0.25 x 1.2 V / 4096 x 4 = 0.29 mV at the residue.
TOLERANCE_V = 0.25 * 1.2 / 4096 * 4


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    data = spicedata.read_wrdata(run / "startup.txt", ["residue", "v(xstage.vbn)"])

    def reads(first, count):
        return stage.cycle_samples(data["time"], data["residue"], stage.PERIOD_S, stage.READ_AT_S, first, count)

    before = reads(0, FIRST_RUN)
    after = reads(RESTART_CYCLE, SECOND_RUN)
    settled = float(np.mean(before[-SETTLED_CYCLES:]))
    if np.ptp(before[-SETTLED_CYCLES:]) > TOLERANCE_V:
        raise SystemExit(f"startup: residue still moves {1e3 * np.ptp(before[-SETTLED_CYCLES:]):.3f} mV "
                         f"over the last {SETTLED_CYCLES} conversions before the pause")

    first = settling.settled_from(before, settled, TOLERANCE_V)
    restart = settling.settled_from(after, settled, TOLERANCE_V)
    if first is None or restart is None:
        raise SystemExit("startup: the residue never settles within the tolerance")
    errors = settling.relative_errors(after, settled)
    vbn = stage.cycle_samples(data["time"], data["v(xstage.vbn)"], stage.PERIOD_S, stage.READ_AT_S,
                              FIRST_RUN - 1, 1)[0]

    print(f"settled_residue_v = {settled:.6g}")
    print(f"iref_first_good_ns = {1e9 * ((first * stage.PERIOD_S + stage.READ_AT_S) - IREF_ON_S):.0f}")
    print(f"iref_first_good_conversion = {first}")
    print(f"restart_first_error_pct = {100 * errors[0]:.4f}")
    print(f"restart_second_error_pct = {100 * errors[1]:.4f}")
    print(f"restart_lost_conversions = {restart}")
    print(f"vbn_settled_v = {vbn:.4f}")


if __name__ == "__main__":
    main()
