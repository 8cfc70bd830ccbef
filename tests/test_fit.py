import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import fit  # noqa: E402

POST = ROOT / "benches" / "amp_sweep_post.py"


def sweep(a0, a1, a2, a3, points=33):
    x = np.linspace(-0.075, 0.075, points)
    return x, a0 + a1 * x + a2 * x ** 2 + a3 * x ** 3


# CUBIC FIT

def test_recovers_unequal_coefficients():
    x, y = sweep(0.01, -4.6, 0.8, 5.0)
    a0, a1, a2, a3 = fit.cubic(x, y)
    assert a0 == pytest.approx(0.01, abs=1e-12)
    assert a1 == pytest.approx(-4.6, rel=1e-9)
    assert a2 == pytest.approx(0.8, rel=1e-9)
    assert a3 == pytest.approx(5.0, rel=1e-9)


def test_signs_follow_the_data():
    x, y = sweep(0.0, 4.6, -0.8, -5.0)
    _, a1, a2, a3 = fit.cubic(x, y)
    assert (a1, a2, a3) == pytest.approx((4.6, -0.8, -5.0), rel=1e-9)


def test_order_of_points_does_not_matter():
    x, y = sweep(-0.002, -4.2, 0.3, 2.0)
    forward = fit.cubic(x, y)
    backward = fit.cubic(x[::-1], y[::-1])
    assert backward == pytest.approx(forward, rel=1e-9, abs=1e-12)


def test_offset_does_not_leak_into_a2():
    x, y = sweep(0.05, -4.6, 0.0, 5.0)
    _, _, a2, _ = fit.cubic(x, y)
    assert abs(a2) < 1e-9


# HARMONICS

def test_harmonics_known_answer():
    hd2, hd3 = fit.harmonics_dbc(-4.6, 0.8, 5.0)
    assert hd2 == pytest.approx(-43.7127, abs=1e-3)
    assert hd3 == pytest.approx(-56.3145, abs=1e-3)


def test_harmonics_other_answer():
    hd2, hd3 = fit.harmonics_dbc(4.6, -0.3, -2.0)
    assert hd2 == pytest.approx(-52.2321, abs=1e-3)
    assert hd3 == pytest.approx(-64.2733, abs=1e-3)


def test_harmonics_scale_with_amplitude():
    hd2_small, hd3_small = fit.harmonics_dbc(-4.6, 0.8, 5.0, amplitude=0.0375)
    hd2, hd3 = fit.harmonics_dbc(-4.6, 0.8, 5.0)
    assert hd2 - hd2_small == pytest.approx(6.0206, abs=1e-3)
    assert hd3 - hd3_small == pytest.approx(12.0412, abs=1e-3)


def test_harmonics_do_not_swap():
    hd2, hd3 = fit.harmonics_dbc(-4.6, 0.8, 0.5)
    assert hd2 > hd3
    hd2, hd3 = fit.harmonics_dbc(-4.6, 0.08, 5.0)
    assert hd3 > hd2


def test_fit_then_harmonics():
    x, y = sweep(0.003, -4.6, 0.8, 5.0)
    _, a1, a2, a3 = fit.cubic(x, y)
    hd2, hd3 = fit.harmonics_dbc(a1, a2, a3)
    assert hd2 == pytest.approx(-43.7127, abs=1e-3)
    assert hd3 == pytest.approx(-56.3145, abs=1e-3)


# BAD INPUT

def test_too_few_points_raise():
    x, y = sweep(0.0, -4.6, 0.8, 5.0, points=3)
    with pytest.raises(ValueError):
        fit.cubic(x, y)


def test_repeated_points_raise():
    x = np.array([0.0, 0.0, 0.01, 0.01, 0.02])
    with pytest.raises(ValueError):
        fit.cubic(x, -4.6 * x)


def test_nan_raises():
    x, y = sweep(0.0, -4.6, 0.8, 5.0)
    y[7] = np.nan
    with pytest.raises(ValueError):
        fit.cubic(x, y)


def test_unequal_lengths_raise():
    x, y = sweep(0.0, -4.6, 0.8, 5.0)
    with pytest.raises(ValueError):
        fit.cubic(x, y[:-1])


def test_zero_gain_raises():
    with pytest.raises(ValueError):
        fit.harmonics_dbc(0.0, 0.8, 5.0)


def test_nonfinite_coefficient_raises():
    with pytest.raises(ValueError):
        fit.harmonics_dbc(-4.6, float("nan"), 5.0)


# SWEEP FILE

def write_sweep(path, x, y):
    path.write_text("".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(x, y)))


def test_reads_wrdata_columns(tmp_path):
    x, y = sweep(0.0, -4.6, 0.8, 5.0)
    write_sweep(tmp_path / "s.txt", x, y)
    read_x, read_y = fit.read_sweep(tmp_path / "s.txt")
    assert read_x == pytest.approx(x, abs=1e-12)
    assert read_y == pytest.approx(y, rel=1e-9)


def test_garbled_file_raises(tmp_path):
    (tmp_path / "s.txt").write_text(" 0.01 -0.046\n 0.02 abc\n")
    with pytest.raises(ValueError):
        fit.read_sweep(tmp_path / "s.txt")


def test_single_column_raises(tmp_path):
    (tmp_path / "s.txt").write_text(" 0.01\n 0.02\n")
    with pytest.raises(ValueError):
        fit.read_sweep(tmp_path / "s.txt")


def test_empty_file_raises(tmp_path):
    (tmp_path / "s.txt").write_text("\n")
    with pytest.raises(ValueError):
        fit.read_sweep(tmp_path / "s.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        fit.read_sweep(tmp_path / "absent.txt")


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, number = line.partition(" = ")
        values[name.strip()] = float(number)
    return values


def test_post_prints_figures(tmp_path):
    x, y = sweep(0.001, -4.6, 0.8, 5.0)
    write_sweep(tmp_path / "amp_sweep.txt", x, y)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd2_dbc"] == pytest.approx(-43.713, abs=2e-3)
    assert values["hd3_dbc"] == pytest.approx(-56.315, abs=2e-3)
    assert values["a1"] == pytest.approx(-4.6, rel=1e-5)
    assert values["a2"] == pytest.approx(0.8, rel=1e-5)
    assert values["a3"] == pytest.approx(5.0, rel=1e-5)


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "hd2_dbc" not in result.stdout


def test_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "amp_sweep.txt").write_text("x y\n1 2\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "hd2_dbc" not in result.stdout


def test_post_fails_on_short_sweep(tmp_path):
    x, y = sweep(0.0, -4.6, 0.8, 5.0, points=17)
    write_sweep(tmp_path / "amp_sweep.txt", x, y)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "hd2_dbc" not in result.stdout
