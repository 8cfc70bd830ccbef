import math
import re

HEADER = re.compile(r"(?P<bench>\S+) (?P<corner>\S+)(?P<settings>(?: [A-Za-z_]\w*=\S+)*): (?P<rest>.*)")
PAIR = re.compile(r"([A-Za-z_]\w*)=(\S+)")


class RunFailed(Exception):
    """A run that gave no usable figure. The message is the reason."""


def _last_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "nothing printed"


def _settings(text, printed):
    found = dict(PAIR.findall(text))
    if set(found) != set(printed):
        raise RunFailed(f"run settings {text.strip() or 'none'} differ from the requested {printed}")
    for name, wanted in printed.items():
        try:
            value = float(found[name])
        except ValueError:
            raise RunFailed(f"run setting {name}={found[name]} is not a number") from None
        if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-9):
            raise RunFailed(f"run was at {name}={found[name]}, not {wanted}")


def read_figures(output, returncode, bench, corner, settings, names):
    """Figures of one `signoff sim` run of a bench at a corner with --at settings, as floats.

    signoff prints one line a run, "BENCH CORNER [NAME=VALUE ...]: " followed by either the
    figures as "name=value, ..." or the reason the run failed.
    """
    lines = [match for match in (HEADER.fullmatch(line.strip()) for line in output.splitlines())
             if match and match["bench"] == bench and match["corner"] == corner]
    if not lines:
        raise RunFailed(f"no result line for {bench} at {corner} (exit {returncode}): {_last_line(output)}")
    if len(lines) > 1:
        raise RunFailed(f"{len(lines)} result lines for {bench} at {corner}")
    line = lines[0]
    _settings(line["settings"], settings)

    # FIGURES OR REASON
    parts = line["rest"].split(", ")
    pairs = [PAIR.fullmatch(part) for part in parts]
    if not all(pairs):
        raise RunFailed(line["rest"])
    if returncode != 0:
        raise RunFailed(f"signoff sim exited with {returncode} after printing figures")
    printed = {}
    for pair in pairs:
        name, value = pair.groups()
        if name in printed:
            raise RunFailed(f"{bench} printed {name} twice")
        printed[name] = value

    figures = {}
    for name in names:
        if name not in printed:
            raise RunFailed(f"{bench} printed no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise RunFailed(f"{bench} printed {name}={printed[name]}") from None
        if not math.isfinite(value):
            raise RunFailed(f"{bench} printed {name}={printed[name]}")
        figures[name] = value
    return figures
