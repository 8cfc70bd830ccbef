#!/usr/bin/env python3
import argparse
import datetime
import itertools
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.printed import RunFailed, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/nempipe.toml"
NOTES = ROOT / "doc" / "design_notes.md"
OUT = Path("build") / "crossed"
BEGIN = "<!-- crossed corners: begin, written by make crossed -->"
END = "<!-- crossed corners: end -->"
WORKERS = 2

# CROSSINGS
PROCESSES = ("ss", "ff")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-20, 85)
PASSIVES = ("high", "low")
BASE_CORNER = {("ss", "high"): "ss_cold", ("ss", "low"): "ss_hot",
               ("ff", "high"): "ff_cold", ("ff", "low"): "ff_hot"}

# BENCHES AND LIMITS
FIGURES = {
    "stage_short": ("gain", "input_min_mv", "input_max_mv"),
    "comp_trip": ("error_mv", *[f"err{k}_mv" for k in range(1, 8)]),
    "amp_sweep": ("a1", "a2", "a3", "hd2_dbc", "hd3_dbc", "outcm_v", "tail_ua"),
}
SPECIFICATION = {  # figure: (label, unit, min, max)
    "hd2_dbc": ("HD2", " dBc", None, -44),
    "hd3_dbc": ("HD3", " dBc", None, -44),
    "gain": ("stage gain", "", 3.5, 4.5),
    "error_mv": ("trip error", " mV", None, 30),
}
MARGIN = {
    "hd2_dbc": ("HD2", " dBc", None, -50),
    "hd3_dbc": ("HD3", " dBc", None, -50),
}
SPAN_MV = 80  # stage_short places the amplifier input at +-85 mV; less means a code left its plan


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: int
    passives: str

    @property
    def base(self):
        return BASE_CORNER[(self.process, self.passives)]

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}v_{self.temp}c_{self.passives}"


def crossings():
    return [Crossing(*values) for values in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)]


# JUDGING

def _bench_of(name):
    return next(bench for bench, names in FIGURES.items() if name in names)


def _outside(value, low, high):
    if low is not None and value < low:
        return "below", low
    if high is not None and value > high:
        return "above", high
    return None


def judge(figures, failures):
    """Failures and margin misses of one crossing.

    figures maps each bench that ran to its figures, failures each bench that did not to its reason.
    """
    missing = set(FIGURES) - set(figures) - set(failures)
    if missing:
        raise ValueError(f"no figures and no failure for {sorted(missing)}")
    fails = [f"{bench} did not run ({reason})" for bench, reason in failures.items()]
    margins = []
    notes = []

    for name, (label, unit, low, high) in SPECIFICATION.items():
        if _bench_of(name) in failures:
            continue
        value = figures[_bench_of(name)][name]
        miss = _outside(value, low, high)
        if miss:
            fails.append(f"{label} {value:.4g}{unit} {miss[0]} {miss[1]:g}{unit}")
            continue
        if name in MARGIN:
            label, unit, low, high = MARGIN[name]
            miss = _outside(value, low, high)
            if miss:
                margins.append(f"{label} {value:.4g}{unit} {miss[0]} the {miss[1]:g}{unit} margin")

    if "stage_short" in figures:
        short = figures["stage_short"]
        if short["input_max_mv"] < SPAN_MV or short["input_min_mv"] > -SPAN_MV:
            notes.append(f"gain fitted over {short['input_min_mv']:.0f} to {short['input_max_mv']:.0f} mV "
                         f"at the amplifier input")
    return fails, margins, notes


def extremes(results):
    """Worst crossing of each judged figure: [(label, value, crossing name)], over the crossings that ran."""
    picks = []

    def pick(label, bench, name, key):
        ran = [(figures[bench][name], crossing.name) for crossing, (figures, _) in results.items()
               if bench in figures]
        if ran:
            value, where = key(ran, key=lambda item: item[0])
            picks.append((label, value, where))

    pick("highest HD2 (dBc)", "amp_sweep", "hd2_dbc", max)
    pick("highest HD3 (dBc)", "amp_sweep", "hd3_dbc", max)
    pick("lowest stage gain", "stage_short", "gain", min)
    pick("highest stage gain", "stage_short", "gain", max)
    pick("largest trip error (mV)", "comp_trip", "error_mv", max)
    return picks


# TABLE

COLUMNS = ("process", "supply (V)", "temp (C)", "R and C", "a1", "a2 (1/V)", "a3 (1/V^2)", "HD2 (dBc)",
           "HD3 (dBc)", "output CM (V)", "tail (uA)", "trip errors 1 to 7 (mV)", "worst trip (mV)",
           "stage gain", "result")


def _cells(figures, bench, formats):
    if bench not in figures:
        return ["not run"] * len(formats)
    return [format(figures[bench][name], spec) for name, spec in formats]


def table_row(crossing, figures, failures):
    fails, margins, notes = judge(figures, failures)
    trips = ("not run",)
    if "comp_trip" in figures:
        trips = (" ".join(f"{figures['comp_trip'][f'err{k}_mv']:+.2f}" for k in range(1, 8)),)
    result = []
    if fails:
        result.append("**fails**: " + ", ".join(fails))
    if margins:
        result.append("margin missed: " + ", ".join(margins))
    result += notes
    cells = [crossing.process, f"{crossing.vdd:.2f}", str(crossing.temp), crossing.passives,
             *_cells(figures, "amp_sweep", [("a1", ".4f"), ("a2", ".2e"), ("a3", ".3f"), ("hd2_dbc", ".1f"),
                                            ("hd3_dbc", ".1f"), ("outcm_v", ".3f"), ("tail_ua", ".1f")]),
             *trips,
             *_cells(figures, "comp_trip", [("error_mv", ".2f")]),
             *_cells(figures, "stage_short", [("gain", ".3f")]),
             " ".join(f"{part}." for part in result) if result else "met"]
    return "| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |"


