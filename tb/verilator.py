import shutil
import subprocess

from icarus import CLOCK_GATE, RTL, BenchError

BUILD_OPTIONS = ["--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1"]


def simulate(name, bench, folder, plusargs=()):
    """Build the RTL and the clock gate model with one bench in Verilator, run it and return what
    it printed."""
    for tool in ("verilator", "c++"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    build = folder / f"{name}_verilator"
    shutil.rmtree(build, ignore_errors=True)
    top = bench.stem
    compiled = subprocess.run(["verilator", *BUILD_OPTIONS, "--top-module", top, "--Mdir", str(build),
                               "-o", name, str(RTL), str(CLOCK_GATE), str(bench)],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    image = build / name
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"verilator failed on {bench.name}, see {name}_compile.log")
    run = subprocess.run([str(image), *plusargs], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} stopped with code {run.returncode}, see {name}.log")
    return run.stdout
