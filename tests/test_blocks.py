import re

import numpy as np
import pytest

import blocks
from measure import lfsr, stage

BENCHES = blocks.ROOT / "benches"


# DECKS

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_expand_inlines_and_drops_cells(tmp_path):
    write(tmp_path / "benches" / "levels.sp", ".param a=1\n.include benches/deeper.sp\n")
    write(tmp_path / "benches" / "deeper.sp", ".param b=2\n")
    top = write(tmp_path / "benches" / "top.sp",
                "top deck\n.include cells/gmr_amp.sp\n.include benches/levels.sp\nv1 a 0 1\n")
    assert blocks.expand(top, tmp_path).splitlines() == ["top deck", ".param a=1", ".param b=2", "v1 a 0 1"]


def test_expand_missing_include_raises(tmp_path):
    top = write(tmp_path / "top.sp", "top deck\n.include benches/absent.sp\n")
    with pytest.raises(ValueError, match="absent"):
        blocks.expand(top, tmp_path)


def test_expand_missing_deck_raises(tmp_path):
    with pytest.raises(ValueError):
        blocks.expand(tmp_path / "absent.sp", tmp_path)


def test_deck_puts_corner_after_title(tmp_path):
    top = write(tmp_path / "top.sp", "top deck\nv1 a 0 1\n.control\nset num_threads=1\n.endc\n.end\n")
    cells = write(tmp_path / "cells.spice", "* no cells\n")
    lines = blocks.deck(top, "/run/header.spice", cells, tmp_path).splitlines()
    assert lines[:4] == ["top deck", ".include /run/header.spice", f".include {cells}", "v1 a 0 1"]


def test_deck_without_one_thread_raises(tmp_path):
    top = write(tmp_path / "top.sp", "top deck\nv1 a 0 1\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(ValueError, match="num_threads"):
        blocks.deck(top, "h", write(tmp_path / "n", "* no cells\n"), tmp_path)


@pytest.mark.parametrize("name", ["amp_sweep", "noise", "stage_weights", "stage_ramp"])
def test_project_decks_expand(name, tmp_path):
    cells = write(tmp_path / "n", "* no cells\n")
    text = blocks.deck(BENCHES / f"{name}.sp", "h", cells)
    assert not re.search(rf"^\s*\.include\s+(?!h$|{re.escape(str(cells))}$)", text, re.MULTILINE | re.IGNORECASE)


# SIMULATOR LOG

EXTRACTED = """* cdac, extracted by Magic
.subckt cdac a topp vss
X0 xg1_bp a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 xg1_bp topp 1e-15
.ends
* gmr_amp
.subckt gmr_amp inp outp
.ends
"""
STAGE = """title
xcdac a
+ topp 0 cdac
xamp topp outp gmr_amp w=1
b1 n 0 v = v(xcdac.xg1.bp) + v(xamp.x1.n) + v(xcdac.a)
"""


def test_flat_probes_renames_inside_extracted_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    text = blocks.flat_probes(STAGE, netlist)
    assert "v(xcdac.xg1_bp)" in text
    assert "v(xamp.x1.n)" in text
    assert "v(xcdac.a)" in text


def test_flat_probes_leaves_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace(", extracted by Magic", ""))
    assert blocks.flat_probes(STAGE, netlist) == STAGE


def test_flat_probes_missing_net_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(ValueError, match="xg2_bp"):
        blocks.flat_probes(STAGE.replace("xg1.bp", "xg2.bp"), netlist)


def test_clean_log_passes():
    blocks.check_log("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 33\n", 0)


@pytest.mark.parametrize("text, code", [
    ("Error: no such vector vout\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n", 0),
    ("simulation aborted\n", 0),
    ("No. of Data Rows : 33\n", 1),
])
def test_bad_log_raises(text, code):
    with pytest.raises(RuntimeError):
        blocks.check_log(text, code)


@pytest.mark.parametrize("title, view", [("* gmr_amp, extracted by Magic", "extracted"),
                                         ("* gmr_amp", "schematic")])
def test_amplifier_view(tmp_path, title, view):
    netlist = write(tmp_path / "cells.spice", f"* The cells\n{title}\n.subckt gmr_amp a b\n.ends\n")
    assert blocks.amplifier_view(netlist) == view


@pytest.mark.parametrize("text", ["* The cells\n.subckt gmr_amp a b\n.ends\n",
                                  "* gmr_amp, drawn\n", "* gmr_amp\n* gmr_amp\n"])
def test_amplifier_view_unknown_raises(tmp_path, text):
    with pytest.raises(ValueError):
        blocks.amplifier_view(write(tmp_path / "cells.spice", text))


# COMPARATOR ERROR

def test_comparator_error_alternates():
    trips = [-0.4502, -0.2998, -0.1501, 0.0004, 0.1497, 0.3003, 0.4499]
    moved = blocks.with_comparator_error(trips)
    assert np.array(moved) - np.array(trips) == pytest.approx([0.03, -0.03, 0.03, -0.03, 0.03, -0.03, 0.03])


@pytest.mark.parametrize("trips", [[-0.45, -0.3, -0.15, 0.0, 0.15, 0.3],
                                   [-0.45, -0.3, -0.15, np.nan, 0.15, 0.3, 0.45],
                                   [-0.45, -0.3, 0.15, 0.0, -0.15, 0.3, 0.45]])
def test_comparator_error_rejects(trips):
    with pytest.raises(ValueError):
        blocks.with_comparator_error(trips)


# WEIGHTS DECK

def held_levels():
    text = (BENCHES / "stage_weights.sp").read_text()
    return {int(cycle): float(value)
            for cycle, value in re.findall(r"^\.param level(\d+)=([-+.\d]+)", text, re.MULTILINE)}


def test_weights_deck_holds_every_code_with_both_dither_bits():
    levels = held_levels()
    assert sorted(levels) == list(range(stage.WARMUP_CYCLES, stage.WARMUP_CYCLES + blocks.WEIGHT_LEVELS))
    bits = lfsr.read_bits(BENCHES / "stimulus" / "dither_bits.txt")
    cycles = sorted(levels)
    codes = stage.ideal_code([levels[cycle] for cycle in cycles])
    seen = {(int(code), bits[cycle]) for code, cycle in zip(codes, cycles)}
    assert seen == {(code, bit) for code in range(8) for bit in (0, 1)}


def test_weights_deck_stays_inside_the_sub_ranges():
    for level in held_levels().values():
        inside = level - (np.floor(level / 0.15) * 0.15)
        assert 0.00875 - 1e-9 <= inside <= 0.15 - 0.00875 + 1e-9
        assert abs(level) <= 0.6


# BLOCK READERS

def test_sweep_coefficients(tmp_path):
    x = np.linspace(-0.075, 0.075, 33)
    write(tmp_path / "s.txt", "".join(f" {a:.10e} {b:.10e}\n" for a, b in zip(x, -4.7 * x + 0.3 * x ** 2 + 4.9 * x ** 3)))
    assert blocks.amp_sweep_post.coefficients(tmp_path / "s.txt") == pytest.approx((0.0, -4.7, 0.3, 4.9), rel=1e-6, abs=1e-9)


def test_short_sweep_raises(tmp_path):
    x = np.linspace(-0.075, 0.075, 32)
    write(tmp_path / "s.txt", "".join(f" {a:.10e} {-4.7 * a:.10e}\n" for a in x))
    with pytest.raises(ValueError, match="33"):
        blocks.amp_sweep_post.coefficients(tmp_path / "s.txt")


def test_noise_figures_without_files_raise(tmp_path):
    with pytest.raises(ValueError):
        blocks.noise_post.figures(tmp_path)
