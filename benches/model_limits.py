import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model.calibration import precompute  # noqa: E402
from model.formats import LSB12_V, to_alpha  # noqa: E402
from model.stage import ideal_parameters  # noqa: E402

import blocks  # noqa: E402
from measure.convergence import worst_convergence, worst_sndr  # noqa: E402
from measure.limits import alpha3_distance, best_alphas, largest  # noqa: E402
from model_figures import (CAL_SEEDS, RAMP_SEEDS, STARTS, TEST_SEEDS, Record, bank_sndr,  # noqa: E402
                           calibration_input, ramp_input, run_start, settled_count, test_input)

# STAGES AT THE SPECIFICATION'S LIMITS
HD_DBC = -44.0                  # amp_hd2 and amp_hd3 limits
HD_INPUT_V = 0.075              # amplifier input amplitude at which they are taken
HD2_RATIO = 2 * 10 ** (HD_DBC / 20) / HD_INPUT_V            # a2/a1 = 0.168 1/V
HD3_RATIO = 4 * 10 ** (HD_DBC / 20) / HD_INPUT_V ** 2       # |a3/a1| = 4.49 1/V^2
HD2_SIGNS = {"hd2pos": 1, "hd2neg": -1}
HD3_SIGNS = {"hd3comp": -1, "hd3exp": 1}   # a1 < 0, so a compressive cubic has a3/a1 < 0
GAINS = (3.5, 4.5)
BETA = 0.86
NOISE_V = 200e-6
TRIP_SIGMA_V = 0.010            # random comparator errors, one draw from each seed
TRIP_SEEDS = (31, 32)

# FIGURES: the bank in use after 2^21 calibration samples
JUDGED_SAMPLES = 1 << 21


def trip_patterns():
    """Comparator trips: the 30 mV limit alternating in sign as the model bench takes it, and
    two seeded draws of 10 mV sigma."""
    ideal = ideal_parameters().trips_v
    patterns = {"alt30": blocks.with_comparator_error(ideal)}
    for seed in TRIP_SEEDS:
        errors = np.random.default_rng(seed).normal(0.0, TRIP_SIGMA_V, len(ideal))
        patterns[f"draw{seed}"] = tuple(float(trip) for trip in np.asarray(ideal) + errors)
    return patterns


def limit_stages():
    """The 24 stages: gain, HD2 sign, HD3 sign and comparator errors, every combination."""
    stages = {}
    for gain in GAINS:
        for hd2, sign2 in HD2_SIGNS.items():
            for hd3, sign3 in HD3_SIGNS.items():
                for pattern, trips in trip_patterns().items():
                    name = f"g{gain:g}_{hd2}_{hd3}_{pattern}".replace(".", "p")
                    stage = ideal_parameters(gain=gain, hd2_ratio=sign2 * HD2_RATIO,
                                             hd3_ratio=sign3 * HD3_RATIO, beta=BETA, noise_v=NOISE_V)
                    stages[name] = dataclasses.replace(stage, trips_v=trips, sources={"all": name})
    return stages


def needed_alphas(params):
    """alpha1 = 4/G and the alpha2 and alpha3 that cancel the stage's square and cube terms to
    first order (LUT terms y^2/512 and y^3/512^2 of y in LSB12 at the stage input)."""
    ratio2, ratio3 = params.a2 / params.a1, params.a3 / params.a1
    return (4 / params.gain, ratio2 * params.beta * LSB12_V * 512,
            -ratio3 * params.beta ** 2 * LSB12_V ** 2 * 512 ** 2)


def run_stage(params, cal_vin, test_vin, tone, ramp_vin):
    """Both starts' figures at 2^21 samples and the SNDR-best coefficients of one stage."""
    cal = Record(cal_vin, CAL_SEEDS, params)
    test = Record(test_vin, TEST_SEEDS, params)
    ramp = Record(ramp_vin, RAMP_SEEDS, params)
    starts = {}
    for name, value in STARTS.items():
        result = run_start(value, params, cal, test, tone, ramp, at=JUDGED_SAMPLES)
        del result["run"]           # its record-long outputs
        starts[name] = result
    best = best_alphas(lambda a1, a2, a3: bank_sndr(
        precompute(to_alpha(a1), to_alpha(a2), to_alpha(a3)), test, tone), *needed_alphas(params))
    return best, starts


