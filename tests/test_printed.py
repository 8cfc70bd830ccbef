import pytest

from measure.printed import RunFailed, read_figures

AT = {"vdd": 1.62, "temp": -20}
AMP = ("a1", "a2", "a3", "hd2_dbc", "hd3_dbc", "outcm_v", "tail_ua")
NOTE = "Not a sign-off. Schematic of bias_mirror, gmr_amp; runs in build/x/spec\n"


def amp_output(cases):
    return (cases / "sim_amp_sweep.txt").read_text()


# REAL SIGNOFF OUTPUT

def test_amp_sweep_known_answer(cases):
    figures = read_figures(amp_output(cases), 0, "amp_sweep", "ff_hot", AT, AMP)
    assert figures == {"a1": -4.4821, "a2": 5.5085e-08, "a3": 6.2301, "hd2_dbc": -186.73,
                       "hd3_dbc": -54.178, "outcm_v": 0.99274, "tail_ua": 100.17}


def test_comp_trip_known_answer(cases):
    output = (cases / "sim_comp_trip.txt").read_text()
    names = ["error_mv"] + [f"err{k}_mv" for k in range(1, 8)]
    figures = read_figures(output, 0, "comp_trip", "ss_hot", {"vdd": 1.98, "temp": -20}, names)
    assert figures["error_mv"] == 3.25
    assert [figures[f"err{k}_mv"] for k in range(1, 8)] == [2.25, 3.25, 2.75, -0.25, -2.75, -3.25, -2.25]


def test_stage_short_without_settings(cases):
    output = (cases / "sim_stage_short.txt").read_text()
    figures = read_figures(output, 0, "stage_short", "tt", {}, ["gain", "offset_v"])
    assert figures == {"gain": 4.001, "offset_v": 1.2165e-05}


# WRONG RUN

def test_other_corner_or_bench_is_no_result(cases):
    with pytest.raises(RunFailed, match="no result line"):
        read_figures(amp_output(cases), 0, "amp_sweep", "ss_hot", AT, AMP)
    with pytest.raises(RunFailed, match="no result line"):
        read_figures(amp_output(cases), 0, "comp_trip", "ff_hot", AT, AMP)


@pytest.mark.parametrize("settings", [{"vdd": 1.98, "temp": -20}, {"vdd": 1.62, "temp": 85},
                                      {"vdd": 1.62}, {"vdd": 1.62, "temp": -20, "rload": 1}])
def test_settings_must_match(cases, settings):
    with pytest.raises(RunFailed, match="run "):
        read_figures(amp_output(cases), 0, "amp_sweep", "ff_hot", settings, AMP)


def test_sweep_gives_two_lines(cases):
    line = amp_output(cases).splitlines()[0]
    with pytest.raises(RunFailed, match="2 result lines"):
        read_figures(line + "\n" + line + "\n", 0, "amp_sweep", "ff_hot", AT, AMP)


# FAILED RUNS, as signoff sim prints them

@pytest.mark.parametrize("line", [
    "amp_sweep ff_hot temp=-20.0 vdd=1.62: ngspice: Warning: 'r1 vdda nowhere' is not a valid "
    "resistor instance line, ignored!; see build/x/run.log",
    "amp_sweep ff_hot temp=-20.0 vdd=1.62: the post of bench amp_sweep exited with 3: x = 1; "
    "see build/x/post.log",
])
def test_failure_line_gives_its_reason(line):
    with pytest.raises(RunFailed) as failure:
        read_figures(line + "\n" + NOTE, 1, "amp_sweep", "ff_hot", AT, AMP)
    assert str(failure.value) == line.split(": ", 1)[1]


def test_error_without_line():
    output = "SIGNOFF ERROR: there is no corner nocorner; there are tt, ss_cold\n"
    with pytest.raises(RunFailed, match="exit 2.*no corner nocorner"):
        read_figures(output, 2, "amp_sweep", "nocorner", AT, AMP)


@pytest.mark.parametrize("output", ["", "\n\n"])
def test_nothing_printed(output):
    with pytest.raises(RunFailed, match="nothing printed"):
        read_figures(output, 1, "amp_sweep", "ff_hot", AT, AMP)


def test_figures_with_nonzero_exit(cases):
    with pytest.raises(RunFailed, match="exited with 1"):
        read_figures(amp_output(cases), 1, "amp_sweep", "ff_hot", AT, AMP)


# GARBLED OR MISSING FIGURES

@pytest.mark.parametrize("old, new, message", [
    ("a3=6.2301", "a3=none", "a3=none"),
    ("a3=6.2301", "a3=nan", "a3=nan"),
    ("hd3_dbc=-54.178", "hd3_dbc=-inf", "hd3_dbc=-inf"),
    ("a3=6.2301", "a3=6.23.01", "a3=6.23.01"),
    (", a3=6.2301", "", "printed no a3"),
    ("tail_ua=100.17", "tail_ua=100.17, tail_ua=100.2", "tail_ua twice"),
    ("a1=-4.4821", "a1 -4.4821", "a1 -4.4821"),
])
def test_garbled_figures_fail(cases, old, new, message):
    output = amp_output(cases)
    assert old in output
    with pytest.raises(RunFailed, match=message):
        read_figures(output.replace(old, new), 0, "amp_sweep", "ff_hot", AT, AMP)


def test_cut_line_fails(cases):
    line = amp_output(cases).splitlines()[0]
    with pytest.raises(RunFailed):
        read_figures(line[:line.index(": ")], 0, "amp_sweep", "ff_hot", AT, AMP)
