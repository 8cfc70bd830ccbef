import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from icarus import ROOT, BenchError, simulate, summary_line, work_folder

BENCH = ROOT / "tb" / "nempipe_cal_reset_tb.sv"
SUMMARY = re.compile(r"cal_reset summary: (\d+) unknown output bits over (\d+) cycles after reset")


def read_summary(text):
    """Output bits seen as X or Z after reset, over a nonzero number of cycles."""
    line = summary_line(text, "cal_reset summary:")
    match = SUMMARY.fullmatch(line)
    if not match:
        raise ValueError(f"garbled summary: {line!r}")
    unknown, cycles = (int(group) for group in match.groups())
    if cycles < 1:
        raise ValueError("no cycle was checked after reset")
    return unknown


def main():
    try:
        unknown = read_summary(simulate("cal_reset", BENCH, work_folder()))
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"cal_reset: {error}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
