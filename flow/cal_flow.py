import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = "sky130hd/nempipe_cal/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowFailed(Exception):
    """The flow or one of its reports gave no usable figure. The message is the reason."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowFailed(f"can't read {path}: {error.strerror}") from None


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
    wall = time.monotonic() - start
    used = os.times()

    figures = {"route_violations": read_route_violations(WORK / "logs" / DESIGN / "5_2_route.log")}
    figures.update(read_slack(WORK / "reports" / DESIGN / "cal_slack.rpt"))
    figures["cpu_s"] = round(used.children_user + used.children_system, 1)
    figures["wall_s"] = round(wall, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowFailed as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        sys.exit(1)
