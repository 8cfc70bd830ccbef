import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import lfsr, spicedata, stage  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = spicedata.read_wrdata(run / "stage_ramp.txt", stage.STAGE_VECTORS)
    vin, residue, code, bits = stage.conversions(data, vdd, stage.RAMP_SAMPLES)
    stage.check_dither(bits, lfsr.read_bits(ROOT / "benches" / "stimulus" / "dither_bits.txt"))

    # FIGURES
    figures = stage.stage_figures(vin, code, bits, residue)
    for index, reasons in stage.bad_sample_reasons(vin, code, bits, residue, figures["gain"]).items():
        print(f"bad sample {index}: vin {vin[index]:+.4f} V, " + ", ".join(reasons))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
