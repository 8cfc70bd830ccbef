import math

import numpy as np
import pytest

import model_limits
from measure.limits import Best, alpha3_distance, best_alphas, golden_max, largest
from measure.linearity import Linearity
from model.calibration import precompute
from model.formats import to_alpha
from model.stage import ideal_parameters
import model_figures
from model_figures import (CAL_SAMPLES, CHECK_EVERY, TEST_SEEDS, Record, bank_sndr, run_start,
                           settled_count)
from model_limits import limit_figures, limit_stages, needed_alphas

NEVER = CAL_SAMPLES + CHECK_EVERY


# STAGES AT THE LIMITS

def test_limit_stages():
    stages = limit_stages()
    assert len(stages) == 24
    assert model_limits.HD2_RATIO == pytest.approx(0.168, abs=0.001)
    assert model_limits.HD3_RATIO == pytest.approx(4.49, abs=0.01)

    stage = stages["g3p5_hd2neg_hd3comp_alt30"]
    assert stage.gain == pytest.approx(3.5)
    assert stage.a1 == pytest.approx(-3.5 / 0.86)
    assert stage.a2 / stage.a1 == pytest.approx(-0.168, abs=0.001)
    assert stage.a3 / stage.a1 == pytest.approx(-4.49, abs=0.01)
    assert stage.noise_v == 200e-6
    # 30 mV up for comparators 1, 3, 5, 7 and down for 2, 4, 6
    assert stage.trips_v[:2] == pytest.approx([-0.45 + 0.03, -0.30 - 0.03])
    assert stages["g4p5_hd2pos_hd3exp_alt30"].a3 / stages["g4p5_hd2pos_hd3exp_alt30"].a1 > 0


def test_random_trips_are_seeded_draws_of_10_mv():
    ideal = np.array(ideal_parameters().trips_v)
    first, second = (np.array(limit_stages()[f"g4p5_hd2pos_hd3comp_draw{seed}"].trips_v) - ideal
                     for seed in model_limits.TRIP_SEEDS)
    assert np.array_equal(first, np.array(limit_stages()["g4p5_hd2pos_hd3comp_draw31"].trips_v) - ideal)
    assert not np.allclose(first, second)
    assert 0.002 < np.std(np.concatenate([first, second])) < 0.02
    assert np.abs(np.concatenate([first, second])).max() < 0.04


def test_needed_alphas_known_answer():
    alpha1, alpha2, alpha3 = needed_alphas(ideal_parameters(gain=3.5, hd2_ratio=0.168, hd3_ratio=4.49))
    assert alpha1 == pytest.approx(4 / 3.5)
    assert alpha2 == pytest.approx(0.0217, abs=1e-4)
    # 4.49 x 0.86^2 x (1.2/4096)^2 x 512^2, of the sign that undoes an expansive cube
    assert alpha3 == pytest.approx(-0.0747, abs=2e-4)


# GOLDEN-SECTION SEARCH

def test_golden_max_finds_a_known_peak():
    x, value = golden_max(lambda x: 5 - (x - 0.3) ** 2, 0.0, 1.0)
    assert x == pytest.approx(0.3, abs=0.003)
    assert value == pytest.approx(5, abs=1e-4)


@pytest.mark.parametrize("function, low, high", [
    (lambda x: x, 0.0, 1.0), (lambda x: -x, 0.0, 1.0), (lambda x: math.nan, 0.0, 1.0),
    (lambda x: None, 0.0, 1.0), (lambda x: -x * x, 1.0, 0.0), (lambda x: -x * x, -1.0, math.nan),
])
def test_golden_max_rejects(function, low, high):
    with pytest.raises(ValueError):
        golden_max(function, low, high)


# SCAN FOR THE BEST alpha3

def synthetic_sndr(peak1, peak2, peak3):
    """A peak at alpha3 = peak3 whose best alpha1 moves with alpha3, as a real stage's does."""
    def sndr(alpha1, alpha2, alpha3):
        return (70 - 1e5 * (alpha1 - peak1 - 0.25 * (alpha3 - peak3)) ** 2
                - 2e4 * (alpha2 - peak2) ** 2 - 1e4 * (alpha3 - peak3) ** 2)
    return sndr


@pytest.mark.parametrize("sign", [1, -1])
def test_scan_finds_a_known_peak(sign):
    best = best_alphas(synthetic_sndr(1.015, sign * 0.025, sign * 0.06), 1.0, sign * 0.02, sign * 0.075)
    assert best.alpha3 == pytest.approx(sign * 0.06, abs=5e-4)
    assert best.alpha1 == pytest.approx(1.015, abs=3e-4)
    assert best.alpha2 == pytest.approx(sign * 0.025, abs=5e-4)
    assert best.sndr_db == pytest.approx(70, abs=0.01)
    assert best.evaluations <= 400


def test_scan_from_zero_alpha3():
    best = best_alphas(synthetic_sndr(1.0, 0.0, 0.002), 1.0, 0.0, 0.0)
    assert best.alpha3 == pytest.approx(0.002, abs=3e-4)


def test_scan_fails_when_the_peak_is_outside():
    with pytest.raises(ValueError):
        best_alphas(synthetic_sndr(1.0, 0.02, 0.06), 1.0, 0.02, 0.03)
    with pytest.raises(ValueError):
        best_alphas(synthetic_sndr(1.1, 0.02, 0.06), 1.0, 0.02, 0.06)


