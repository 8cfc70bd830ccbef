import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import lfsr, spicedata, stage  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = 4
STEP_V = 0.02
SUPPLIES = ["v(vdda)", "v(vddd)"]


def side_gain(path, supply):
    data = spicedata.read_wrdata(path, [*SUPPLIES, *stage.STAGE_VECTORS])
    for name in SUPPLIES:
        stage.check_supply(data[name], supply)
    vin, residue, code, bits = stage.conversions(data, supply, LEVELS)
    stage.check_dither(bits, lfsr.read_bits(ROOT / "benches" / "stimulus" / "dither_bits.txt"))
    if len(set(code)) < LEVELS or code.min() >= 4 or code.max() < 4:
        raise ValueError(f"{path.name}: codes {list(code)} are not {LEVELS} distinct codes on both sides of mid-scale")
    gain, _ = stage.fit_gain(vin, code, bits, residue)
    return gain


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    low = side_gain(run / "supply_gain_low.txt", vdd - STEP_V)
    high = side_gain(run / "supply_gain_high.txt", vdd + STEP_V)
    print(f"gain_low = {low:.6g}")
    print(f"gain_high = {high:.6g}")
    print(f"gain_pct_per_10mv = {stage.supply_gain_change(low, high, 2 * STEP_V):.4g}")


if __name__ == "__main__":
    main()