# WORST OF THE STAGES AND STARTS

def limit_figures(stages):
    """Each figure's worst value over {stage: (best, {start: run_start result})}, as
    {figure: ((stage, start), value)}."""
    if not isinstance(stages, dict) or not stages:
        raise ValueError("give a non-empty mapping from each stage to its results")
    sndr, converged, inl, distance, relative = {}, {}, {}, {}, {}
    for stage, (best, starts) in stages.items():
        if not isinstance(starts, dict) or set(starts) != set(STARTS):
            raise ValueError(f"stage {stage} has starts {list(starts)}, not {list(STARTS)}")
        for start, result in starts.items():
            key = (stage, start)
            if len(result["alphas"]) != 3:
                raise ValueError(f"{stage} from {start} gives {len(result['alphas'])} alphas, not 3")
            sndr[key] = result["sndr"]
            converged[key] = result["converged"]
            inl[key] = result["linearity"].inl_lsb
            distance[key], relative[key] = alpha3_distance(result["alphas"][2], best.alpha3)
    slowest, count = worst_convergence(converged)
    return {
        "sndr_db": worst_sndr(sndr),
        "converge_samples": (slowest, settled_count(count)),
        "inl_lsb": largest(inl, "INL"),
        "alpha3_distance": largest(distance, "alpha3 distance"),
        "alpha3_distance_rel": largest(relative, "relative alpha3 distance"),
    }


def stage_lines(name, params, best, starts):
    trips = " ".join(f"{1e3 * (trip - ideal):+.1f}" for trip, ideal in
                     zip(params.trips_v, ideal_parameters().trips_v))
    lines = [f"stage {name}: G {params.gain:g}, a2/a1 {params.a2 / params.a1:+.4f} 1/V, "
             f"a3/a1 {params.a3 / params.a1:+.3f} 1/V^2, trip errors {trips} mV, "
             f"noise {1e6 * params.noise_v:.0f} uV",
             f"  best coefficients: SNDR {best.sndr_db:.2f} dB at alpha1 {best.alpha1:.5f}, "
             f"alpha2 {best.alpha2:.5f}, alpha3 {best.alpha3:.5f} ({best.evaluations} SNDR runs)"]
    for start, result in starts.items():
        alpha1, alpha2, alpha3 = result["alphas"]
        off, off_rel = alpha3_distance(alpha3, best.alpha3)
        settled = "never" if result["converged"] is None else f"at {result['converged']} samples"
        lines.append(f"  from {start} at {JUDGED_SAMPLES} samples: SNDR {result['sndr']:.2f} dB, "
                     f"converged {settled}, INL {result['linearity'].inl_lsb:.3f} LSB, "
                     f"alpha1 {alpha1:.5f}, alpha2 {alpha2:.5f}, alpha3 {alpha3:.5f}, "
                     f"alpha3 off the best by {off:.5f} ({100 * off_rel:.1f}%)")
    return lines


def main():
    cal_vin, ramp_vin = calibration_input(), ramp_input()
    test_vin, tone = test_input()
    stages = limit_stages()
    results = {}
    for name, params in stages.items():
        best, starts = run_stage(params, cal_vin, test_vin, tone, ramp_vin)
        results[name] = best, starts
        for line in stage_lines(name, params, best, starts):
            print(line, flush=True)

    # FIGURES
    worst = limit_figures(results)
    lowest_best = min(results, key=lambda name: results[name][0].sndr_db)
    figures = {name: value for name, (_, value) in worst.items()}
    figures["best_sndr_db"] = results[lowest_best][0].sndr_db
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"the model gave {name} = {value}")
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for name, ((stage, start), _) in worst.items():
        print(f"worst for {name}: {stage} from {start}")
    print(f"lowest best-coefficient SNDR: {lowest_best}")
    print(f"{len(stages)} stages from both starts, bank in use after {JUDGED_SAMPLES} samples")

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"model_limits failed: {failure}", file=sys.stderr)
        sys.exit(1)