@pytest.mark.parametrize("sndr, start", [
    (lambda a1, a2, a3: math.nan, (1.0, 0.02, 0.06)),
    (lambda a1, a2, a3: "60", (1.0, 0.02, 0.06)),
    (synthetic_sndr(1.0, 0.02, 0.06), (1.0, 0.02, math.nan)),
    (synthetic_sndr(1.0, 0.02, 0.06), (-1.0, 0.02, 0.06)),
])
def test_scan_rejects(sndr, start):
    with pytest.raises(ValueError):
        best_alphas(sndr, *start)


@pytest.mark.parametrize("name", ["g4p5_hd2pos_hd3comp_draw31", "g3p5_hd2neg_hd3exp_alt30"])
def test_scan_of_a_real_stage_is_near_the_needed_alpha3(name):
    params = limit_stages()[name]
    vin, tone = model_figures.test_input()
    test = Record(vin, TEST_SEEDS, params)
    needed = needed_alphas(params)
    best = best_alphas(lambda a1, a2, a3: bank_sndr(
        precompute(to_alpha(a1), to_alpha(a2), to_alpha(a3)), test, tone), *needed)
    # the cube's fifth-order remainder and the LUT's steps move the best by 5 to 20%
    assert 0.75 < best.alpha3 / needed[2] < 1.3
    assert best.alpha1 == pytest.approx(needed[0], rel=0.01)
    assert best.sndr_db > 60


# DISTANCE AND WORST OF MANY

def test_alpha3_distance_known_answer():
    assert alpha3_distance(0.01, -0.06) == pytest.approx((0.07, 0.07 / 0.06))
    assert alpha3_distance(-0.06, 0.01) == pytest.approx((0.07, 7.0))


@pytest.mark.parametrize("used, best", [(0.01, 0.0), (math.nan, 0.06), (0.01, math.inf), (None, 0.06)])
def test_alpha3_distance_rejects(used, best):
    with pytest.raises(ValueError):
        alpha3_distance(used, best)


def test_largest_in_both_orders():
    assert largest({"a": 1.2, "b": 1.5}, "INL") == ("b", 1.5)
    assert largest({"b": 1.5, "a": 1.2}, "INL") == ("b", 1.5)
    assert largest({"a": 1.5, "b": 1.2}, "INL") == ("a", 1.5)
    assert largest({"b": 1.2, "a": 1.5}, "INL") == ("a", 1.5)


@pytest.mark.parametrize("by_key", [{}, [("a", 1.0)], {"a": math.nan, "b": 1.0}, {"a": None},
                                    {"a": True, "b": 1.0}, {"a": "1.0"}])
def test_largest_rejects(by_key):
    with pytest.raises(ValueError):
        largest(by_key, "INL")


def result(sndr, converged, inl, alpha3):
    return {"sndr": sndr, "converged": converged, "linearity": Linearity(inl, 0.5, 0),
            "alphas": [1.0, 0.02, alpha3]}


def stage_results(reverse):
    """Two stages whose worst figures fall on different stages and starts."""
    order = (lambda items: list(reversed(items))) if reverse else list
    stages = {
        "a": (0.08, {"4/3.5": result(55.0, None, 1.2, 0.01), "4/4.5": result(54.0, 1048576, 1.5, 0.02)}),
        "b": (-0.06, {"4/3.5": result(58.0, 786432, 0.9, -0.03), "4/4.5": result(57.5, 2097152, 1.0, 0.0)}),
    }
    return {name: (best_of(alpha3), dict(order(list(starts.items()))))
            for name, (alpha3, starts) in order(list(stages.items()))}


def best_of(alpha3):
    return Best(1.0, 0.02, alpha3, 64.0, 280)


@pytest.mark.parametrize("reverse", [False, True])
def test_limit_figures_pick_the_worst_in_both_orders(reverse):
    worst = limit_figures(stage_results(reverse))
    assert worst["sndr_db"] == (("a", "4/4.5"), 54.0)
    assert worst["converge_samples"] == (("a", "4/3.5"), NEVER)
    assert worst["inl_lsb"] == (("a", "4/4.5"), 1.5)
    assert worst["alpha3_distance"][0] == ("a", "4/3.5")
    assert worst["alpha3_distance"][1] == pytest.approx(0.07)
    assert worst["alpha3_distance_rel"][0] == ("b", "4/4.5")
    assert worst["alpha3_distance_rel"][1] == pytest.approx(1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_limit_figures_slowest_start_when_all_converged(reverse):
    stages = stage_results(reverse)
    stages["a"][1]["4/3.5"]["converged"] = 65536
    assert limit_figures(stages)["converge_samples"] == (("b", "4/4.5"), 2097152)


def garble(change):
    stages = stage_results(False)
    change(stages)
    return stages


@pytest.mark.parametrize("stages", [
    {},
    [("a", None)],
    garble(lambda stages: stages["a"][1].pop("4/4.5")),
    garble(lambda stages: stages["a"][1]["4/3.5"].update(sndr=math.nan)),
    garble(lambda stages: stages["b"][1]["4/4.5"].update(alphas=[1.0, 0.02])),
    garble(lambda stages: stages["b"][1]["4/4.5"].update(linearity=Linearity(math.nan, 0.5, 0))),
    garble(lambda stages: stages.update(b=(best_of(0.0), stages["b"][1]))),
])
def test_limit_figures_reject(stages):
    with pytest.raises(ValueError):
        limit_figures(stages)


# THE JUDGED BANK AND THE NEVER-SETTLED COUNT

def test_settled_count():
    assert settled_count(None) == 4259840
    assert settled_count(786432) == 786432


def test_run_start_judges_only_a_checkpoint():
    with pytest.raises(ValueError):
        run_start(1.0, None, None, None, None, None, at=model_limits.JUDGED_SAMPLES + 1)
