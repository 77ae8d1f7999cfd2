# ----------------------------------------------------------------------------
# test_compare.py    Full model held to the ngspice transient
# ----------------------------------------------------------------------------

import json
from fractions import Fraction as F
from pathlib import Path

import pytest
from click.testing import CliRunner

from fumsizer import compare, devices, sizing, topology
from fumsizer.cli import main

ROOT   = Path(__file__).resolve().parents[1]
PROOF  = ROOT / "topologies" / "solar_piezo.toml"
LIMITS = ROOT / "signoff" / "harvester.limits.toml"
TABLES = ROOT / "fumsizer" / "data" / "devices_sky130.tsv"
CHAIN  = ("solar.integer", "piezo.thirds", "piezo.integer", "solar.thirds")

# Agreement that the full model must reach on each port's R_IN and charge
# ratio, on P_OUT and on the output ripple, and on the output slope with
# held ports
OPERATING_TOLERANCE = 0.03
SLOPE_TOLERANCE     = 0.05


@pytest.fixture(scope="module")
def designer():
    corners, rows = sizing.read_specification(LIMITS, ["solar", "piezo"])
    return sizing.Designer(topology.read(PROOF), devices.DeviceTables.load(TABLES), corners, rows)


def figures(result):
    return {row.name: row for row in result.rows}


# The design point, a second pair at that point, and the design pair at a
# second C and f
@pytest.mark.parametrize("pair, capacitance, frequency", [
    ((F(2), F(4, 3)), 125e-12, 758.1e3),
    ((F(7, 3), F(1)), 125e-12, 758.1e3),
    ((F(2), F(4, 3)), 75e-12, 1.5e6),
])
def test_full_model_meets_the_transient(designer, tmp_path, pair, capacitance, frequency):
    evaluation = designer.evaluate(pair, capacitance, frequency, CHAIN)
    found = figures(compare.compare(designer, evaluation, tmp_path))
    for name in ("R_IN solar", "R_IN piezo", "I_solar / I_L", "I_piezo / I_L", "P_OUT"):
        assert abs(found[name].difference) <= OPERATING_TOLERANCE, (name, found[name])
    for name in ("R_OUT at f", "R_OUT at f/2"):
        assert abs(found[name].difference) <= SLOPE_TOLERANCE, (name, found[name])
    assert abs(found["ripple"].difference) <= OPERATING_TOLERANCE, found["ripple"]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run_transient(arguments, files=None):
    runner = CliRunner()
    with runner.isolated_filesystem():
        for name, text in (files or {}).items():
            Path(name).parent.mkdir(parents=True, exist_ok=True)
            Path(name).write_text(text)
        result = runner.invoke(main, ["transient", str(PROOF), "--limits", str(LIMITS)] + arguments)
        table = Path("out/comparison.txt").read_text() if Path("out/comparison.txt").exists() else ""
    return result, table


def test_command_prints_the_figures_side_by_side():
    result, table = run_transient(["-o", "out", "--cap", "125p", "--freq", "758.1k", "--pair", "2,4/3",
                                   "--cycles", "60", "--window", "10"])
    assert result.exit_code == 0, result.output
    assert "R_IN solar" in table and "R_OUT at f/2" in table and table in result.output


def test_command_takes_the_point_of_a_sizing():
    data = {"capacitance_f": 125e-12, "frequency_hz": 758.1e3, "chain": list(CHAIN),
            "design_pair": {"pair": ["2", "4/3"]}}
    result, table = run_transient(["-o", "out", "--sizing", "earlier", "--cycles", "60", "--window", "10"],
                                  {"earlier/sizing.json": json.dumps(data)})
    assert result.exit_code == 0, result.output
    assert table.startswith("(2, 4/3) at C = 125 pF, f = 758.1 kHz, chain " + " / ".join(CHAIN))


@pytest.mark.parametrize("arguments, files, words", [
    (["-o", "out", "--cap", "125p", "--freq", "758k"], {}, "give --sizing, or --cap, --freq and --pair"),
    (["-o", "out", "--sizing", "earlier"], {"earlier/sizing.json": "{\"capacitance_f\": 1e-10}"},
     "not the data file of a sizing"),
    (["-o", "out", "--sizing", "earlier"], {"earlier/sizing.json": "not json"}, "not the data file of a sizing"),
    (["-o", "out", "--sizing", "missing"], {}, "can't be read"),
    (["-o", "out", "--cap", "125p", "--freq", "758k", "--pair", "2,4/3", "--cycles", "30", "--window", "16"], {},
     "30 cycles hold fewer than two windows of 16"),
    (["-o", "out", "--cap", "125p", "--freq", "758k", "--pair", "2,7/3"], {}, "outside the piezo set"),
])
def test_command_refuses_bad_input(arguments, files, words):
    result, table = run_transient(arguments, files)
    assert result.exit_code != 0
    assert words in result.output
    assert table == ""
