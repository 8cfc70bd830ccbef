import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.stage import DAC_STEP_V, StageParameters  # noqa: E402

import blocks  # noqa: E402
from model_figures import run_model  # noqa: E402

PARAMETERS_FILE = "parameters.json"     # read by doc/plots.py


def parameters(folder, header, netlist, vdd):
    view = blocks.amplifier_view(netlist)
    _, a1, a2, a3 = blocks.amplifier(folder, header, netlist)
    found = blocks.stage_weights(folder, header, netlist, vdd, (0.0, a1, a2, a3))
    trips = blocks.trips(folder, header, netlist, vdd)
    noise = blocks.noise(folder, header, netlist)
    sources = {
        "a1, a2, a3": f"amplifier static sweep at vcmx, {view} amplifier",
        "beta, DAC levels, dither": f"stage_weights run of sixteen held levels through the swept cubic, "
                                    f"{view} amplifier",
        "trips": "comp_trip search on the nominal sample, moved by the 30 mV comparator error limit, "
                 "up for comparators 1, 3, 5 and 7 and down for 2, 4 and 6",
        "noise": f".noise estimate of sampled kT/C and amplifier noise, {view} amplifier",
    }
    params = StageParameters(a1=a1, a2=a2, a3=a3, beta=found.beta, dac_levels_v=found.levels_v,
                             dither_v=found.dither_v, trips_v=blocks.with_comparator_error(trips),
                             noise_v=1e-6 * noise["input_uv"], sources=sources)
    return params, found, trips


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    params, found, measured_trips = parameters(folder, os.environ["SIGNOFF_HEADER"],
                                               os.environ["SIGNOFF_NETLIST"], vdd)

    (folder / PARAMETERS_FILE).write_text(json.dumps({
        "a1": params.a1, "a2": params.a2, "a3": params.a3, "beta": params.beta,
        "dac_levels_v": params.dac_levels_v, "dither_v": params.dither_v,
        "trips_v": params.trips_v, "noise_v": params.noise_v, "sources": params.sources}, indent=1))

    # MODEL FIGURES
    figures, notes = run_model(params)
    if not figures:
        raise RuntimeError("the model returned no figures")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"the model gave {name} = {value}")
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for note in notes:
        print(note)

    # PARAMETERS
    print(f"a1 = {params.a1:.6g}")
    print(f"a2 = {params.a2:.6g}")
    print(f"a3 = {params.a3:.6g}")
    print(f"beta = {params.beta:.6g}")
    print(f"gain = {params.gain:.6g}")
    for n, level in enumerate(params.dac_levels_v):
        print(f"dac{n}_err_mv = {1e3 * (level - (2 * n - 7) * DAC_STEP_V):.4f}")
    print(f"dither_mv = {1e3 * params.dither_v:.4f}")
    print(f"weights_fit_uv = {1e6 * found.fit_rms_v:.2f}")
    for k, (trip, measured) in enumerate(zip(params.trips_v, measured_trips), 1):
        print(f"trip{k}_mv = {1e3 * trip:.2f}")
        print(f"trip{k}_measured_mv = {1e3 * measured:.2f}")
    print(f"noise_uv = {1e6 * params.noise_v:.2f}")
    for name, text in params.sources.items():
        print(f"source {name}: {text}")

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
