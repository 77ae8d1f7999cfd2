# ----------------------------------------------------------------------------
# test_clock.py    Clock sizing from the calibrated tables
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest
from click.testing import CliRunner

from fumsizer import cells, clock, devices
from fumsizer.cli import main

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "harvester.limits.toml"
CORNERS = devices.read_corners([LIMITS])


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

def ring_rows(periods, charges=None):
    """A ring table with periods (code 0, 15, 31) per (corner, starve, bank)."""
    lines = ["\t".join(clock.TABLE_COLUMNS)]
    for corner in CORNERS:
        for starve in clock.STARVE_COUNTS:
            for bank in clock.BANK_UNITS:
                low, high = periods.get((corner.name, starve, bank), periods.get("default"))
                q_low, q_high = (charges or {}).get((corner.name, starve, bank), (200e-15, 50e-15))
                middle = low + (high - low) * 15 / 31
                q_middle = q_low + (q_high - q_low) * 15 / 31
                for code, period, charge in ((0, low, q_low), (15, middle, q_middle), (31, high, q_high)):
                    lines.append(f"{corner.name}\t{starve}\t{bank}\t{code}\t{period:.6e}\t{charge:.6e}")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def phase_rows(figures):
    lines = ["\t".join(clock.PHASE_COLUMNS)]
    for corner in CORNERS:
        for delay_l in clock.DELAY_LENGTHS:
            t_nov, switched = figures.get((corner.name, delay_l), figures["default"](corner.name, delay_l))
            lines.append(f"{corner.name}\t{delay_l:g}\t{t_nov:.4f}\t{switched:.3f}")
    return "\n".join(lines) + "\n"


def linear_phase(name, delay_l):
    """Schematic rows whose extracted non-overlap at ff_hot crosses the floor between 30 and 34 um.

    The extracted non-overlap is the floor times delay_l / 31 um at ff_hot,
    and the extracted switched capacitance 1.63 times 20 fF plus 0.1 fF an um.
    """
    scale = {"ff_hot": 1.0, "tt": 1.6, "ss_cold": 2.7}[name]
    return scale * clock.NOV_FLOOR_NS * delay_l / 31 / clock.LAYOUT_NOV, (20 + 0.1 * delay_l) * 1.63 / clock.LAYOUT_SWITCHED


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def test_prediction_is_linear_in_period_by_hand(tmp_path):
    values = clock.read_table(write(tmp_path, "ring.tsv", ring_rows({"default": (2e-6, 0.4e-6)})))
    prediction = clock.predict(values, CORNERS[0], clock.STARVE_COUNTS[0], clock.BANK_UNITS[0])

    # Code 10: 2 us - 1.6 us * 10 / 31 = 1.483871 us, 0.673913 MHz
    assert prediction.frequencies_mhz[10] == pytest.approx(1 / 1.483871, rel=1e-6)
    assert prediction.frequencies_mhz[0] == pytest.approx(0.5)
    assert prediction.frequencies_mhz[31] == pytest.approx(2.5)
    assert prediction.linearity == pytest.approx(0, abs=1e-6)

    # Nearest 1 MHz: period 1 us lies at code 19.375; code 19 is 1.0194 us, code 20 0.9677 us
    assert prediction.nearest == 19
    charge = 200e-15 + (50e-15 - 200e-15) * 19 / 31
    assert prediction.c_switched_ff == pytest.approx(charge / CORNERS[0].vdd * 1e15)


def test_largest_step_lies_at_the_fast_end(tmp_path):
    values = clock.read_table(write(tmp_path, "ring.tsv", ring_rows({"default": (2e-6, 0.4e-6)})))
    prediction = clock.predict(values, CORNERS[0], clock.STARVE_COUNTS[0], clock.BANK_UNITS[0])

    # Equal steps of 51.6 ns in period; the largest step inside 0.5 to 2.3 MHz
    # is the one into the last code at or below 2.3 MHz
    f = prediction.frequencies_mhz
    inside = [k for k in range(31) if 0.5 <= f[k] <= 2.3 and 0.5 <= f[k + 1] <= 2.3]
    expected = max(f[k + 1] / f[k] - 1 for k in inside) * 100
    assert prediction.step_pct == pytest.approx(expected)
    assert prediction.step_pct > 10


def test_line_error_of_the_middle_code(tmp_path):
    text = ring_rows({"default": (2e-6, 0.4e-6)})
    # Code 15 run 5 percent longer than the line says
    lines = []
    for line in text.splitlines():
        fields = line.split("\t")
        if fields[3] == "15":
            fields[4] = f"{float(fields[4]) * 1.05:.6e}"
        lines.append("\t".join(fields))
    values = clock.read_table(write(tmp_path, "ring.tsv", "\n".join(lines) + "\n"))
    prediction = clock.predict(values, CORNERS[0], clock.STARVE_COUNTS[0], clock.BANK_UNITS[0])
    assert prediction.linearity == pytest.approx(1 / 1.05 - 1, rel=1e-4)


# ----------------------------------------------------------------------------
# Ring choice
# ----------------------------------------------------------------------------

