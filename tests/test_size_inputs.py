# ----------------------------------------------------------------------------
# test_size_inputs.py    Inputs and output folder of fumsizer size
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
from pathlib import Path

import click
import pytest
from click.testing import CliRunner

from fumsizer import cli, report, sizing
from fumsizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PROOF = ROOT / "topologies" / "solar_piezo.toml"
LIMITS = ROOT / "signoff" / "harvester.limits.toml"

# One grid point, where the proof block sizes in about a second
QUICK = ["--capacitances", "100p", "--frequencies", "1meg"]


def tree(folder="."):
    """Every path under folder with the text of each file, to compare before and after."""
    found = {}
    for base, folders, files in os.walk(folder, followlinks=False):
        for name in folders + files:
            path = Path(base) / name
            found[str(path)] = None if path.is_dir() or path.is_symlink() else path.read_bytes()
    return found


def size(arguments):
    return CliRunner().invoke(main, ["size"] + [str(argument) for argument in arguments])


def refused_before_sizing(result, words):
    assert result.exit_code != 0
    assert words in result.output, result.output
    assert "size: reference point" not in result.output, "the refusal came after sizing had started"


# ----------------------------------------------------------------------------
# Output folder
# ----------------------------------------------------------------------------

def hand_report(_):
    os.mkdir("out")
    Path("out/report.md").write_text("notes of my own\n")
    return "out"


def report_folder(_):
    os.makedirs("out/report.md")
    Path("out/report.md/keep.txt").write_text("keep me\n")
    return "out"


def working_folder(_):
    return "."


def symbolic_link(_):
    os.mkdir("real")
    os.symlink("real", "out")
    return "out"


def under_a_file(_):
    Path("plain").write_text("a file\n")
    return "plain/out"


def edited_report(runner_size):
    assert runner_size(["-o", "out"]).exit_code == 0
    with open("out/report.md", "a") as file:
        file.write("a line of my own\n")
    return "out"


def earlier_without_digests(runner_size):
    assert runner_size(["-o", "out"]).exit_code == 0
    data = json.loads(Path("out/sizing.json").read_text())
    del data["outputs"]
    Path("out/sizing.json").write_text(json.dumps(data))
    return "out"


@pytest.mark.parametrize("setup, words", [
    (hand_report,             "out holds no data file of a sizing"),
    (report_folder,           "out/report.md is not a file that a sizing wrote"),
    (working_folder,          ". is the working folder"),
    (symbolic_link,           "out is a symbolic link"),
    (under_a_file,            "plain/out lies under"),
    (edited_report,           "out/report.md is not the file that the sizing of out/sizing.json wrote"),
    (earlier_without_digests, "out holds no data file of a sizing that records its outputs"),
])
def test_output_folder_refused_before_sizing(setup, words):
    runner = CliRunner()
    with runner.isolated_filesystem():
        output = setup(lambda arguments: size([PROOF] + arguments + QUICK))
        before = tree()
        result = size([PROOF, "-o", output] + QUICK)
        refused_before_sizing(result, words)
        assert tree() == before


def test_output_that_is_a_file_is_refused():
    runner = CliRunner()
    with runner.isolated_filesystem():
        Path("out").write_text("a file\n")
        refused_before_sizing(size([PROOF, "-o", "out"] + QUICK), "Directory 'out' is a file")
        with pytest.raises(report.OutputError, match="out exists and is not a folder"):
            report.check_output(Path("out"))
        assert Path("out").read_text() == "a file\n"


# The tests run as root, for whom every folder can be written, so the
# refusal of an unwritable parent is shown with the access check answering no
def test_output_under_an_unwritable_folder_is_refused(monkeypatch):
    runner = CliRunner()
    with runner.isolated_filesystem():
        os.mkdir("locked")
        here = Path("locked").resolve()
        monkeypatch.setattr(report.os, "access", lambda path, mode: Path(path) != here)
        refused_before_sizing(size([PROOF, "-o", "locked/out"] + QUICK), "lies under")
        assert os.listdir("locked") == []


def test_earlier_sizing_is_replaced():
    runner = CliRunner()
    with runner.isolated_filesystem():
        assert size([PROOF, "-o", "out"] + QUICK).exit_code == 0
        first = json.loads(Path("out/sizing.json").read_text())
        result = size([PROOF, "-o", "out", "--capacitances", "125p", "--frequencies", "1meg"])
        assert result.exit_code == 0, result.output
        assert sorted(os.listdir("out")) == sorted(report.OUTPUTS)
        assert sorted(os.listdir(".")) == ["out"]
        second = json.loads(Path("out/sizing.json").read_text())
        assert (first["capacitance_f"], second["capacitance_f"]) == (100e-12, 125e-12)


