import os
import subprocess
import sys

import numpy as np
import pytest

from measure.lfsr import read_bits
from measure.stage import PERIOD_S, check_supply, dac_level, dither_level, supply_gain_change

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "supply_gain_post.py")
LEVELS = [-0.30875, 0.12625, 0.33875, -0.24625]   # codes 1, 4, 6, 2
CODES = [1, 4, 6, 2]


# FIGURE

def test_change_known_answer():
    assert supply_gain_change(4.0, 4.02, 0.04) == pytest.approx(100 * 0.02 / 4.01 / 4, rel=1e-12)


def test_change_ignores_order_and_sign_of_the_step():
    assert supply_gain_change(4.02, 4.0, 0.04) == supply_gain_change(4.0, 4.02, 0.04)
    assert supply_gain_change(-4.0, -4.02, 0.04) == pytest.approx(supply_gain_change(4.0, 4.02, 0.04))


def test_change_scales_with_span():
    assert supply_gain_change(4.0, 4.02, 0.02) == pytest.approx(2 * supply_gain_change(4.0, 4.02, 0.04))


@pytest.mark.parametrize("low, high, span", [
    (0.0, 4.0, 0.04), (4.0, np.nan, 0.04), (4.0, -4.0, 0.04), (4.0, 4.02, 0.0), (4.0, 4.02, -0.04),
])
def test_change_rejects(low, high, span):
    with pytest.raises(ValueError):
        supply_gain_change(low, high, span)


def test_supply_check():
    check_supply([1.6, 1.6004, 1.5996], 1.6)
    with pytest.raises(ValueError):
        check_supply([1.6, 1.602], 1.6)
    with pytest.raises(ValueError):
        check_supply([], 1.6)


# POST SCRIPT

def write_side(path, supply, gain, codes=CODES, supply_error=0.0):
    """A stage transient sampled every ns: four held levels after three warm-up cycles."""
    bits = read_bits(os.path.join(ROOT, "benches", "stimulus", "dither_bits.txt"))
    time = np.arange(0, 700) * 1e-9
    cycle = np.minimum((time / PERIOD_S).astype(int), 6)
    vin = np.array([LEVELS[max(c - 3, 0)] for c in cycle])
    code = np.array([codes[max(c - 3, 0)] for c in cycle])
    dither = np.array([bits[c] for c in cycle])
    residue = gain * (vin - dac_level(code) - dither_level(dither))
    columns = {"v(vdda)": np.full(time.size, supply + supply_error), "v(vddd)": np.full(time.size, supply),
               "vin": vin, "residue": residue}
    for k in range(1, 8):
        columns[f"v(q{k})"] = np.where(code >= k, supply, 0.0)
    columns["v(dith)"] = dither * supply
    with open(path, "w") as out:
        out.write(" ".join(["time", *columns]) + "\n")
        for i, t in enumerate(time):
            out.write(" ".join(f"{value:.10e}" for value in [t, *(column[i] for column in columns.values())]) + "\n")


def run_post(folder, vdd=1.8):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, POST], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_post_known_answer(tmp_path):
    write_side(tmp_path / "supply_gain_low.txt", 1.78, 4.0)
    write_side(tmp_path / "supply_gain_high.txt", 1.82, 4.02)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_low"] == pytest.approx(4.0, rel=1e-5)
    assert found["gain_high"] == pytest.approx(4.02, rel=1e-5)
    assert found["gain_pct_per_10mv"] == pytest.approx(0.1247, rel=1e-3)


def test_post_fails_without_a_side(tmp_path):
    write_side(tmp_path / "supply_gain_low.txt", 1.78, 4.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gain_pct_per_10mv" not in result.stdout


def test_post_fails_when_the_supply_was_not_set(tmp_path):
    write_side(tmp_path / "supply_gain_low.txt", 1.78, 4.0)
    write_side(tmp_path / "supply_gain_high.txt", 1.82, 4.02, supply_error=-0.04)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "supply strays" in result.stderr


def test_post_fails_on_codes_of_one_side(tmp_path):
    write_side(tmp_path / "supply_gain_low.txt", 1.78, 4.0, codes=[4, 5, 6, 4])
    write_side(tmp_path / "supply_gain_high.txt", 1.82, 4.02, codes=[4, 5, 6, 4])
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_post_fails_on_garbled_file(tmp_path):
    write_side(tmp_path / "supply_gain_low.txt", 1.78, 4.0)
    (tmp_path / "supply_gain_high.txt").write_text("time residue\n0 abc\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
