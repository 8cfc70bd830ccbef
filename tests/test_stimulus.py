import numpy as np
import pytest

import gen_stimulus
from measure.lfsr import dither_bits, read_bits

STIMULUS = gen_stimulus.Path(gen_stimulus.__file__).parent / "stimulus"
FILES = ("dither.pwl", "dither_bits.txt")


def pwl_points(path):
    lines = path.read_text().splitlines()
    points = [line.split()[1:] for line in lines[2:-1]]
    return np.array([[float(time[:-1]) * 1e-9, float(level)] for time, level in points])


def test_committed_files_are_current(tmp_path):
    gen_stimulus.write(tmp_path)
    for name in FILES:
        assert (tmp_path / name).read_bytes() == (STIMULUS / name).read_bytes(), f"{name} is stale"


def test_generated_notice():
    for name in FILES:
        first = (STIMULUS / name).read_text().splitlines()[0]
        assert first[0] in "*#" and "gen_stimulus.py" in first


def test_bits_file():
    assert read_bits(STIMULUS / "dither_bits.txt") == dither_bits(131)


def test_pwl_levels_and_edges():
    points = pwl_points(STIMULUS / "dither.pwl")
    time, level = points[:, 0], points[:, 1]
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(13100e-9)

    bits = dither_bits(131)
    sampled = np.interp(np.arange(131) * 100e-9 + 44e-9, time, level)
    assert np.array_equal(sampled, bits)

    before_edge = np.interp(np.arange(1, 131) * 100e-9 + 9.99e-9, time, level)
    assert np.array_equal(before_edge, bits[:130])

    moves = np.flatnonzero(np.diff(level) != 0)
    assert np.allclose(np.diff(time)[moves], 100e-12)
    assert np.allclose(time[moves] % 100e-9, 10e-9)
