#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import spicedata, stage  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}


def ramp_samples(folder, corner):
    data = spicedata.read_wrdata(folder / "stage_ramp" / corner / "stage_ramp.txt", stage.STAGE_VECTORS)
    vin, residue, code, bits = stage.conversions(data, VDD[corner], stage.RAMP_SAMPLES)
    return vin, code, bits, residue


def residue_plot(folder, out):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        vin, code, bits, residue = ramp_samples(folder, corner)
        gain, _ = stage.fit_gain(vin, code, bits, residue)
        rebuilt = stage.rebuilt_input(code, bits, residue, gain)
        transfer.plot(vin, residue, ".", markersize=3, label=f"{corner} (G = {gain:.3f})")
        error.plot(vin, 1e3 * (rebuilt - vin), ".", markersize=3, label=corner)
    transfer.axhline(0.6, color="grey", linewidth=0.8)
    transfer.axhline(-0.6, color="grey", linewidth=0.8)
    transfer.set_ylabel("residue at 94 ns (V)")
    transfer.legend(fontsize=7, ncol=2)
    transfer.grid(alpha=0.3)
    error.set_xlabel("differential input at 44 ns (V)")
    error.set_ylabel("rebuilt input error (mV)")
    error.grid(alpha=0.3)
    figure.suptitle("stage_ramp, extracted amplifier, 128 samples with dither", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nempipe" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    residue_plot(Path(args.run), Path(args.out) / "residue_transfer.png")


if __name__ == "__main__":
    main()
