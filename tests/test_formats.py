import re

import pytest

from model import formats
from model.formats import (ALPHA2_SHIFTS, GEAR_BLOCK_SHIFT, GEAR_BLOCKS, LAST_GEAR_START,
                           PRECOMPUTE_PERIOD, PRECOMPUTE_STEPS, WINDOW, gear_shifts, last_gear_start)

from conftest import ROOT

RTL = ROOT / "rtl" / "nempipe_cal.sv"
LOCALPARAM = re.compile(r"^\s*localparam int (\w+)\s*=\s*(\d+)(?:\s*<<\s*(\d+))?;")
LABEL = re.compile(r"^\s*(default|\d+(?:\s*,\s*\d+)*)\s*:\s*(.*)$")
SHIFT = re.compile(r"step([123]) = shifted\((STEP_BITS'\(error\)|step[123]), (-?\d+)\);")
IDLE = re.compile(r"idle[123] = 1'b1;")


def rtl_formats():
    """The integer localparams of the RTL's FORMATS block."""
    block = RTL.read_text().split("// FORMATS, AS IN model/formats.py", 1)[1].split("\n\n", 1)[0]
    values = {}
    for line in block.splitlines():
        match = LOCALPARAM.match(line)
        if match:
            name, value, shift = match.groups()
            values[name] = int(value) << int(shift or 0)
    return values


def test_rtl_formats_match_the_model():
    values = rtl_formats()
    shared = {name: value for name, value in values.items() if hasattr(formats, name)}
    # every schedule number and word width is in both
    assert len(shared) >= 25
    for name, value in shared.items():
        assert getattr(formats, name) == value, name
    assert values["SUB_RANGE_SHIFT"] == formats.SUB_RANGE_LSB.bit_length() - 1


def test_precompute_fits_the_window():
    assert PRECOMPUTE_STEPS * PRECOMPUTE_PERIOD <= WINDOW - 2


def test_last_gear_start():
    assert last_gear_start() == LAST_GEAR_START == PRECOMPUTE_STEPS * PRECOMPUTE_PERIOD + (1 << 21)


def rtl_gears():
    """Step shift of each coefficient by gear block, worked out from the RTL's cases, with None
    where a coefficient waits."""
    section = RTL.read_text().split("  // GEARS\n", 1)[1].split("\n  end\n", 1)[0]
    rules = {}
    idle = {}
    for case in section.split("case (block)")[1:]:
        for line in case.split("endcase")[0].splitlines():
            match = LABEL.match(line)
            if not match:
                continue
            label, statement = match.groups()
            found = SHIFT.search(statement)
            assert found, line
            step, source, shift = found.group(1), found.group(2), int(found.group(3))
            keys = ["default"] if label == "default" else [int(word) for word in label.split(",")]
            for key in keys:
                assert (step, key) not in rules, line
                rules[step, key] = (source, shift)
                if IDLE.search(statement):
                    idle[step, key] = True

    def shift_of(step, block):
        source, shift = rules.get((step, block)) or rules[step, "default"]
        if source == "STEP_BITS'(error)":
            return shift
        # a word that has dropped bits can't be shifted on to another step
        assert shift_of(source[-1], block) >= 0, (step, block)
        return shift + shift_of(source[-1], block)

    words = [[shift_of(step, block) for block in range(GEAR_BLOCKS + 1)] for step in "123"]
    # STEP_BITS holds D_LMS shifted by one more than the largest gear shift
    assert max(max(row) for row in words) <= formats.STEP_MAX_SHIFT + 1
    return [[None if idle.get((step, block)) else words[int(step) - 1][block]
             for block in range(GEAR_BLOCKS + 1)] for step in "123"]


def test_rtl_gears_match_the_model():
    model = [[gear_shifts(block << GEAR_BLOCK_SHIFT)[coefficient] for block in range(GEAR_BLOCKS + 1)]
             for coefficient in range(3)]
    assert rtl_gears() == model


def test_alpha2_shifts_keep_the_magnitude():
    # the RTL moves alpha2 by its step with the direction flipped for a negative step, which is
    # the magnitude's step only while no bits are dropped
    assert min(ALPHA2_SHIFTS) >= 0


@pytest.mark.parametrize("line, value", [
    ("  localparam int GEAR_BLOCK_SHIFT  = 17;", 17),
    ("  localparam int GATE_LSB          = 64;", 64),
    ("  localparam int ALPHA3_GATE_LSB   = 224;", 224),
])
def test_localparam_lines_parse(line, value):
    assert int(LOCALPARAM.match(line).group(2)) << int(LOCALPARAM.match(line).group(3) or 0) == value