def ring_choice(tmp_path, periods, charges):
    values = clock.read_table(write(tmp_path, "ring.tsv", ring_rows(periods, charges)))
    return clock.choose_ring(values, CORNERS)


@pytest.mark.parametrize("cheap", [(clock.STARVE_COUNTS[0], 1), (clock.STARVE_COUNTS[-1], 2)])
def test_ring_choice_takes_the_least_switched(tmp_path, cheap):
    charges = {(corner.name, *cheap): (120e-15, 30e-15) for corner in CORNERS}
    choice = ring_choice(tmp_path, {"default": (2.2e-6, 0.4e-6)}, charges)
    assert (choice.sizes.starve_count, choice.sizes.bank_units) == cheap
    assert choice.range_met and choice.line_met


@pytest.mark.parametrize("ranged", [(clock.STARVE_COUNTS[0], 1), (clock.STARVE_COUNTS[-1], 2)])
def test_ring_choice_takes_the_range_when_the_line_holds(tmp_path, ranged):
    # Every candidate under the line; only one reaches 2.3 MHz at every corner
    periods = {"default": (2.2e-6, 0.5e-6)}
    periods.update({(corner.name, *ranged): (2.2e-6, 0.4e-6) for corner in CORNERS})
    choice = ring_choice(tmp_path, periods, {})
    assert (choice.sizes.starve_count, choice.sizes.bank_units) == ranged
    assert choice.range_met


def test_ring_choice_puts_the_line_before_the_range(tmp_path):
    # The candidate that reaches the range switches 1 fF over the line at ff_hot
    ranged = (clock.STARVE_COUNTS[0], 1)
    periods = {"default": (2.2e-6, 0.5e-6)}
    periods.update({(corner.name, *ranged): (2.2e-6, 0.4e-6) for corner in CORNERS})
    vdd = {corner.name: corner.vdd for corner in CORNERS}
    over = (clock.RING_LINE_FF + 1) * 1e-15 * vdd["ff_hot"]
    charges = {(name, *ranged): (over, over) for name in vdd}
    choice = ring_choice(tmp_path, periods, charges)
    assert (choice.sizes.starve_count, choice.sizes.bank_units) != ranged
    assert choice.line_met and not choice.range_met


def test_ring_choice_skips_a_range_without_1_mhz(tmp_path):
    # Every candidate tops out below 1 MHz at ss_cold
    periods = {"default": (2.2e-6, 0.4e-6)}
    periods.update({("ss_cold", s, b): (4e-6, 1.1e-6) for s in clock.STARVE_COUNTS for b in clock.BANK_UNITS})
    with pytest.raises(clock.ClockError, match="reaches 1 MHz"):
        ring_choice(tmp_path, periods, {})


# ----------------------------------------------------------------------------
# Phase generator choice
# ----------------------------------------------------------------------------

def test_phase_choice_takes_the_shortest_resistor_at_the_floor(tmp_path):
    values = clock.read_phase_table(write(tmp_path, "phase.tsv", phase_rows({"default": linear_phase})))
    choice = clock.choose_phase(values, CORNERS)
    # 30 um gives 30/31 of the floor, 34 um 34/31 of it
    assert choice.sizes.delay_l == 34
    assert choice.figures["ff_hot"][0] == pytest.approx(clock.NOV_FLOOR_NS * 34 / 31, rel=1e-3)
    assert choice.window_met and choice.line_met


def test_phase_choice_just_below_the_floor(tmp_path):
    below = (clock.NOV_FLOOR_NS - 0.001) / clock.LAYOUT_NOV
    figures = {"default": linear_phase, ("ff_hot", 34.0): (below, 20.0)}
    values = clock.read_phase_table(write(tmp_path, "phase.tsv", phase_rows(figures)))
    assert clock.choose_phase(values, CORNERS).sizes.delay_l == 38


@pytest.mark.parametrize("heavy", [34.0, 38.0])
def test_phase_choice_leaves_a_length_over_the_line(tmp_path, heavy):
    over = (clock.PHASE_LINE_FF + 0.1) / clock.LAYOUT_SWITCHED
    figures = {"default": linear_phase, ("tt", heavy): (linear_phase("tt", heavy)[0], over)}
    values = clock.read_phase_table(write(tmp_path, "phase.tsv", phase_rows(figures)))
    choice = clock.choose_phase(values, CORNERS)
    assert choice.sizes.delay_l == (38 if heavy == 34 else 34)
    assert choice.line_met


def test_phase_choice_needs_the_fast_hot_corner(tmp_path):
    values = clock.read_phase_table(write(tmp_path, "phase.tsv", phase_rows({"default": linear_phase})))
    tt_only = [corner for corner in CORNERS if corner.name == "tt"]
    with pytest.raises(clock.ClockError, match="ff_hot"):
        clock.choose_phase(values, tt_only)


# ----------------------------------------------------------------------------
# Tables that can't be read
# ----------------------------------------------------------------------------

