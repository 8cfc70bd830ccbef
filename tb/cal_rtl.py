import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from icarus import ROOT, BenchError, summary_line, work_folder
from verilator import simulate

RECORD = ROOT / "build" / "cal" / "record.txt"
BENCH = ROOT / "tb" / "nempipe_cal_tb.sv"

HEADER = re.compile(r"# written by model/record\.py: alpha1_start then (\d+) samples")
SUMMARY = re.compile(r"cal_rtl summary: (\d+) mismatching words, (\d+) failed checks, "
                     r"(\d+) samples, (\d+) coefficient changes")


def record_samples(path):
    """Sample count that a record's first line announces."""
    with open(path) as handle:
        first = handle.readline().strip()
    match = HEADER.fullmatch(first)
    if not match:
        raise ValueError(f"{path} does not start with the record header: {first!r}")
    count = int(match.group(1))
    if count < 1:
        raise ValueError(f"{path} announces no samples")
    return count


def read_summary(text):
    """Mismatching words plus failed checks, samples compared, and coefficient changes.

    A change is counted where the coefficient outputs change, which is every window whose
    average moved.
    """
    line = summary_line(text, "cal_rtl summary:")
    match = SUMMARY.fullmatch(line)
    if not match:
        raise ValueError(f"garbled summary: {line!r}")
    words, failed, samples, changes = (int(group) for group in match.groups())
    return {"mismatches": words + failed, "samples": samples, "coefficient_changes": changes}


def main():
    try:
        if not RECORD.is_file():
            raise BenchError(f"{RECORD} is missing; make build writes it")
        expected = record_samples(RECORD)
        text = simulate("cal_rtl", BENCH, work_folder(),
                        [f"+record={RECORD}", f"+samples={expected}"])
        result = read_summary(text)
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"cal_rtl: {error}")
    for line in text.splitlines():
        if line.startswith(("mismatch at", "failed check")):
            print(line, file=sys.stderr)
    print(f"samples = {result['samples']}")
    print(f"coefficient_changes = {result['coefficient_changes']}")
    print(f"mismatches = {result['mismatches']}")


if __name__ == "__main__":
    main()
