import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import lfsr, reference, spicedata, stage  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = 12
REFERENCES = {"vrefp": ("v(vrefp)", "i(vrefp_src)", 1.2), "vrefn": ("v(vrefn)", "i(vrefn_src)", 0.6)}


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    interface = ["common"] + [name for voltage, current, _ in REFERENCES.values() for name in (voltage, current)]
    data = spicedata.read_wrdata(run / "stage_short.txt", stage.STAGE_VECTORS + interface)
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

    # INTERFACE: output common mode at the read, reference charge and disturbance
    # The bench's reltol of 1e-3 leaves about 1 mV of solver noise on a 1.2 V node, so the
    # reference's small error at the read is not taken from this run.
    time = data["time"]
    counted = (stage.WARMUP_CYCLES * stage.PERIOD_S, (stage.WARMUP_CYCLES + LEVELS) * stage.PERIOD_S)
    common = stage.cycle_samples(time, data["common"], stage.PERIOD_S, stage.READ_AT_S, stage.WARMUP_CYCLES, LEVELS)
    print(f"residue_cm_min_v = {common.min():.4f}")
    print(f"residue_cm_max_v = {common.max():.4f}")
    for name, (voltage, current, nominal) in REFERENCES.items():
        charges = reference.cycle_charges(time, data[current], stage.PERIOD_S, stage.WARMUP_CYCLES, LEVELS)
        print(f"{name}_charge_pc = {1e12 * np.max(np.abs(charges)):.4g}")
        print(f"{name}_peak_ma = {1e3 * reference.largest(time, -data[current], *counted):.4g}")
        print(f"{name}_deviation_mv = {1e3 * reference.largest(time, data[voltage] - nominal, *counted):.4g}")


if __name__ == "__main__":
    main()