GOOD_RING = "\t".join(clock.TABLE_COLUMNS) + "\ntt\t8\t1\t0\t2e-6\t1e-13\n"


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("corner\tstarve\n", "header"),
    (GOOD_RING + "tt\t8\t1\t31\t4e-7\n", "fields"),
    (GOOD_RING + "tt\t8\t1\t31\tfast\t1e-13\n", "not a number"),
    (GOOD_RING + "tt\t8\t1\t31\t-4e-7\t1e-13\n", "positive"),
    (GOOD_RING + "tt\t8\t1\t0\t2e-6\t1e-13\n", "twice"),
])
def test_ring_table_refused(tmp_path, text, message):
    with pytest.raises(clock.ClockError, match=message):
        clock.read_table(write(tmp_path, "ring.tsv", text))


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("\t".join(clock.PHASE_COLUMNS) + "\ntt\t32\t3.5\n", "fields"),
    ("\t".join(clock.PHASE_COLUMNS) + "\ntt\t32\tnan\t33\n", "finite"),
    ("\t".join(clock.PHASE_COLUMNS) + "\ntt\tlong\t3.5\t33\n", "not a number"),
])
def test_phase_table_refused(tmp_path, text, message):
    with pytest.raises(clock.ClockError, match=message):
        clock.read_phase_table(write(tmp_path, "phase.tsv", text))


def test_missing_table(tmp_path):
    with pytest.raises(clock.ClockError, match="No such file"):
        clock.read_table(tmp_path / "absent.tsv")


def test_prediction_without_its_rows(tmp_path):
    values = clock.read_table(write(tmp_path, "ring.tsv", GOOD_RING))
    with pytest.raises(clock.ClockError, match="no row"):
        clock.predict(values, CORNERS[0], 8, 1)


# ----------------------------------------------------------------------------
# Command and written files
# ----------------------------------------------------------------------------

def test_clock_writes_nothing_on_a_bad_table(tmp_path):
    bad = write(tmp_path, "ring.tsv", "garbled\n")
    output = tmp_path / "clock"
    result = CliRunner().invoke(main, ["clock", "-o", str(output), "--corners", str(LIMITS), "--table", str(bad)])
    assert result.exit_code != 0 and "header" in result.output
    assert not output.exists()


def test_clock_refuses_a_folder_in_use(tmp_path):
    output = tmp_path / "clock"
    output.mkdir()
    (output / "notes.txt").write_text("kept\n")
    result = CliRunner().invoke(main, ["clock", "-o", str(output), "--corners", str(LIMITS)])
    assert result.exit_code != 0 and "not an empty folder" in result.output
    assert (output / "notes.txt").read_text() == "kept\n"


def test_parameter_files_are_regenerated_unchanged(tmp_path):
    output = tmp_path / "clock"
    result = CliRunner().invoke(main, ["clock", "-o", str(output), "--corners", str(LIMITS)])
    assert result.exit_code == 0, result.output
    for cell in ("ring_osc", "phase_gen"):
        written = (output / f"{cell}.params.tcl").read_text()
        committed = (ROOT / "cells" / cell / f"{cell}.params.tcl").read_text()
        assert written == committed, f"cells/{cell}/{cell}.params.tcl differs from what fumsizer clock writes"
        assert "Generated by fumsizer clock" in written.splitlines()[4]


def test_parameter_file_reads_back(tmp_path):
    sizes = dataclasses.replace(clock.RingSizes(), starve_count=12, bank_l=1.25)
    text = clock.params_text("ring_osc", clock.RING_BANNER, clock.RING_GROUPS, sizes, "a test")
    values = cells.read_parameters(write(tmp_path, "ring_osc.params.tcl", text))
    assert values == {("ring_osc", key): float(value) for key, value in dataclasses.asdict(sizes).items()}


# ----------------------------------------------------------------------------
# The tool's netlist against the schematic
# ----------------------------------------------------------------------------

DEVICE_LINE = re.compile(r"^X\S*\s+(.*)$")


def device_set(text):
    """(terminals, model, W, L, m) of every kit transistor, nets upper-cased."""
    found = Counter()
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match or "fet_01v8" not in line:
            continue
        fields = match[1].split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        nets = tuple(field.upper() for field in fields[:fields.index(model)])
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        found[nets, model, float(sizes["W"]), float(sizes["L"]), int(float(sizes.get("m", sizes.get("mult", 1))))] += 1
    return found


def test_ring_netlist_matches_the_schematic(tmp_path):
    schematic = ROOT / "cells" / "ring_osc" / "ring_osc.sch"
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "xschem" / "xschemrc"
    params = ROOT / "cells" / "ring_osc" / "ring_osc.params.tcl"
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                          f"source {params}; set top_is_subckt 1; set lvs_netlist 1; set undo_type memory",
                          "-o", str(tmp_path), str(schematic)], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "HOME": str(home)}, timeout=120)
    netlist = tmp_path / "ring_osc.spice"
    assert netlist.exists(), run.stdout + run.stderr
    sizes = clock.RingSizes(**{key: (int(value) if isinstance(getattr(clock.RingSizes(), key), int) else value)
                               for (array, key), value in cells.read_parameters(params).items()})
    assert device_set(netlist.read_text()) == device_set(clock.ring_netlist(sizes))
