import numpy as np
import pytest

from measure.match import residue_difference


def test_known_difference():
    model = np.array([0.1, -0.2, 0.3, 0.0])
    found = residue_difference(model + [0.003, -0.004, 0.0, 0.0], model)
    assert found["residue_rms_mv"] == pytest.approx(2.5, rel=1e-9)
    assert found["residue_max_mv"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("difference", [[0.001, -0.006], [-0.006, 0.001]])
def test_largest_in_either_order(difference):
    model = np.array([0.2, -0.1])
    assert residue_difference(model + difference, model)["residue_max_mv"] == pytest.approx(6.0, rel=1e-9)


def test_identical_records_give_zero():
    record = np.linspace(-0.5, 0.5, 128)
    assert residue_difference(record, record) == {"residue_rms_mv": 0.0, "residue_max_mv": 0.0}


@pytest.mark.parametrize("transistor, model", [
    ([0.1, 0.2], [0.1]), ([], []), ([0.1, np.nan], [0.1, 0.2]), ([[0.1, 0.2]], [[0.1, 0.2]]),
])
def test_bad_records_raise(transistor, model):
    with pytest.raises(ValueError):
        residue_difference(transistor, model)
