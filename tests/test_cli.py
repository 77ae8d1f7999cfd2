# ----------------------------------------------------------------------------
# test_cli.py    Command line of fumsizer
# ----------------------------------------------------------------------------

from pathlib import Path

from click.testing import CliRunner

from fumsizer.cli import main

CASES = Path(__file__).parent / "cases"


def test_phases_through_the_group():
    result = CliRunner().invoke(main, ["phases", str(CASES / "phases_pwl_expected.txt"), "--vdd", "1.8"])
    assert result.exit_code == 0, result.output
    assert "t_nov_ns = 1.2000" in result.output


def test_unknown_command_fails():
    result = CliRunner().invoke(main, ["nosuchcommand"])
    assert result.exit_code != 0