@pytest.mark.parametrize("mask, mode", [(0o022, 0o755), (0o077, 0o700)])
def test_folders_take_the_umask(mask, mode):
    runner = CliRunner()
    with runner.isolated_filesystem():
        previous = os.umask(mask)
        try:
            result = size([PROOF, "-o", "made/out"] + QUICK)
        finally:
            os.umask(previous)
        assert result.exit_code == 0, result.output
        assert Path("made").stat().st_mode & 0o777 == mode
        assert Path("made/out").stat().st_mode & 0o777 == mode


# The grid point of 100 pF at 1 kHz has no ratio pair within the impedance
# rows, and 1 pF can't reach the reference point's optimum; sizing finds
# either only after it has started.
@pytest.mark.parametrize("grid, words", [
    (["--capacitances", "100p", "--frequencies", "1k"],
     "no capacitance and frequency of the grid has a ratio pair within the specification: 1 of 1 points fail"),
    (["--capacitances", "1p", "--frequencies", "1meg"],
     "the reference point C = 1 pF at 1 MHz has no optimal pair: port 1: optimal ratio"),
])
def test_failure_after_sizing_started_writes_nothing(grid, words):
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([PROOF, "-o", "made/deeper/out"] + grid)
        assert result.exit_code != 0
        assert "size: reference point" in result.output
        assert words in result.output, result.output
        assert os.listdir(".") == []


def test_failure_while_writing_removes_what_it_made(monkeypatch):
    def broken(*arguments):
        raise OSError("disk full")

    monkeypatch.setattr(report, "plot_losses", broken)
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([PROOF, "-o", "made/out"] + QUICK)
        assert result.exit_code != 0
        assert os.listdir(".") == []


# ----------------------------------------------------------------------------
# Specification file
# ----------------------------------------------------------------------------

LOCKED = LIMITS.read_text()

RIPPLE = 'name   = "ripple"\nfigure = "harvest.ripple_mv"\nmax    = 30\n'
P_Q = 'name   = "p_q"\nfigure = "quiescent.p_q_uw"\nmax    = 1.5\n'
R_IN_SOLAR = 'min    = 16.5\nmax    = 27.5\n'


def limits_with(old, new, prefix=""):
    assert old in LOCKED
    return prefix + LOCKED.replace(old, new)


@pytest.mark.parametrize("text, words", [
    (limits_with(RIPPLE, RIPPLE.replace("max    = 30", 'max    = "30"')), "row ripple: key max: '30' is not a number"),
    (limits_with(RIPPLE, RIPPLE.replace("max    = 30", "min    = 30")),
     "row ripple: key max missing, which sizing reads (the row has min)"),
    (limits_with("[[spec]]", "[[row]]", 'spec = "x"\n'), "key spec: 'x' is not a list of [[spec]] tables"),
    (limits_with(P_Q, P_Q.replace("max    = 1.5\n", "")), "row p_q: key max missing"),
    (limits_with(P_Q, P_Q.replace("max    = 1.5", "max    = true")), "row p_q: key max: True is not a number"),
    (limits_with(R_IN_SOLAR, "min    = 27.5\nmax    = 16.5\n"), "row r_in_solar: min 27.5 is above max 16.5"),
    (limits_with('unit   = "mV"', 'unit   = "V"'), "row ripple: key unit: 'V', where sizing takes the row in mV"),
    (limits_with(R_IN_SOLAR, "max    = 27.5\n"), "row r_in_solar: key min missing"),
    (limits_with(RIPPLE, RIPPLE.replace("max    = 30", "max    = 0")), "row ripple: a bound that sizing reads is not above zero"),
    (limits_with('name   = "pce"', 'name   = "eta_e2e"'), "row eta_e2e: named twice"),
    (limits_with('name   = "pce"', 'name   = 7'), "spec 2: key name: 7 is not a row name"),
    ("not toml [", "garbled TOML"),
])
def test_specification_refused_when_read(text, words):
    runner = CliRunner()
    with runner.isolated_filesystem():
        Path("limits.toml").write_text(text)
        result = size([PROOF, "-o", "out", "--limits", "limits.toml"] + QUICK)
        refused_before_sizing(result, f"limits.toml: {words}" if "row" in words or "spec" in words else words)
        assert sorted(os.listdir(".")) == ["limits.toml"]


@pytest.mark.parametrize("bound", ["0.001", "1e-9"])
def test_specification_bound_just_above_zero_is_read(bound):
    runner = CliRunner()
    with runner.isolated_filesystem():
        Path("limits.toml").write_text(limits_with(RIPPLE, RIPPLE.replace("max    = 30", f"max    = {bound}")))
        corners, rows = sizing.read_specification("limits.toml", ["solar", "piezo"])
        assert rows["ripple"] == (None, float(bound))


def test_missing_specification_names_the_file():
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([PROOF, "-o", "out", "--limits", "missing.toml"] + QUICK)
        refused_before_sizing(result, "missing.toml: can't be read")
        assert os.listdir(".") == []


