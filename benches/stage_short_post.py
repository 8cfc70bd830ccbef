import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import lfsr, spicedata, stage  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = 12


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = spicedata.read_wrdata(run / "stage_short.txt", stage.STAGE_VECTORS)
    vin, residue, code, bits = stage.conversions(data, vdd, LEVELS)
    stage.check_dither(bits, lfsr.read_bits(ROOT / "benches" / "stimulus" / "dither_bits.txt"))

    # FIGURES
    gain, offset = stage.fit_gain(vin, code, bits, residue)
    amplifier_input = stage.amplifier_input(vin, code, bits)
    reasons = stage.bad_sample_reasons(vin, code, bits, residue, gain)
    for index, found in reasons.items():
        print(f"bad sample {index}: vin {vin[index]:+.4f} V, " + ", ".join(found))
    print(f"gain = {gain:.6g}")
    print(f"offset_v = {offset:.6g}")
    print(f"input_min_mv = {1e3 * amplifier_input.min():.3f}")
    print(f"input_max_mv = {1e3 * amplifier_input.max():.3f}")
    print(f"residue_peak_v = {stage.residue_peak(residue):.6g}")
    print(f"bad_samples = {len(reasons)}")


if __name__ == "__main__":
    main()