def section(results, date, wall_s, workers):
    counted = {crossing: judge(*outcome) for crossing, outcome in results.items()}
    clean = sum(1 for fails, margins, _ in counted.values() if not fails and not margins)
    failed = sum(1 for fails, _, _ in counted.values() if fails)
    paragraphs = [
        f"This section is written by `make crossed` (benches/crossed.py) and replaced on every run. "
        f"The last run was on {date} and took {wall_s / 60:.1f} min of wall time with {workers} "
        f"simulations at a time.",
        f"The {len(results)} crossings are the combinations of the specification's ranges: ss and ff, "
        "1.62 and 1.98 V, -20 and 85 C, and low and high resistors and capacitors together. Each one "
        "is reached from the locked corner with the same process and passives (ss_cold for ss with "
        "high R and C, ss_hot for ss with low, ff_cold and ff_hot likewise for ff), with the supply "
        "and temperature set by `signoff sim signoff/nempipe.toml BENCH --corner BASE --at vdd=V "
        "--at temp=T --samples 0`. Every figure comes from the extractions of the five drawn blocks "
        "that the configuration lists, at nominal devices (no mismatch), from one run each of "
        "amp_sweep, comp_trip and stage_short.",
        "A crossing fails where a bench does not run or a figure misses its specification row (HD2 "
        "and HD3 at most -44 dBc, stage gain 3.5 to 4.5, trip error at most 30 mV). It misses margin "
        "where HD2 or HD3 lies above -50 dBc. Note that the rows judge HD2 and HD3 with mismatch, and "
        "the trip error by the mean plus three standard deviations over 30 mismatch samples of the "
        "largest of the seven, so these nominal runs show only the systematic part. The "
        "amplifier is symmetric at nominal devices, so its HD2 here is only the sweep's numerical "
        "floor.",
        f"{clean} of {len(results)} crossings meet every row and margin, and {failed} fail.",
    ]
    lines = [BEGIN, "## Crossed corners", ""]
    for paragraph in paragraphs:
        lines += [textwrap.fill(paragraph, width=100, break_on_hyphens=False), ""]
    lines += [
        "| " + " | ".join(COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    lines += [table_row(crossing, *outcome) for crossing, outcome in results.items()]
    picks = extremes(results)
    if picks:
        lines += ["", "Extremes over the crossings that ran:", ""]
        lines += [f"- {label}: {value:.4g} ({where})" for label, value, where in picks]
    lines.append(END)
    return "\n".join(lines)


def replace_section(text, new):
    """Notes with the generated section replaced, or appended where there is none yet."""
    begins, ends = text.count(BEGIN), text.count(END)
    if begins == 0 and ends == 0:
        return text.rstrip("\n") + "\n\n" + new + "\n"
    if begins != 1 or ends != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError(f"the notes hold {begins} begin and {ends} end markers of the "
                         f"crossed-corner section")
    start = text.index(BEGIN)
    stop = text.index(END) + len(END)
    return text[:start] + new + text[stop:]


# RUNS

def simulate(bench, crossing):
    """Figures of one bench at one crossing, or None and the reason it gave none."""
    out = OUT / bench / crossing.name
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.base,
               "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}",
               "--samples", "0", "-j", "1", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return None, f"signoff sim did not start: {error}"
    output = done.stdout + done.stderr
    (ROOT / OUT / bench).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / bench / f"{crossing.name}.log").write_text(" ".join(command) + "\n" + output)
    try:
        figures = read_figures(output, done.returncode, bench, crossing.base,
                               {"vdd": crossing.vdd, "temp": crossing.temp}, FIGURES[bench])
    except RunFailed as failure:
        print(f"{crossing.name} {bench}: FAILED, {failure}", flush=True)
        return None, str(failure)
    print(f"{crossing.name} {bench}: done", flush=True)
    return figures, None


def main():
    parser = argparse.ArgumentParser(description="Run the crossed corners and write their table "
                                                 "into the design notes.")
    parser.add_argument("--notes", type=Path, default=NOTES)
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at a time")
    args = parser.parse_args()
    notes, workers = args.notes, args.workers
    if workers < 1:
        raise SystemExit("--workers must be at least 1")
    start = time.monotonic()

    # stage_short first, as the longest, so the workers finish together
    jobs = [(bench, crossing) for bench in FIGURES for crossing in crossings()]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(lambda job: simulate(*job), jobs))

    results = {crossing: ({}, {}) for crossing in crossings()}
    for (bench, crossing), (figures, reason) in zip(jobs, outcomes):
        if figures is None:
            results[crossing][1][bench] = reason
        else:
            results[crossing][0][bench] = figures

    wall_s = time.monotonic() - start
    text = section(results, datetime.date.today().isoformat(), wall_s, workers)
    notes.write_text(replace_section(notes.read_text(), text))

    verdicts = {crossing: judge(*outcome) for crossing, outcome in results.items()}
    for crossing, (fails, margins, _) in verdicts.items():
        for item in fails:
            print(f"{crossing.name}: fails, {item}")
        for item in margins:
            print(f"{crossing.name}: margin missed, {item}")
    failed = sum(1 for fails, _, _ in verdicts.values() if fails)
    print(f"crossed corners: {failed} of {len(verdicts)} fail, {wall_s / 60:.1f} min wall, table in {notes}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
