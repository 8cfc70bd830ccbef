import numpy as np
import pytest

from measure.convergence import (
    CHECKPOINT_SAMPLES, FINAL_SAMPLES, checkpoints, converged_at, worst_convergence, worst_sndr,
)

SAMPLES = checkpoints()
WOBBLE = 0.3 * np.sin(np.arange(len(SAMPLES)))


def settling(settle_index, before, after):
    """SNDR at `before` up to a checkpoint and wobbling about `after` from it on."""
    values = np.where(np.arange(len(SAMPLES)) < settle_index, before, after) + WOBBLE
    values[-1] = after
    return list(values)


# CHECKPOINTS

def test_checkpoints_every_two_to_the_sixteen():
    assert len(SAMPLES) == 64
    assert SAMPLES[0] == CHECKPOINT_SAMPLES == 65536
    assert SAMPLES[-1] == FINAL_SAMPLES == 4194304
    assert set(np.diff(SAMPLES)) == {65536}


@pytest.mark.parametrize("final, step", [(100, 30), (0, 1), (1 << 22, 0), (4194304.0, 65536)])
def test_checkpoints_reject(final, step):
    with pytest.raises(ValueError):
        checkpoints(final, step)


# R12 RULE

def test_estimator_stuck_at_its_start_never_converges():
    assert converged_at(SAMPLES, settling(0, 32.0, 32.0)) is None


def test_converging_estimator():
    sndr = settling(11, 30.0, 61.2)
    assert converged_at(SAMPLES, sndr) == 12 * 65536


def test_slow_estimator_converges_later():
    assert converged_at(SAMPLES, settling(40, 45.0, 61.2)) == 41 * 65536


def test_drift_moves_the_answer_after_the_drift():
    sndr = settling(11, 30.0, 62.0)
    sndr[40:] = list(59.5 + WOBBLE[40:])
    sndr[-1] = 59.5
    assert converged_at(SAMPLES, sndr) == 41 * 65536


def test_drift_below_the_floor_never_converges():
    sndr = settling(11, 30.0, 62.0)
    sndr[40:] = [56.0] * (len(SAMPLES) - 40)
    assert converged_at(SAMPLES, sndr) is None


def test_a_dip_restarts_the_count():
    sndr = settling(11, 30.0, 61.2)
    sndr[30] = 55.0
    assert converged_at(SAMPLES, sndr) == 32 * 65536


def test_overshoot_beyond_the_band_counts_as_unsettled():
    sndr = settling(11, 30.0, 60.0)
    sndr[20] = 61.5
    assert converged_at(SAMPLES, sndr) == 22 * 65536


def test_band_and_floor_are_inclusive():
    sndr = [57.0] * len(SAMPLES)
    sndr[:5] = [58.0] * 5
    assert converged_at(SAMPLES, sndr) == 65536
    sndr[4] = 58.01
    assert converged_at(SAMPLES, sndr) == 6 * 65536


def test_final_checkpoint_alone():
    assert converged_at([FINAL_SAMPLES], [60.0]) == FINAL_SAMPLES
    assert converged_at([FINAL_SAMPLES], [56.9]) is None


def test_numpy_checkpoints():
    assert converged_at(np.array(SAMPLES), np.array(settling(11, 30.0, 61.2))) == 12 * 65536


@pytest.mark.parametrize("samples, sndr", [
    ([], []),
    (SAMPLES, [60.0] * 63),
    (SAMPLES[:-1], [60.0] * 63),
    (SAMPLES[::-1], [60.0] * 64),
    ([65536, 65536, FINAL_SAMPLES], [60.0] * 3),
    ([0, FINAL_SAMPLES], [60.0] * 2),
    ([65536.0, FINAL_SAMPLES], [60.0] * 2),
    ([65536, FINAL_SAMPLES], [60.0, float("nan")]),
    ([65536, FINAL_SAMPLES], [60.0, None]),
    ([65536, FINAL_SAMPLES], ["sixty", 60.0]),
])
def test_garbled_record_raises(samples, sndr):
    with pytest.raises(ValueError):
        converged_at(samples, sndr)


# WORST OF TWO STARTS

def test_worst_sndr_in_both_orders():
    assert worst_sndr({"4/3.5": 61.2, "4/4.5": 58.7}) == ("4/4.5", 58.7)
    assert worst_sndr({"4/4.5": 58.7, "4/3.5": 61.2}) == ("4/4.5", 58.7)
    assert worst_sndr({"4/3.5": 58.7, "4/4.5": 61.2}) == ("4/3.5", 58.7)
    assert worst_sndr({"4/4.5": 61.2, "4/3.5": 58.7}) == ("4/3.5", 58.7)


def test_worst_convergence_in_both_orders():
    assert worst_convergence({"4/3.5": 786432, "4/4.5": 1048576}) == ("4/4.5", 1048576)
    assert worst_convergence({"4/4.5": 1048576, "4/3.5": 786432}) == ("4/4.5", 1048576)
    assert worst_convergence({"4/3.5": 1048576, "4/4.5": 786432}) == ("4/3.5", 1048576)
    assert worst_convergence({"4/4.5": 786432, "4/3.5": 1048576}) == ("4/3.5", 1048576)


def test_never_converged_is_worst_in_both_orders():
    assert worst_convergence({"4/3.5": 65536, "4/4.5": None}) == ("4/4.5", None)
    assert worst_convergence({"4/4.5": None, "4/3.5": 65536}) == ("4/4.5", None)
    assert worst_convergence({"4/3.5": None, "4/4.5": FINAL_SAMPLES}) == ("4/3.5", None)
    assert worst_convergence({"4/4.5": FINAL_SAMPLES, "4/3.5": None}) == ("4/3.5", None)


@pytest.mark.parametrize("by_start", [
    {}, [("4/3.5", 60.0)], {"4/3.5": float("nan"), "4/4.5": 60.0}, {"4/3.5": None, "4/4.5": 60.0},
    {"4/3.5": "60", "4/4.5": 60.0}, {"4/3.5": True, "4/4.5": 60.0}, {"4/3.5": float("-inf")},
])
def test_worst_sndr_rejects(by_start):
    with pytest.raises(ValueError):
        worst_sndr(by_start)


@pytest.mark.parametrize("by_start", [
    {}, [("4/3.5", 65536)], {"4/3.5": 0, "4/4.5": 65536}, {"4/3.5": 65536.0, "4/4.5": 65536},
    {"4/3.5": float("nan"), "4/4.5": 65536}, {"4/3.5": True, "4/4.5": 65536}, {"4/3.5": -65536},
])
def test_worst_convergence_rejects(by_start):
    with pytest.raises(ValueError):
        worst_convergence(by_start)
