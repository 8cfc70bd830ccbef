import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_sweep_post  # noqa: E402
import comp_trip  # noqa: E402
import noise_post  # noqa: E402
from measure import lfsr, spicedata, stage, weights  # noqa: E402
from measure.trip import trip_point  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DITHER_BITS = BENCHES / "stimulus" / "dither_bits.txt"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CELL_FOLDER = "cells/"
ONE_THREAD = "set num_threads=1"
TROUBLE = ("error", "abort", "too small", "fatal")

WEIGHT_LEVELS = 16
COMPARATOR_ERROR_V = 0.030


# DECKS

def expand(path, root=ROOT):
    """Text of a project deck with its own includes inlined and its cell includes left out.

    The cells come from the netlist that the run is given, so a deck's `.include cells/...`
    lines are dropped as signoff drops them.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: deck not found")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).strip("'\"")
        if name.startswith(CELL_FOLDER):
            continue
        included = root / name
        if not included.is_file():
            raise ValueError(f"{path}: included file {name} not found under {root}")
        lines.append(expand(included, root))
    return "\n".join(lines)


def extracted_nets(netlist):
    """Net and device names of each cell that signoff netlists from its extraction."""
    cells = {}
    cell = None
    for line in Path(netlist).read_text().splitlines():
        title = re.match(r"^\*\s*(\w+), extracted\b", line)
        if title:
            cell = title.group(1)
            cells[cell] = set()
        elif line.lower().startswith(".ends"):
            cell = None
        elif cell and not line.startswith("*"):
            cells[cell].update(re.findall(r"[\w.]+", line.split("=")[0]))
    return cells


def flat_probes(text, netlist):
    """Probes of nets inside an extracted cell, x1.x2.n, renamed to its flat net x1.x2_n.

    An extraction is one flat subcircuit whose inner nets keep the schematic's path with '_'
    for '.'. signoff renames such probes in the decks that it runs itself; a command bench's own
    decks need the same.
    """
    cells = extracted_nets(netlist)
    if not cells:
        return text
    instances = {}
    for match in re.finditer(r"^(x\w+)\b(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE):
        words = match.group(2).replace("\n+", " ").split()
        names = [word for word in words if "=" not in word]
        if names:
            instances[match.group(1).lower()] = names[-1]

    def rename(match):
        instance, path = match.group(1), match.group(2)
        cell = instances.get(instance.lower())
        if cell not in cells:
            return match.group(0)
        flat = path.replace(".", "_")
        if flat not in cells[cell]:
            raise ValueError(f"probe {instance}.{path}: no net {flat} in the extraction of {cell}")
        return f"{instance}.{flat}"

    return re.sub(r"\b(x\w+)\.(\w+(?:\.\w+)+)\b", rename, text)


def deck(path, header, netlist, root=ROOT):
    """A project deck ready to run at the corner: title, corner header, cell netlist, body."""
    text = flat_probes(expand(path, root), netlist)
    if ONE_THREAD not in text:
        raise ValueError(f"{path}: the deck must '{ONE_THREAD}'")
    title, _, body = text.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body]) + "\n"


def check_log(text, returncode):
    """A batch run that exited non-zero or printed any simulator complaint has failed."""
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}")
    for line in text.splitlines():
        if any(word in line.lower() for word in TROUBLE):
            raise RuntimeError(f"ngspice: {line.strip()}")


def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, result.returncode)


def amplifier_view(netlist):
    """'extracted' or 'schematic', from the title that signoff gives gmr_amp in the netlist."""
    titles = [line[1:].strip() for line in Path(netlist).read_text().splitlines()
              if re.match(r"^\*\s*gmr_amp\b", line)]
    if titles == ["gmr_amp"]:
        return "schematic"
    if len(titles) == 1 and titles[0].startswith("gmr_amp, extracted"):
        return "extracted"
    raise ValueError(f"{netlist}: cannot tell how gmr_amp is netlisted from {titles}")


# BLOCK RUNS

def amplifier(folder, header, netlist):
    """a0 to a3 of the amplifier's 33-point static sweep at vcmx."""
    folder = Path(folder) / "amp_sweep"
    simulate(folder, "amp_sweep", deck(BENCHES / "amp_sweep.sp", header, netlist))
    return amp_sweep_post.coefficients(folder / "amp_sweep.txt")


def stage_run(folder, header, netlist, name, vdd, count):
    """Input, residue, code and dither bit of each counted conversion of a stage transient."""
    folder = Path(folder) / name
    simulate(folder, name, deck(BENCHES / f"{name}.sp", header, netlist))
    data = spicedata.read_wrdata(folder / f"{name}.txt", stage.STAGE_VECTORS)
    vin, residue, code, bits = stage.conversions(data, vdd, count)
    stage.check_dither(bits, lfsr.read_bits(DITHER_BITS))
    return vin, residue, code, bits


def stage_weights(folder, header, netlist, vdd, cubic):
    """beta, DAC levels and dither of the stage from sixteen held levels, through the amplifier's cubic."""
    vin, residue, code, bits = stage_run(folder, header, netlist, "stage_weights", vdd, WEIGHT_LEVELS)
    _, a1, a2, a3 = cubic
    x = weights.amplifier_input(residue, a1, a2, a3)
    return weights.fit(vin, code, bits, x)


def trips(folder, header, netlist, vdd):
    """The seven comparator trips in volts from the comp_trip search."""
    folder = Path(folder) / "comp_trip"
    folder.mkdir(parents=True, exist_ok=True)
    session = comp_trip.Session(folder, header, netlist)
    try:
        records, *_ = comp_trip.search(session, vdd)
    finally:
        session.close()
    return tuple(trip_point(*records[k]) for k in comp_trip.COMPARATORS)


def with_comparator_error(trips_v, error_v=COMPARATOR_ERROR_V):
    """Trips moved by the comparator error limit, up for k = 1, 3, 5, 7 and down for k = 2, 4, 6."""
    trips_v = np.asarray(trips_v, dtype=float)
    if trips_v.shape != (7,) or not np.all(np.isfinite(trips_v)):
        raise ValueError("seven finite trips are needed")
    if not np.all(np.diff(trips_v) > 0):
        raise ValueError("trips must rise with k")
    signs = np.array([1, -1, 1, -1, 1, -1, 1])
    return tuple(float(trip) for trip in trips_v + signs * error_v)


def noise(folder, header, netlist):
    """Figures of the .noise bench, input_uv among them."""
    folder = Path(folder) / "noise"
    simulate(folder, "noise", deck(BENCHES / "noise.sp", header, netlist))
    return noise_post.figures(folder)