# ----------------------------------------------------------------------------
# Reasons that reach the user
# ----------------------------------------------------------------------------

def test_pump_without_impedance_row_is_named():
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([CASES / "topology_sun_pump.toml", "-o", "out"] + QUICK)
        refused_before_sizing(result, "harvester.limits.toml: no row r_in_sun, which sizing reads")
        assert os.listdir(".") == []


def test_node_outside_the_device_tables_is_named():
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([CASES / "topology_piezo_3v3.toml", "-o", "out"] + QUICK)
        assert result.exit_code != 0
        assert re.search(r"devices_sky130\.tsv: node voltage [\d.]+ V is outside the table \(0 V to 1\.9 V\)",
                         result.output), result.output
        assert os.listdir(".") == []


@pytest.mark.parametrize("option, text, words", [
    ("--capacitances", "100p,100p", "'100p' repeats a value of the grid, 100 pF"),
    ("--frequencies", "1meg,0.5meg,1e6", "'1e6' repeats a value of the grid, 1 MHz"),
])
def test_repeated_grid_values_refused(option, text, words):
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([PROOF, "-o", "out", option, text])
        refused_before_sizing(result, words)
        assert os.listdir(".") == []


# ----------------------------------------------------------------------------
# Working folder and the specification a topology names
# ----------------------------------------------------------------------------

def test_size_from_another_folder_takes_the_topology_specification():
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = size([PROOF, "-o", "out"] + QUICK)
        assert result.exit_code == 0, result.output
        data = json.loads(Path("out/sizing.json").read_text())
        assert Path(data["specification"]).resolve() == LIMITS
        assert Path(data["device_tables"]).resolve() == cli.DEFAULT_TABLES.resolve()
        text = Path("out/report.md").read_text()
        assert f"specification was read from `{PROOF.parent / '../signoff/harvester.limits.toml'}`" in text
        assert "devices_sky130.tsv" in text


def test_own_topology_names_its_specification_relative_to_itself():
    runner = CliRunner()
    with runner.isolated_filesystem():
        os.makedirs("design")
        os.makedirs("limits")
        os.makedirs("work")
        shutil.copy(LIMITS, "limits/mine.toml")
        text = PROOF.read_text().replace('"../signoff/harvester.limits.toml"', '"../limits/mine.toml"')
        Path("design/top.toml").write_text(text)
        os.chdir("work")
        result = size(["../design/top.toml", "-o", "out"] + QUICK)
        assert result.exit_code == 0, result.output
        assert json.loads(Path("out/sizing.json").read_text())["specification"] == "../design/../limits/mine.toml"


def test_topology_without_specification_needs_limits():
    runner = CliRunner()
    with runner.isolated_filesystem():
        text = PROOF.read_text().replace('specification = "../signoff/harvester.limits.toml"\n', "")
        Path("top.toml").write_text(text)
        result = size(["top.toml", "-o", "out"] + QUICK)
        refused_before_sizing(result, "top.toml: names no specification")
        assert os.listdir(".") == ["top.toml"]


# ----------------------------------------------------------------------------
# Values out of range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, quantity, value", [
    ("1p", "capacitance", 1e-12), ("10n", "capacitance", 10e-9),
    ("1k", "frequency", 1e3), ("100meg", "frequency", 100e6),
])
def test_range_ends_accepted(text, quantity, value):
    assert cli.ranged_option(text, "--option", quantity) == pytest.approx(value)


@pytest.mark.parametrize("text, quantity", [
    ("0.99p", "capacitance"), ("10.1n", "capacitance"), ("0", "capacitance"),
    ("999", "frequency"), ("101meg", "frequency"), ("1M", "frequency"),
])
def test_range_just_past_refused(text, quantity):
    with pytest.raises(click.BadParameter, match=f"outside the {quantity} range"):
        cli.ranged_option(text, "--option", quantity)


@pytest.mark.parametrize("arguments, words", [
    (["size", PROOF, "-o", "out", "--frequencies", "0.8meg,1M,2M"],
     "'1M' reads as 1 mHz, outside the frequency range of 1 kHz to 100 MHz; m is milli"),
    (["size", PROOF, "-o", "out", "--capacitances", "100p,20n"], "'20n' reads as 20 nF"),
    (["model", PROOF, "--cap", "0", "--freq", "1meg"], "Invalid value for --cap: '0' reads as 0 F"),
    (["model", PROOF, "--cap", "100p", "--freq", "1M"], "Invalid value for --freq: '1M' reads as 1 mHz"),
])
def test_commands_refuse_values_out_of_range(arguments, words):
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = runner.invoke(main, [str(argument) for argument in arguments])
        assert result.exit_code != 0
        assert words in result.output, result.output
        assert str(PROOF) not in result.output
        assert os.listdir(".") == []
