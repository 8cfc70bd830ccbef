import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.power import mean_power
from measure.spicedata import read_wrdata, sample_at
from measure.trip import bracket, crossing_delay, decisions, missing_side, trip_point, worst

PERIOD = 100e-9
STROBE_RISE = 44.5e-9
STROBE_FALL = 95e-9
OVERDRIVE = 1e-3         # least input past the trip for which the settling time counts
STEP_START = 1e-9        # input moves 6 ns into the reset phase
STEP_TIME = 10e-9
EDGE = 0.1e-9
VCM = 0.9
COMPARATORS = range(1, 8)
SUBRANGE = 0.15
MAX_STROBES = 150

# first strobe at each ideal threshold, then outward to 4, 8, 16 mV and on, the reach doubling
# until the decision flips, then each pass tries the middle of every bracket still wider than 0.5 mV
FIRST_STEP = 0.004
RESOLUTION = 0.0005
FULL_SCALE = 0.6

# The project's reltol of 1e-4 is relaxed here. Both values gave the same trip points within one
# 0.5 mV step on the schematic, at tt on two mismatch samples and at ss_hot (the largest error) on
# the nominal sample and two mismatch samples, and 1e-3 takes less than half the CPU.
RELTOL = "option reltol=1e-3"
MAX_STEP = "20n"

# ngspice now and then puts the time point of a PWL corner up to about 1 ps off the corner (0.8 ps
# at most over 150 searches), so a point this close counts as the corner.
CORNER_SLACK = 5e-12

SAVED = [f"v(q{k})" for k in COMPARATORS] + ["i(vsup)", "i(vrp)", "i(vrn)"]


def threshold(k):
    return (k - 4) * SUBRANGE


def staircase(levels, sign):
    """PWL corners of one input side, one level a strobe, held to the end of the run.

    The corner 0.5 ns into the next cycle forces a time point there, so a pause at the end
    of the last strobe's cycle stops before the next input step.
    """
    values = [VCM + sign * level / 2 for level in levels]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = index * PERIOD + STEP_START
        points += [(start, values[index - 1]), (start + STEP_TIME, values[index])]
    end = len(values) * PERIOD
    points += [(end + 0.5e-9, values[-1]), (MAX_STROBES * PERIOD, values[-1])]
    return " ".join(f"{time:.6e} {value:.7f}" for time, value in points)


def strobe():
    """PWL corners of the strobe for the longest run.

    A pulse source is not used because ngspice stepped over some of its edges with a long
    maximum step, and those strobes then decided on a slow edge.
    """
    points = [(0.0, "0")]
    for index in range(MAX_STROBES):
        start = index * PERIOD
        points += [(start + STROBE_RISE - EDGE / 2, "0"), (start + STROBE_RISE + EDGE / 2, "{vdd}"),
                   (start + STROBE_FALL - EDGE / 2, "{vdd}"), (start + STROBE_FALL + EDGE / 2, "0")]
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def netlist(header, cells):
    lines = [
        "comparator trip staircase",
        f".include {header}",
        f".include {cells}",
        "",
        "* SUPPLIES AND REFERENCES",
        "vsup vdda 0 {vdd}",
        "vgnd vss 0 0",
        "vrp rp 0 1.2",
        "rrp rp vrefp 20",
        "vrn rn 0 0.6",
        "rrn rn vrefn 20",
        "",
        "* INPUT",
        f"vinp sp 0 pwl({staircase([0.0], 1)})",
        f"vinn sn 0 pwl({staircase([0.0], -1)})",
        "rsp sp inp 200",
        "rsn sn inn 200",
        "cest_dacp inp 0 0.5p $ DAC estimate at the decision instant",
        "cest_dacn inn 0 0.5p $ DAC estimate at the decision instant",
        "cw_inp inp 0 41f $ wire load estimate, input bus as in the stage top",
        "cw_inn inn 0 41f $ wire load estimate, input bus as in the stage top",
        "",
        "* STROBE",
        f"vstb stb 0 pwl({strobe()})",
        "rstb stb strobe 100",
        "",
        "* LADDER AND COMPARATORS",
        "xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ladder",
    ]
    for k in COMPARATORS:
        lines.append(f"x{k} inp inn tap{k} tap{8 - k} strobe q{k} qb{k} vdda vss comparator")
        lines.append(f"cload{k} q{k} 0 20f")
        lines.append(f"cw_tap{k} tap{k} 0 6f $ wire load estimate, tap to its comparators as in the stage top")
    return "\n".join(lines + [".end"]) + "\n"


class Session:
    """One transient for the whole search. It pauses after each pass, the input staircase is
    extended with the next levels, and it resumes, so every strobe follows a real cycle and
    the mismatch draw is the same throughout."""

    def __init__(self, folder, header, cells):
        self.folder = folder
        self.levels = []
        (folder / "trip.sp").write_text(netlist(header, cells))
        self.log = open(folder / "trip.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.command(["set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                      "source trip.sp", RELTOL, "save " + " ".join(SAVED)])

    def command(self, lines):
        """Send lines and wait until they finish. Any simulator complaint fails the run."""
        self.marks += 1
        mark = f"end of step {self.marks}"
        self.process.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        else:
            raise RuntimeError("ngspice ended early, see trip.log")
        trouble = [line for line in output
                   if any(word in line.lower() for word in ("error", "too small", "abort", "warning"))]
        if trouble:
            raise RuntimeError(f"ngspice: {trouble[0].strip()}")

    def play(self, levels):
        """Simulate the next strobes and return the waveforms from the start of the run."""
        first = not self.levels
        self.levels += [float(level) for level in levels]
        if len(self.levels) > MAX_STROBES:
            raise RuntimeError(f"search needs more than {MAX_STROBES} strobes")
        end = len(self.levels) * PERIOD
        data = self.folder / "trip.txt"
        if data.exists():
            data.unlink()
        self.command([f"alter @vinp[pwl] = [ {staircase(self.levels, 1)} ]",
                      f"alter @vinn[pwl] = [ {staircase(self.levels, -1)} ]",
                      "delete all",
                      f"stop when time > {end:.6e}",
                      f"tran 1n {MAX_STROBES * PERIOD:.6e} 0 {MAX_STEP}" if first else "resume",
                      f"wrdata trip.txt {' '.join(SAVED)}"])
        waves = read_wrdata(data, SAVED)
        if not end <= waves["time"][-1] < end + STEP_START:
            raise RuntimeError(f"paused at {waves['time'][-1]:g} s, not just after {end:g} s")
        return waves

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()


