import pytest

import crossed
from crossed import BEGIN, END, Crossing, extremes, judge, replace_section, section, table_row


def figures(gain=4.0, hd2=-150.0, hd3=-55.0, error=5.0, span=85.0):
    return {
        "amp_sweep": {"a1": -4.6, "a2": 1e-6, "a3": 4.0, "hd2_dbc": hd2, "hd3_dbc": hd3,
                      "outcm_v": 1.0, "tail_ua": 100.0},
        "comp_trip": {"error_mv": error, **{f"err{k}_mv": (-1) ** k * k * 0.5 for k in range(1, 8)}},
        "stage_short": {"gain": gain, "input_min_mv": -span, "input_max_mv": span},
    }


# CROSSINGS

def test_sixteen_crossings_on_their_base_corners():
    found = crossed.crossings()
    assert len(set(found)) == 16
    assert Crossing("ss", 1.98, 85, "high").base == "ss_cold"
    assert Crossing("ss", 1.62, -20, "low").base == "ss_hot"
    assert Crossing("ff", 1.62, 85, "high").base == "ff_cold"
    assert Crossing("ff", 1.98, -20, "low").base == "ff_hot"
    assert {(c.vdd, c.temp) for c in found} == {(1.62, -20), (1.62, 85), (1.98, -20), (1.98, 85)}
    assert Crossing("ss", 1.62, -20, "high").name == "ss_1.62v_-20c_high"


# JUDGING

def test_clean_crossing():
    assert judge(figures(), {}) == ([], [], [])


@pytest.mark.parametrize("change, words", [
    ({"gain": 3.49}, "stage gain 3.49 below 3.5"),
    ({"gain": 4.51}, "stage gain 4.51 above 4.5"),
    ({"hd3": -43.0}, "HD3 -43 dBc above -44 dBc"),
    ({"hd2": -43.9}, "HD2 -43.9 dBc above -44 dBc"),
    ({"error": 30.5}, "trip error 30.5 mV above 30 mV"),
])
def test_specification_misses(change, words):
    fails, margins, _ = judge(figures(**change), {})
    assert fails == [words]
    assert margins == []


@pytest.mark.parametrize("change, fails_expected", [
    ({"gain": 3.5}, []), ({"gain": 4.5}, []), ({"hd3": -44.0}, []), ({"error": 30.0}, []),
])
def test_limits_are_inclusive(change, fails_expected):
    assert judge(figures(**change), {})[0] == fails_expected


def test_margin_misses():
    fails, margins, _ = judge(figures(hd2=-49.0, hd3=-50.5), {})
    assert fails == []
    assert margins == ["HD2 -49 dBc above the -50 dBc margin"]
    fails, margins, _ = judge(figures(hd3=-47.0), {})
    assert margins == ["HD3 -47 dBc above the -50 dBc margin"]


def test_failed_bench_is_a_failure_with_its_reason():
    ran = figures()
    del ran["comp_trip"]
    fails, _, _ = judge(ran, {"comp_trip": "timestep too small"})
    assert fails == ["comp_trip did not run (timestep too small)"]


def test_bench_with_neither_figures_nor_reason_is_an_error():
    ran = figures()
    del ran["stage_short"]
    with pytest.raises(ValueError):
        judge(ran, {})


def test_narrow_span_is_noted():
    assert judge(figures(span=60.0), {})[2] == ["gain fitted over -60 to 60 mV at the amplifier input"]


# EXTREMES

@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    low = Crossing("ss", 1.62, 85, "low")
    high = Crossing("ff", 1.98, -20, "high")
    results = {low: (figures(gain=3.6, hd2=-60.0, hd3=-48.0, error=2.0), {}),
               high: (figures(gain=4.4, hd2=-70.0, hd3=-52.0, error=9.0), {})}
    results = dict(list(results.items())[::order])
    picks = {label: (value, where) for label, value, where in extremes(results)}
    assert picks["highest HD2 (dBc)"] == (-60.0, low.name)
    assert picks["highest HD3 (dBc)"] == (-48.0, low.name)
    assert picks["lowest stage gain"] == (3.6, low.name)
    assert picks["highest stage gain"] == (4.4, high.name)
    assert picks["largest trip error (mV)"] == (9.0, high.name)


def test_extremes_skip_failed_benches():
    ran = figures()
    del ran["stage_short"]
    results = {Crossing("ss", 1.62, 85, "low"): (ran, {"stage_short": "crash"})}
    labels = [label for label, _, _ in extremes(results)]
    assert "lowest stage gain" not in labels and "highest HD3 (dBc)" in labels


# TABLE

def test_row_shows_failure_and_not_run():
    ran = figures(hd3=-47.0)
    del ran["stage_short"]
    row = table_row(Crossing("ss", 1.62, -20, "high"), ran, {"stage_short": "ngspice: a | b"})
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert len(cells) == len(crossed.COLUMNS)
    assert cells[:4] == ["ss", "1.62", "-20", "high"]
    assert cells[8] == "-47.0"
    assert cells[11] == "-0.50 +1.00 -1.50 +2.00 -2.50 +3.00 -3.50"
    assert cells[13] == "not run"
    assert "stage_short did not run (ngspice: a / b)" in cells[14]
    assert "HD3 -47 dBc above the -50 dBc margin" in cells[14]


def test_row_met():
    row = table_row(Crossing("ff", 1.98, 85, "low"), figures(gain=3.75), {})
    assert row.endswith("| 3.750 | met |")


def test_section_counts_and_dates():
    results = {Crossing("ss", 1.62, 85, "low"): (figures(gain=3.4), {}),
               Crossing("ff", 1.98, -20, "high"): (figures(), {})}
    text = section(results, "2026-01-02", 900.0, 2)
    assert text.startswith(BEGIN) and text.endswith(END)
    assert "2026-01-02" in text and "15.0 min" in text
    assert "1 of 2 crossings meet every row and margin, and 1 fail" in text


# NOTES

def test_section_appended_then_replaced():
    notes = "# Design notes\n\nbody\n"
    first = replace_section(notes, f"{BEGIN}\nold\n{END}")
    assert first == f"# Design notes\n\nbody\n\n{BEGIN}\nold\n{END}\n"
    second = replace_section(first, f"{BEGIN}\nnew\n{END}")
    assert second == f"# Design notes\n\nbody\n\n{BEGIN}\nnew\n{END}\n"
    assert replace_section(second, f"{BEGIN}\nnew\n{END}") == second


@pytest.mark.parametrize("notes", [
    f"a\n{BEGIN}\nb\n", f"a\n{END}\nb\n", f"a\n{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n",
])
def test_broken_markers_fail(notes):
    with pytest.raises(ValueError):
        replace_section(notes, f"{BEGIN}\nnew\n{END}")
