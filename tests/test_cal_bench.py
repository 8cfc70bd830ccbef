import pytest

import cal_reset
import cal_rtl
import icarus
import verilator


def text_of(cases, name):
    return (cases / name).read_text()


# RECORD HEADER

def test_record_samples_from_header(cases):
    assert cal_rtl.record_samples(cases / "cal_record_head.txt") == 532480


@pytest.mark.parametrize("first", [
    "# written by model/record.py: alpha1_start then many samples",
    "# written by model/record.py: alpha1_start then 0 samples",
    "4908534053",
    "",
])
def test_record_header_garbled(tmp_path, first):
    path = tmp_path / "record.txt"
    path.write_text(first + "\n4 1 1 2 4 10 1280 0 0 0 0\n")
    with pytest.raises(ValueError):
        cal_rtl.record_samples(path)


def test_record_missing(tmp_path):
    with pytest.raises(OSError):
        cal_rtl.record_samples(tmp_path / "record.txt")


# CAL_RTL SUMMARY

@pytest.mark.parametrize("name, mismatches, samples, changes", [
    ("cal_rtl_clean.txt", 0, 532480, 7924),
    ("cal_rtl_gate_fault.txt", 6884, 532480, 7920),
    ("cal_rtl_record_ended.txt", 1, 1000, 16),
    ("cal_rtl_word_and_check.txt", 2, 1000, 16),
])
def test_cal_rtl_known_counts(cases, name, mismatches, samples, changes):
    assert cal_rtl.read_summary(text_of(cases, name)) == {
        "mismatches": mismatches, "samples": samples, "coefficient_changes": changes}


def test_failed_checks_and_words_both_count():
    line = ("cal_rtl summary: 3 mismatching words, 2 failed checks, 10 samples, "
            "1 coefficient changes")
    assert cal_rtl.read_summary(line)["mismatches"] == 5


@pytest.mark.parametrize("change", [
    lambda text: text.replace("0 mismatching words", "x mismatching words"),
    lambda text: text.replace("0 failed checks", "-1 failed checks"),
    lambda text: text.replace(", 7924 coefficient changes", ""),
    lambda text: text.replace("cal_rtl summary:", "cal_rtl:"),
    lambda text: "",
    lambda text: text + text,
])
def test_cal_rtl_garbled_or_missing_summary_raises(cases, change):
    with pytest.raises(ValueError):
        cal_rtl.read_summary(change(text_of(cases, "cal_rtl_clean.txt")))


# CAL_RESET SUMMARY

@pytest.mark.parametrize("name, unknown", [
    ("cal_reset_clean.txt", 0),
    ("cal_reset_ready_not_reset.txt", 18),
])
def test_cal_reset_known_counts(cases, name, unknown):
    assert cal_reset.read_summary(text_of(cases, name)) == unknown


@pytest.mark.parametrize("change", [
    lambda text: text.replace("over 64 cycles", "over 0 cycles"),
    lambda text: text.replace("0 unknown", "none unknown"),
    lambda text: text.replace("cal_reset summary:", "cal_reset:"),
    lambda text: "",
    lambda text: text + text,
])
def test_cal_reset_garbled_or_missing_summary_raises(cases, change):
    with pytest.raises(ValueError):
        cal_reset.read_summary(change(text_of(cases, "cal_reset_clean.txt")))


# A BENCH THAT CAN'T RUN

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None)
    with pytest.raises(icarus.BenchError, match="iverilog"):
        icarus.simulate("cal_reset", cal_reset.BENCH, tmp_path)


def test_compile_failure_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; wire [3:0] a = ; endmodule\n")
    with pytest.raises(icarus.BenchError):
        icarus.simulate("broken", bench, tmp_path)


@pytest.mark.parametrize("missing", ["verilator", "c++"])
def test_missing_verilator_or_compiler_fails(monkeypatch, tmp_path, missing):
    monkeypatch.setattr(verilator.shutil, "which", lambda tool: None if tool == missing else tool)
    with pytest.raises(icarus.BenchError, match=missing):
        verilator.simulate("cal_rtl", cal_rtl.BENCH, tmp_path)


def test_verilator_compile_failure_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; wire [3:0] a = ; endmodule\n")
    with pytest.raises(icarus.BenchError, match="verilator failed"):
        verilator.simulate("broken", bench, tmp_path)


def test_unset_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(icarus.BenchError):
        icarus.work_folder()


def test_missing_record_exits_nonzero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(cal_rtl, "RECORD", tmp_path / "record.txt")
    with pytest.raises(SystemExit) as stop:
        cal_rtl.main()
    assert stop.value.code not in (0, None)
