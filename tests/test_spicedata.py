import numpy as np
import pytest

from measure.spicedata import read_wrdata, sample_at

SAMPLE = "wrdata_sample.txt"  # ngspice 45: 1 V pulse at 1 ns through 1 kohm into 1 pF, numdgt=10


# REAL NGSPICE FILE

def test_sample_columns(cases):
    data = read_wrdata(cases / SAMPLE, ["v(a)", "v(b)", "i(vs)"])
    assert set(data) == {"time", "v(a)", "v(b)", "i(vs)"}
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(5e-9)
    assert data["v(a)"][-1] == pytest.approx(1.0)
    assert 0.97 < data["v(b)"][-1] < 0.99


def test_sample_source_current_sign(cases):
    data = read_wrdata(cases / SAMPLE, ["v(a)", "v(b)", "i(vs)"])
    expected = -(data["v(a)"] - data["v(b)"]) / 1e3
    assert np.allclose(data["i(vs)"], expected, rtol=0, atol=1e-12)
    assert data["i(vs)"].min() < -1e-4


def test_branch_name_and_case(cases):
    data = read_wrdata(cases / SAMPLE, ["i(vs)", "vs#branch", "V(B)"])
    assert np.array_equal(data["i(vs)"], data["vs#branch"])
    assert data["V(B)"][-1] > 0.97


# BAD INPUT

def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_missing_name(cases):
    with pytest.raises(ValueError, match="no column"):
        read_wrdata(cases / SAMPLE, ["v(c)"])


def test_names_must_be_a_list(cases):
    with pytest.raises(ValueError):
        read_wrdata(cases / SAMPLE, "v(a)")
    with pytest.raises(ValueError):
        read_wrdata(cases / SAMPLE, [])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data rows"),
    (" 0 1\n 1e-9 2\n", "no header"),
    (" time v(a)\n 0 1\n 1e-9\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9 1.2.3\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "NaN"),
    (" time v(a) time v(a)\n 0 1 0 1\n", "repeated"),
])
def test_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)"])


# INTERPOLATION

def test_sample_at_known_values():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, -2.0]
    assert np.allclose(sample_at(time, values, [0.5, 2.0, 3.0]), [1.0, 0.0, -2.0])


@pytest.mark.parametrize("time, values, instants", [
    ([0.0, 1.0, 3.0], [0, 1, 2], [3.5]),
    ([0.0, 1.0, 3.0], [0, 1, 2], [-0.1]),
    ([0.0, 2.0, 1.0], [0, 1, 2], [0.5]),
    ([0.0, 1.0, 1.0], [0, 1, 2], [0.5]),
    ([0.0, 1.0, 3.0], [0, 1], [0.5]),
    ([0.0, 1.0, 3.0], [0, np.nan, 2], [0.5]),
    ([0.0, 1.0, 3.0], [0, 1, 2], []),
    ([0.0], [0], [0.0]),
])
def test_sample_at_rejects(time, values, instants):
    with pytest.raises(ValueError):
        sample_at(time, values, instants)
