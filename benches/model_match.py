import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.stage import SUB_RANGE_V, StageParameters, residue_volts  # noqa: E402

import blocks  # noqa: E402
from measure import match, stage  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    view = blocks.amplifier_view(netlist)

    # TRANSISTOR STAGE
    vin, residue, code, bits = blocks.stage_run(folder, header, netlist, "stage_ramp", vdd, stage.RAMP_SAMPLES)

    # MODEL ON THE SAME SAMPLES
    # The model takes the transistor stage's own codes, so its trips are not used here.
    cubic = blocks.amplifier(folder, header, netlist)
    found = blocks.stage_weights(folder, header, netlist, vdd, cubic)
    params = StageParameters(a1=cubic[1], a2=cubic[2], a3=cubic[3], beta=found.beta,
                             dac_levels_v=found.levels_v, dither_v=found.dither_v,
                             trips_v=[(k - 4) * SUB_RANGE_V for k in range(1, 8)])
    modelled = residue_volts(vin, code, bits, params)

    # FIGURES
    figures = match.residue_difference(residue, modelled)
    print(f"residue_rms_mv = {figures['residue_rms_mv']:.4f}")
    print(f"residue_max_mv = {figures['residue_max_mv']:.4f}")
    print(f"gain = {params.gain:.6g}")
    print(f"beta = {params.beta:.6g}")
    print(f"dither_mv = {1e3 * params.dither_v:.4f}")
    print(f"source: transistor stage_ramp and model on its sampled inputs, codes and dither bits, "
          f"{view} amplifier")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"model_match failed: {failure}", file=sys.stderr)
        sys.exit(1)
