# ----------------------------------------------------------------------------
# test_cells.py    PMOS lengths of the drawn cells
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from fumsizer import clock
from fumsizer.cells import CellError, device_lengths, read_parameters, short_pmos, shortest_pmos

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PHASE_GEN = ROOT / "cells" / "phase_gen" / "phase_gen.sch"
PHASE_GEN_DEVICES = 26

PARAMETERS = ROOT / "cells" / "phase_gen" / "phase_gen.params.tcl"


def lengths(parameters, schematic=PHASE_GEN):
    return device_lengths(schematic, read_parameters(parameters))


def with_pmos_length(folder, length):
    """The cell's parameter file with its PMOS length set to length."""
    text = PARAMETERS.read_text()
    assert text.count("set phase_gen(p_l)") == 1
    path = folder / "phase_gen.params.tcl"
    path.write_text(re.sub(r"(?m)^(set phase_gen\(p_l\)\s+)\S+", rf"\g<1>{length}", text))
    return path


# ----------------------------------------------------------------------------
# The drawn cell
# ----------------------------------------------------------------------------

def test_phase_gen_pmos_at_least_quarter_micron():
    devices = lengths(PARAMETERS)
    assert len(devices) == PHASE_GEN_DEVICES
    assert short_pmos(devices) == []


def test_ring_osc_pmos_at_least_quarter_micron():
    folder = ROOT / "cells" / "ring_osc"
    devices = device_lengths(folder / "ring_osc.sch", read_parameters(folder / "ring_osc.params.tcl"))
    drawn = sum(line.startswith("X") for line in clock.ring_netlist(clock.RingSizes()).splitlines())
    assert len(devices) == drawn
    assert short_pmos(devices) == []


# ----------------------------------------------------------------------------
# Either side of the limit
# ----------------------------------------------------------------------------

def test_just_under_the_limit_is_found(tmp_path):
    found = short_pmos(lengths(with_pmos_length(tmp_path, 0.245)))
    assert found and all(length == pytest.approx(0.245) for _, length in found)
    assert {name for name, _ in found} >= {"MP0", "MP1", "MP7", "MP8"}


def test_at_the_limit_passes(tmp_path):
    assert short_pmos(lengths(with_pmos_length(tmp_path, 0.25))) == []


# ----------------------------------------------------------------------------
# Least length, unequal values in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("schematic, name", [("cells_two_pmos.sch", "MPB"), ("cells_two_pmos_swapped.sch", "MPA")])
def test_shortest_pmos_in_both_orders(schematic, name):
    devices = device_lengths(CASES / schematic, {})
    assert shortest_pmos(devices) == (name, pytest.approx(0.30))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["cells_garbled.params.tcl", "cells_not_number.params.tcl", "no_such_file.params.tcl"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(CellError):
        read_parameters(CASES / case)


def test_parameter_missing_from_file_fails():
    with pytest.raises(CellError, match="does not set"):
        device_lengths(PHASE_GEN, {})


def test_schematic_without_transistors_fails():
    with pytest.raises(CellError, match="no kit transistor"):
        device_lengths(CASES / "cells_garbled.params.tcl", {})
