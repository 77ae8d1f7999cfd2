# ----------------------------------------------------------------------------
# test_cli.py    Command line of fumsizer
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest
from click.testing import CliRunner

from fumsizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PROOF = str(ROOT / "topologies" / "solar_piezo.toml")


def run(arguments):
    """Run the command in an empty folder and return the result and what it left there."""
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = runner.invoke(main, arguments)
        left = sorted(os.listdir("."))
    return result, left


def figure(text, pattern):
    match = re.search(pattern, text)
    assert match, f"{pattern} not in output:\n{text}"
    return float(match[1])


# ----------------------------------------------------------------------------
# Normal use
# ----------------------------------------------------------------------------

def test_phases_through_the_group():
    result, _ = run(["phases", str(CASES / "phases_pwl_expected.txt"), "--vdd", "1.8"])
    assert result.exit_code == 0, result.output
    assert "t_nov_ns = 1.2000" in result.output


def test_multipliers_lists_every_configuration():
    result, left = run(["multipliers", PROOF])
    assert result.exit_code == 0, result.output
    lines = [line for line in result.output.splitlines() if line.startswith(("solar ", "piezo "))]
    assert len(lines) == 16
    assert all("  yes  " in line for line in lines)
    assert any(line.startswith("piezo 4/3 (integer 1, thirds 1/3)") and "p1=1 p2=1/3 p3=1/3 p4=1/3" in line for line in lines)
    assert left == []


def test_model_hand_point():
    result, left = run(["model", PROOF, "--cap", "50p", "--freq", "1meg", "--pair", "2,4/3"])
    assert result.exit_code == 0, result.output
    text = result.output
    assert figure(text, r"I_L ([\d.]+) uA, V_OUT") == pytest.approx(6.396, rel=1e-3)
    assert figure(text, r"V_OUT ([\d.]+) V") == pytest.approx(1.599, rel=1e-3)
    assert figure(text, r"solar .*R_IN\s+([\d.]+) kOhm") == pytest.approx(28.03, rel=1e-3)
    assert figure(text, r"piezo .*R_IN\s+([\d.]+) kOhm") == pytest.approx(115.1, rel=1e-3)
    table = [line for line in text.splitlines() if re.match(r"^\s+(\d+/)?\d+\s+\d+\.\d{3}", line)]
    assert len(table) == 11 and all(len(line.split()) == 6 for line in table)
    assert left == []


# Solar at 3 and above pulls its stack down against the stronger piezo ratios
@pytest.mark.parametrize("pair", [[], ["--pair", "2,4/3"]])
def test_model_marks_pairs_pulling_down(pair):
    result, left = run(["model", str(CASES / "topology_pull_down.toml"), "--cap", "150p", "--freq", "1meg"] + pair)
    assert result.exit_code == 0, result.output
    text = result.output
    assert "Peak of the power table: (4/3, 4/3)" in text
    table = {line.split()[0]: line.split()[1:] for line in text.splitlines()
             if re.match(r"^\s+(\d+/)?\d+(\s+(\d+\.\d{3}|--)){5}$", line)}
    assert len(table) == 11
    assert table["4/3"][3] == "14.679"
    assert table["3"] == ["6.292", "7.962", "9.249", "10.041", "--"]
    assert table["10/3"][2:] == ["8.239", "--", "--"]
    assert table["11/3"][1:] == ["6.352", "--", "--", "--"]
    assert sum(cells.count("--") for cells in table.values()) == 6
    assert "-- marks a pair at which a pump pulls its stack down" in text
    assert "The peak is taken over the pairs left, 49 of 55." in text
    assert left == []


# ----------------------------------------------------------------------------
# Bad input fails and writes nothing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, words", [
    (["model", str(CASES / "topology_missing_key.toml"), "--cap", "100p", "--freq", "1meg"], "load: missing key resistance"),
    (["model", str(CASES / "topology_unknown_stage.toml"), "--cap", "100p", "--freq", "1meg"], "unknown stage solar.halves"),
    (["model", str(CASES / "topology_garbled.toml"), "--cap", "100p", "--freq", "1meg"], "garbled TOML"),
    (["model", PROOF, "--cap", "100p", "--freq", "1meg", "--pair", "5/2,4/3"], "ratio 5/2 is outside the solar set"),
    (["model", PROOF, "--cap", "100p", "--freq", "1meg", "--pair", "2"], "must name 2 ratios"),
    (["model", str(CASES / "topology_no_path.toml"), "--cap", "100p", "--freq", "1meg"], "no charge path to the output"),
    (["model", PROOF, "--cap", "100x", "--freq", "1meg"], "'100x' is not a number"),
    (["model", PROOF, "--cap", "-100p", "--freq", "1meg"], "outside the capacitance range of 1 pF to 10 nF"),
    (["multipliers", str(CASES / "topology_port_loop.toml")], "switch-only loop across the solar port"),
    (["multipliers", str(CASES / "no_such_topology.toml")], "can't be read"),
])
def test_bad_input(arguments, words):
    result, left = run(arguments)
    assert result.exit_code != 0
    assert words in result.output
    assert left == []


@pytest.mark.parametrize("arguments, words", [
    (["model", str(CASES / "topology_pull_down.toml"), "--cap", "150p", "--freq", "1meg", "--pair", "3,5/3"],
     "pair (3, 5/3) can't be evaluated, port 1 (solar): R_L = -1020.41 ohm is negative"),
    (["model", str(CASES / "topology_pull_down.toml"), "--cap", "150p", "--freq", "1meg", "--pair", "11/3,1"],
     "pair (11/3, 1) can't be evaluated, port 1 (solar): R_L"),
    (["model", str(CASES / "topology_rounded_pull_down.toml"), "--cap", "50p", "--freq", "1meg"],
     "pair (1, 5/3) can't be evaluated, port 1 (solar): R_L = -5873.02 ohm is negative"),
])
def test_model_refuses_evaluated_pair_pulling_down(arguments, words):
    result, left = run(arguments)
    assert result.exit_code != 0
    assert words in result.output
    assert "Pair evaluated" not in result.output and "P_OUT in uW" not in result.output
    assert left == []


def test_unknown_command_fails():
    result, _ = run(["nosuchcommand"])
    assert result.exit_code != 0
