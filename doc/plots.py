#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import csv  # noqa: E402
import json  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from measure import linearity, spectrum, spicedata, stage  # noqa: E402
from model.calibration import correct  # noqa: E402
from model.formats import from_alpha  # noqa: E402
from model.stage import StageParameters  # noqa: E402
from measure.limits import best_alphas  # noqa: E402
from model.calibration import precompute  # noqa: E402
from model.formats import to_alpha  # noqa: E402
from model_figures import (CAL_SEEDS, CHECK_EVERY, STARTS, TEST_SEEDS, Record, bank_sndr,  # noqa: E402
                           calibration_input, ramp_input, RAMP_SEEDS, run_model, run_start, test_input)
import model_limits  # noqa: E402

LIMIT_STAGE = "g3p5_hd2pos_hd3comp_alt30"      # the lowest SNDR of the model_limits stages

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
    figure.suptitle("stage_ramp, five extracted blocks, 128 samples with dither", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def hd_plot(folder, out):
    """amp_hd2 and amp_hd3 of every mismatch sample at the five corners, from values.csv."""
    rows = list(csv.DictReader(open(folder / "values.csv")))
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for offset, (row, marker) in enumerate((("amp_hd2", "o"), ("amp_hd3", "s"))):
        for index, corner in enumerate(CORNERS):
            values = [float(item["value"]) for item in rows
                      if item["row"] == row and item["where"].split()[0] == corner]
            if not values:
                raise SystemExit(f"values.csv has no {row} at {corner}")
            spread = index + 0.15 * (2 * offset - 1) + np.linspace(-0.05, 0.05, len(values))
            axis.plot(spread, values, marker, markersize=3, fillstyle="none",
                      color=f"C{offset}", label=row.replace("amp_", "").upper() if index == 0 else None)
    axis.axhline(-44, color="grey", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("dBc at 75 mV")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("amp_sweep, extracted amplifier and bias, 20 mismatch samples a corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def model_parameters(folder, corner):
    data = json.loads((folder / "model" / corner / "parameters.json").read_text())
    return StageParameters(**data)


def model_plots(folder, out):
    """Spectrum, convergence and INL of the model at each corner's block parameters."""
    results = {corner: run_model(model_parameters(folder, corner), keep=True) for corner in CORNERS}

    # SPECTRUM AT TT
    _, _, kept = results["tt"]
    worse = min(kept["starts"], key=lambda name: kept["starts"][name]["sndr"])
    calibrated = correct(kept["test"].codes, kept["test"].dith, kept["starts"][worse]["run"].banks[-1])
    frequency = np.arange(calibrated.size // 2 + 1) / calibrated.size * 10
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for record, label in ((kept["raw"], "before"), (calibrated, "after")):
        axis.plot(frequency, spectrum.power_spectrum_dbfs(record), linewidth=0.6,
                  label=f"{label}: SNDR {spectrum.sndr_db(record, kept['tone']):.1f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("model at tt, 2^14-point coherent sine at -0.5 dBFS", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=90)

    # CONVERGENCE FROM BOTH STARTS
    figure, (alpha, sndr) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for index, corner in enumerate(CORNERS):
        _, _, kept = results[corner]
        for name, style in zip(STARTS, ("-", "--")):
            start = kept["starts"][name]
            samples = np.asarray(start["checkpoints"])
            gain = -model_parameters(folder, corner).a1 * model_parameters(folder, corner).beta
            alpha1 = np.array([from_alpha(int(word)) for word in start["run"].used[:, 0]])
            alpha.plot(samples, alpha1 * gain / 4, style, color=f"C{index}", linewidth=1,
                       label=f"{corner}, from {name}")
            sndr.plot(samples, start["sndr_trace"], style, color=f"C{index}", linewidth=1)
    alpha.set_ylabel("alpha1 x G / 4")
    alpha.set_ylim(0.85, 1.15)
    alpha.legend(fontsize=6, ncol=2)
    alpha.grid(alpha=0.3)
    sndr.axhline(57, color="grey", linewidth=0.8)
    sndr.axvline(1 << 21, color="grey", linewidth=0.8)
    sndr.set_ylim(30, 70)
    sndr.set_xlabel("samples")
    sndr.set_ylabel("SNDR at checkpoint (dB)")
    sndr.grid(alpha=0.3)
    figure.suptitle(f"model, averaged coefficients every {CHECK_EVERY} samples", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "convergence.png", dpi=90)

    # INL FROM THE RAMP HISTOGRAM
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for index, corner in enumerate(CORNERS):
        _, _, kept = results[corner]
        worse = max(kept["starts"], key=lambda name: kept["starts"][name]["linearity"].inl_lsb)
        ramp = Record(ramp_input(), RAMP_SEEDS, model_parameters(folder, corner))
        codes = linearity.codes_from_dout(
            correct(ramp.codes, ramp.dith, kept["starts"][worse]["run"].banks[-1]))
        _, inl = linearity.dnl_inl(codes)
        axis.plot(inl, linewidth=0.7, color=f"C{index}", label=f"{corner} (from {worse})")
    axis.set_xlabel("code transition at 10 bits")
    axis.set_ylabel("INL (LSB)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title("model, corrected output, ramp histogram", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "inl.png", dpi=90)


def limits_plot(out):
    """alpha1, alpha2 and alpha3 from both starts at one stage at the specification's limits."""
    params = model_limits.limit_stages()[LIMIT_STAGE]
    cal = Record(calibration_input(), CAL_SEEDS, params)
    vin, tone = test_input()
    test = Record(vin, TEST_SEEDS, params)
    ramp = Record(ramp_input(), RAMP_SEEDS, params)
    best = best_alphas(lambda a1, a2, a3: bank_sndr(precompute(to_alpha(a1), to_alpha(a2), to_alpha(a3)),
                                                    test, tone), *model_limits.needed_alphas(params))

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 7.6), sharex=True)
    for name, style in zip(STARTS, ("-", "--")):
        start = run_start(STARTS[name], params, cal, test, tone, ramp)
        samples = np.asarray(start["checkpoints"])
        used = np.array([[from_alpha(int(word)) for word in row] for row in start["run"].used])
        axes[0].plot(samples, used[:, 0] * params.gain / 4, style, color="C0", linewidth=1,
                     label=f"from {name}")
        axes[1].plot(samples, used[:, 1], style, color="C1", linewidth=1)
        axes[2].plot(samples, used[:, 2], style, color="C2", linewidth=1)
        axes[3].plot(samples, start["sndr_trace"], style, color="C3", linewidth=1,
                     label=f"from {name}, converged at {start['converged']}")
    for axis, value, label in ((axes[0], best.alpha1 * params.gain / 4, "alpha1 x G / 4"),
                               (axes[1], best.alpha2, "alpha2"), (axes[2], best.alpha3, "alpha3")):
        axis.axhline(value, color="grey", linewidth=0.8, linestyle=":")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(0.95, 1.05)
    axes[0].legend(fontsize=7)
    axes[3].axhline(57, color="grey", linewidth=0.8)
    axes[3].axhline(best.sndr_db, color="grey", linewidth=0.8, linestyle=":")
    axes[3].axvline(1 << 21, color="grey", linewidth=0.8)
    axes[3].set_ylim(40, 66)
    axes[3].set_ylabel("SNDR (dB)")
    axes[3].set_xlabel("samples")
    axes[3].legend(fontsize=7)
    axes[3].grid(alpha=0.3)
    figure.suptitle(f"model at the limits ({LIMIT_STAGE}), averaged coefficients every {CHECK_EVERY} "
                    "samples;\ndotted: the SNDR-best coefficients from a scan", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "convergence_limits.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nempipe" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    residue_plot(Path(args.run), Path(args.out) / "residue_transfer.png")
    hd_plot(Path(args.run), Path(args.out) / "amp_hd.png")
    model_plots(Path(args.run), Path(args.out))
    limits_plot(Path(args.out))


if __name__ == "__main__":
    main()