def read_decisions(waves, strobes, vdd):
    """Decision of each comparator at the given strobes, read just before the strobe falls."""
    time = waves["time"]
    rises = np.asarray(strobes) * PERIOD + STROBE_RISE
    corners = np.concatenate([rises - EDGE / 2, rises + EDGE / 2])
    after = np.clip(np.searchsorted(time, corners), 1, time.size - 1)
    miss = np.minimum(np.abs(time[after] - corners), np.abs(time[after - 1] - corners))
    if np.any(miss > CORNER_SLACK):
        corner = corners[np.argmax(miss)]
        raise RuntimeError(f"strobe edge at {corner:g} s has no time point within {CORNER_SLACK:g} s")
    late = np.asarray(strobes) * PERIOD + STROBE_FALL - 1e-9
    return {k: decisions(sample_at(time, waves[f"v(q{k})"], late), vdd) for k in COMPARATORS}


def search(session, vdd):
    records = {k: ([], []) for k in COMPARATORS}
    delays = []

    def measure(levels):
        start = len(session.levels)
        waves = session.play(levels)
        strobes = np.arange(start - 1 if start else 0, len(session.levels))
        answers = read_decisions(waves, strobes, vdd)
        for k in COMPARATORS:
            # strobe rise to q within 10% of its new rail, wherever q changes
            for index in np.flatnonzero(answers[k][1:] != answers[k][:-1]) + 1:
                rise = strobes[index] * PERIOD + STROBE_RISE
                settled = (0.9 if answers[k][index] else 0.1) * vdd
                delay = crossing_delay(waves["time"], waves[f"v(q{k})"], rise, settled)
                delays.append((k, session.levels[strobes[index]], delay))
            records[k][0].extend(levels)
            records[k][1].extend(answers[k][-len(levels):])
        return waves

    # COARSE
    # a leading strobe at the top of the range gives the first counted one a previous cycle
    session.play([FULL_SCALE])
    waves = measure([threshold(k) for k in COMPARATORS])
    side = {k: -1 if dict(zip(*records[k]))[threshold(k)] else 1 for k in COMPARATORS}
    reach = {k: 0.0 for k in COMPARATORS}
    step = {k: 0.0 for k in COMPARATORS}
    while True:
        pending = [k for k in COMPARATORS if missing_side(records[k][1])
                   or np.diff(bracket(*records[k]))[0] > step[k] * (1 + 1e-6)]
        if not pending:
            break
        for k in pending:
            step[k] = max(FIRST_STEP, reach[k])
            reach[k] += step[k]
        levels = [threshold(k) + side[k] * reach[k] for k in pending]
        if any(abs(level) > FULL_SCALE + 1e-9 for level in levels):
            raise RuntimeError(f"a comparator does not flip within +-{FULL_SCALE} V")
        waves = measure(levels)

    # HALVING
    while True:
        brackets = {k: bracket(*records[k]) for k in COMPARATORS}
        wide = [k for k, (low, high) in brackets.items() if high - low > RESOLUTION * (1 + 1e-6)]
        if not wide:
            break
        waves = measure([0.5 * sum(brackets[k]) for k in wide])
    return records, len(session.levels), delays, waves


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    session = Session(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        records, strobes, delays, waves = search(session, vdd)
    finally:
        session.close()

    trips = {k: trip_point(*records[k]) for k in COMPARATORS}
    errors = [1e3 * (trips[k] - threshold(k)) for k in COMPARATORS]
    index, largest = worst(errors)

    # an input close to the trip regenerates slowly, and the stage accepts a late bit
    counted = [delay for k, level, delay in delays if abs(level - trips[k]) >= OVERDRIVE]
    if not counted:
        raise RuntimeError(f"no output toggled with {1e3 * OVERDRIVE:g} mV overdrive")

    # power over the whole search, leading strobe left out
    time = waves["time"]
    window = (PERIOD, strobes * PERIOD)
    comparators = mean_power(time, np.full(time.size, vdd), waves["i(vsup)"], *window)
    ladder = (mean_power(time, np.full(time.size, 1.2), waves["i(vrp)"], *window)
              + mean_power(time, np.full(time.size, 0.6), waves["i(vrn)"], *window))
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"error_mv = {abs(largest):.3f}")
    for k, error in zip(COMPARATORS, errors):
        print(f"err{k}_mv = {error:.3f}")
    print(f"worst_comparator = {index + 1}")
    print(f"strobes = {strobes}")
    print(f"q_delay_ns = {1e9 * max(counted):.3f}")
    print(f"comparators_uw = {1e6 * comparators:.2f}")
    print(f"ladder_uw = {1e6 * ladder:.2f}")
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"comp_trip failed: {failure}", file=sys.stderr)
        sys.exit(1)
