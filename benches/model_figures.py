import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import convergence, linearity, spectrum  # noqa: E402
from model.calibration import calibrate, correct, precompute  # noqa: E402
from model.dither import dither_bits  # noqa: E402
from model.formats import from_alpha, to_alpha  # noqa: E402
from model.stage import convert  # noqa: E402

# STARTS AT THE ENDS OF THE GAIN SPREAD
STARTS = {"4/3.5": 4 / 3.5, "4/4.5": 4 / 4.5}

# RECORDS
RATE_HZ = 10e6
FULL_SCALE_V = 0.6
AMPLITUDE_V = FULL_SCALE_V * 10 ** (-0.5 / 20)
CAL_SAMPLES = convergence.FINAL_SAMPLES
CHECK_EVERY = convergence.CHECKPOINT_SAMPLES
CAL_TONE_HZ = 0.9871e6                  # not coherent, so the calibration sees every phase
TEST_SAMPLES = 1 << 14
TEST_TONE_HZ = 1e6
RAMP_SAMPLES = 1 << 17
RAMP_OVERDRIVE_V = 0.02

# SEEDS: dither LFSR and input noise of each record
CAL_SEEDS = (0xACE1, 1)
TEST_SEEDS = (0x1234, 2)
RAMP_SEEDS = (0x5678, 3)


class Record:
    """A stage record: inputs, dither, codes and residue."""

    def __init__(self, vin, seeds, params):
        self.vin = vin
        self.dith = dither_bits(vin.size, seeds[0])
        self.codes, self.residue = convert(vin, self.dith, params, seed=seeds[1])


def calibration_input():
    time = np.arange(CAL_SAMPLES) / RATE_HZ
    return AMPLITUDE_V * np.sin(2 * np.pi * CAL_TONE_HZ * time + 0.3)


def test_input():
    tone = spectrum.tone_bin(TEST_SAMPLES, TEST_TONE_HZ, RATE_HZ)
    phase = 2 * np.pi * tone * np.arange(TEST_SAMPLES) / TEST_SAMPLES
    return AMPLITUDE_V * np.sin(phase), tone


def ramp_input():
    end = FULL_SCALE_V + RAMP_OVERDRIVE_V
    return np.linspace(-end, end, RAMP_SAMPLES)


def bank_sndr(bank, test, tone):
    return spectrum.sndr_db(correct(test.codes, test.dith, bank), tone)


def settled_count(converged):
    """Samples to convergence, where a start that never settles counts as one checkpoint past the run."""
    return converged if converged is not None else CAL_SAMPLES + CHECK_EVERY


def run_start(start, params, cal, test, tone, ramp, at=CAL_SAMPLES):
    """One calibration run: SNDR at every checkpoint, convergence, and the figures of the bank in
    use after `at` samples, a checkpoint (the final bank unless told)."""
    samples = convergence.checkpoints(CAL_SAMPLES, CHECK_EVERY)
    if at not in samples:
        raise ValueError(f"{at!r} samples is not a checkpoint of the calibration run")
    index = samples.index(at)
    run = calibrate(cal.codes, cal.dith, to_alpha(start), snapshot_every=CHECK_EVERY)
    trace = [bank_sndr(bank, test, tone) for bank in run.banks]
    bank = run.banks[index]
    out = correct(test.codes, test.dith, bank)
    ramp_codes = linearity.codes_from_dout(correct(ramp.codes, ramp.dith, bank))
    return {
        "run": run,
        "checkpoints": samples,
        "sndr_trace": trace,
        "converged": convergence.converged_at(samples, trace, CAL_SAMPLES),
        "sndr": spectrum.sndr_db(out, tone),
        "sfdr": spectrum.sfdr_db(out, tone),
        "harmonics": spectrum.harmonics_dbc(out, tone),
        "linearity": linearity.linearity(ramp_codes),
        "alphas": [from_alpha(int(word)) for word in run.used[index]],
    }


def run_model(params, keep=False):
    """Model figures at one set of block parameters, each start run from the same records."""
    cal = Record(calibration_input(), CAL_SEEDS, params)
    vin, tone = test_input()
    test = Record(vin, TEST_SEEDS, params)
    ramp = Record(ramp_input(), RAMP_SEEDS, params)

    starts = {name: run_start(value, params, cal, test, tone, ramp) for name, value in STARTS.items()}
    worse_sndr, sndr = convergence.worst_sndr({name: result["sndr"] for name, result in starts.items()})
    worse_start, converged = convergence.worst_convergence(
        {name: result["converged"] for name, result in starts.items()})
    worse_inl = max(starts, key=lambda name: starts[name]["linearity"].inl_lsb)

    # before calibration: gain taken as 4 and no LUT terms
    raw = correct(test.codes, test.dith, precompute(to_alpha(1.0), 0, 0))

    figures = {
        "sndr_db": sndr,
        "converge_samples": settled_count(converged),
        "inl_lsb": starts[worse_inl]["linearity"].inl_lsb,
        "dnl_lsb": max(result["linearity"].dnl_lsb for result in starts.values()),
        "missing_codes": max(result["linearity"].missing_codes for result in starts.values()),
        "sndr_raw_db": spectrum.sndr_db(raw, tone),
        "sfdr_raw_db": spectrum.sfdr_db(raw, tone),
        "residue_peak_v": float(max(np.abs(record.residue).max() for record in (cal, test, ramp))),
    }
    for name, result in starts.items():
        label = name.replace("4/", "from_").replace(".", "p")
        figures[f"sndr_{label}_db"] = result["sndr"]
        figures[f"sfdr_{label}_db"] = result["sfdr"]
        figures[f"hd2_{label}_dbc"], figures[f"hd3_{label}_dbc"] = result["harmonics"]
        figures[f"converge_{label}_samples"] = settled_count(result["converged"])
        for index, value in enumerate(result["alphas"], 1):
            figures[f"alpha{index}_{label}"] = value
    notes = [f"worse start for SNDR: {worse_sndr}", f"worse start for convergence: {worse_start}"]
    notes += [f"start {name} never settled within {CAL_SAMPLES} samples"
              for name, result in starts.items() if result["converged"] is None]
    if keep:
        return figures, notes, {"starts": starts, "test": test, "raw": raw, "tone": tone}
    return figures, notes
