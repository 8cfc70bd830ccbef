import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cal_power import LAST_GEAR_START, TYPICAL_LIBERTY, WINDOW_CYCLES, FlowFailed, measure, read_text

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/nempipe_cal/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
BUILD_JOBS = int(os.environ.get("NUM_CORES", "4"))      # as NUM_CORES in config.mk

NOTES = (
    f"power_uw is at the typical Liberty ({TYPICAL_LIBERTY}) with nominal RC extraction, and takes every net's "
    f"activity from a zero-delay simulation of 6_final.v over samples {LAST_GEAR_START} to "
    f"{LAST_GEAR_START + WINDOW_CYCLES - 1} of the record (the last gear), so no glitch power is counted",
    "cell_area_um2 counts every cell of 6_final.odb but fill and decap cells: logic, buffers, the clock tree, "
    "flip-flops, clock gates, tie cells, antenna diodes and tap cells",
)


def read_slack(path):
    """Worst setup and hold slack over the corners, cell count and core area from slack.tcl's report."""
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
            key, value = (words[0], words[1]), words[2]
        elif len(words) == 2 and words[0] in ("cells", "core_area_um2"):
            key, value = words[0], words[1]
        else:
            raise FlowFailed(f"{path}: unexpected line '{line}'")
        if key in found:
            raise FlowFailed(f"{path}: {' '.join(key) if isinstance(key, tuple) else key} twice")
        try:
            found[key] = int(value) if key == "cells" else float(value)
        except ValueError:
            raise FlowFailed(f"{path}: '{line}' has no number") from None
        if found[key] != found[key] or abs(found[key]) == float("inf"):
            raise FlowFailed(f"{path}: '{line}' has no finite number")

    missing = [key for key in [(corner, check) for corner in CORNERS for check in CHECKS] + ["cells", "core_area_um2"]
               if key not in found]
    if missing:
        names = [" ".join(key) if isinstance(key, tuple) else key for key in missing]
        raise FlowFailed(f"{path}: no {', '.join(names)}")
    return {
        "setup_slack_ns": min(found[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(found[corner, "hold"] for corner in CORNERS),
        "cells": found["cells"],
        "area_um2": found["core_area_um2"],
    }


def read_route_violations(path):
    """Violations left after the detailed router's last iteration."""
    counts = []
    for line in read_text(path).splitlines():
        if "DRT-0199" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.", line.strip())
            if not match:
                raise FlowFailed(f"{path}: unexpected line '{line.strip()}'")
            counts.append(int(match[1]))
    if not counts:
        raise FlowFailed(f"{path}: the detailed router reported no violation count")
    return counts[-1]


def run(command, log):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowFailed(f"{' '.join(command[:3])} ... exited with {done.returncode}; see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowFailed("FLOW_HOME is not set")
    if not (ROOT / "rtl" / "nempipe_cal.sv").is_file():
        raise FlowFailed("rtl/nempipe_cal.sv is missing")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}"]
    start = time.monotonic()
    run(make, WORK / "flow.log")
    run(make + ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'slack.tcl'}", "RUN_LOG_NAME_STEM=cal_slack"], WORK / "slack.log")
    figures = {"route_violations": read_route_violations(WORK / "logs" / DESIGN / "5_2_route.log")}
    figures.update(read_slack(WORK / "reports" / DESIGN / "cal_slack.rpt"))
    flow_cpu = cpu_seconds()

    figures.update(measure(WORK / "results" / DESIGN, WORK / "power", BUILD_JOBS))
    figures["power_window_start"] = LAST_GEAR_START
    figures["power_window_cycles"] = WINDOW_CYCLES
    figures["flow_cpu_s"] = round(flow_cpu, 1)
    figures["power_cpu_s"] = round(cpu_seconds() - flow_cpu, 1)
    figures["cpu_s"] = round(cpu_seconds(), 1)
    figures["wall_s"] = round(time.monotonic() - start, 1)
    for note in NOTES:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")


def cpu_seconds():
    """This process and every tool it waited for, the gate-level simulation's VCD reading included."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


if __name__ == "__main__":
    try:
        main()
    except FlowFailed as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        sys.exit(1)
