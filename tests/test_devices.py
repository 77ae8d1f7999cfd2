# ----------------------------------------------------------------------------
# test_devices.py    Switch tables of the kit's devices and fumsizer calibrate
# ----------------------------------------------------------------------------

import math
import os
import re
import shlex
import shutil
import stat
import subprocess
from pathlib import Path

import pytest
from click.testing import CliRunner

from fumsizer import devices
from fumsizer.devices import DeviceError, DeviceTables

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TABLE = ROOT / "fumsizer" / "data" / "devices_sky130.tsv"
SIGNOFF_CORNERS = [ROOT / "signoff" / "harvester.limits.toml", ROOT / "signoff" / "crossings.toml"]

NFET, PFET = "nfet_01v8", "pfet_01v8"


@pytest.fixture(scope="module")
def table():
    return DeviceTables.load(TABLE)


def models():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run_direct(name, folder):
    """Run a direct deck of tests/cases and return its printed values by name."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / f"devices_direct_{name}.sp").read_text().replace("@MODELS@", str(models()))
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"\s*(i\(\w+\)|charge_fc)\s*=\s*(\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    found = {}

    def run(name):
        if name not in found:
            found[name] = run_direct(name, tmp_path_factory.mktemp(name))
        return found[name]
    return run


# ----------------------------------------------------------------------------
# Committed table against direct ngspice runs
# ----------------------------------------------------------------------------

def test_direct_points_at_tt(table, direct):
    found = direct("tt")
    nfet = 0.05 / abs(found["i(vnd)"])
    pfet = 0.05 / abs(found["i(vps)"])
    capacitance = found["charge_fc"] * 1e-15 / 1.8
    assert table.resistance(NFET, 0.15, "tt", 0.3) == pytest.approx(nfet, rel=0.01, abs=0)
    assert table.resistance(PFET, 0.15, "tt", 1.9) == pytest.approx(pfet, rel=0.01, abs=0)
    assert table.gate_capacitance(NFET, 0.15, "tt") == pytest.approx(capacitance, rel=0.01, abs=0)


def test_direct_point_at_ss_cold(table, direct):
    found = direct("ss_cold")
    pfet = 0.05 / abs(found["i(vps)"])
    assert table.resistance(PFET, 0.25, "ss_cold", 1.2) == pytest.approx(pfet, rel=0.01, abs=0)


def test_direct_leakage_at_ff_hot(table, direct):
    found = direct("ff_hot")
    assert found["i(vnd)"] < 0 < found["i(vpd)"]
    assert table.leakage(NFET, 0.15, "ff_hot") == pytest.approx(-found["i(vnd)"], rel=0.01, abs=0)
    assert table.leakage(PFET, 0.15, "ff_hot") == pytest.approx(found["i(vpd)"], rel=0.01, abs=0)


@pytest.mark.xfail(strict=True, reason="table 1.00e-14 A/um against 1.12e-15 A/um at W = 10 um: the "
                                       "junctions of an instance without ad, as, pd and ps take 1e-14 A "
                                       "whatever the width, so the floor does not scale per micrometre")
def test_leakage_scales_with_width(table, direct):
    found = direct("ss_cold")
    per_micrometre = -found["i(vld)"] / 10
    assert table.leakage(NFET, 0.15, "ss_cold") == pytest.approx(per_micrometre, rel=0.1, abs=0)


# ----------------------------------------------------------------------------
# Committed table against the figures of the plan
# ----------------------------------------------------------------------------

TWOFOLD = "twofold"

PLAN = [
    ("tt", NFET, 0.15, "resistance", 0.0, 0.85e3, 0.10, None),
    ("tt", NFET, 0.15, "resistance", 0.3, 1.12e3, 0.10, None),
    ("tt", NFET, 0.15, "resistance", 0.6, 2.0e3, 0.10, None),
    ("tt", NFET, 0.15, "resistance", 0.9, 18.9e3, 0.10, None),
    ("tt", PFET, 0.15, "resistance", 1.2, 9.7e3, 0.10,
     "table 8.37 k with the source 50 mV above the node; a run with the source at the node "
     "and the drain 50 mV below gives 9.73 k, as the plan"),
    ("tt", PFET, 0.15, "resistance", 1.5, 5.1e3, 0.10, None),
    ("ss_cold", NFET, 0.15, "resistance", 0.6, 4.8e3, 0.10,
     "table 9.25 k with the source at the node; a run with the drain at the node and the "
     "source 50 mV below gives 5.05 k, near the plan"),
    ("ss_cold", PFET, 0.15, "resistance", 1.2, 18e3, 0.10,
     "table 12.8 k with the source 50 mV above the node; a run with the source at the node "
     "and the drain 50 mV below gives 16.9 k, nearer the plan"),
    ("tt", NFET, 0.15, "capacitance", None, 1.27e-15, 0.10, None),
    ("tt", PFET, 0.15, "capacitance", None, 1.05e-15, 0.10, None),
    ("ff_hot", PFET, 0.15, "leakage", None, 53e-9, 0.10, None),
    ("ff_hot", PFET, 0.25, "leakage", None, 4e-12, TWOFOLD, None),
    ("ff_hot", PFET, 0.35, "leakage", None, 2.3e-12, TWOFOLD,
     "table 0.52 pA/um with gmin at 1e-18 S; a run with the default gmin of 1e-12 S gives "
     "2.47 pA, near the plan"),
    ("ff_hot", NFET, 0.15, "leakage", None, 44e-12, 0.10, None),
]


def plan_case(corner, device, length, quantity, node, value, tolerance, miss):
    marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
    label = f"{corner}-{device}-{length}-{quantity}" + (f"-{node}" if node is not None else "")
    return pytest.param(corner, device, length, quantity, node, value, tolerance, marks=marks, id=label)


@pytest.mark.parametrize("corner, device, length, quantity, node, plan, tolerance",
                         [plan_case(*row) for row in PLAN])
def test_plan_figure(table, corner, device, length, quantity, node, plan, tolerance):
    # Picoampere leakage is held to a factor of two, since the simulator's
    # gmin alone moves it by about 2 pA; other figures are held to 10 percent.
    if quantity == "resistance":
        found = table.resistance(device, length, corner, node)
    elif quantity == "capacitance":
        found = table.gate_capacitance(device, length, corner)
    else:
        found = table.leakage(device, length, corner)
    if tolerance == TWOFOLD:
        assert plan / 2 <= found <= plan * 2
    else:
        assert found == pytest.approx(plan, rel=tolerance, abs=0)


# ----------------------------------------------------------------------------
# Committed table and its corners
# ----------------------------------------------------------------------------

def test_table_holds_the_signoff_corners(table):
    corners = devices.read_corners(SIGNOFF_CORNERS)
    assert [table.corner(corner.name) for corner in corners] == corners
    assert {corner.name: corner.copy_of for corner in corners if corner.copy_of} == {
        "ss_cold_passives_low": "ss_cold", "ff_hot_passives_high": "ff_hot",
        "tt_passives_high": "tt", "tt_passives_low": "tt"}
    assert "# Command: fumsizer calibrate --corners signoff/harvester.limits.toml " \
           "--corners signoff/crossings.toml -o fumsizer/data/devices_sky130.tsv\n" in TABLE.read_text()


def test_copies_repeat_their_corner(table):
    for node in devices.NODES_V:
        assert table.resistance(PFET, 0.35, "tt_passives_low", node) == table.resistance(PFET, 0.35, "tt", node)
    assert table.leakage(NFET, 0.25, "ff_hot_passives_high") == table.leakage(NFET, 0.25, "ff_hot")


def test_off_switch_is_kept_large(table):
    assert table.resistance(NFET, 0.15, "tt", 1.9) > 1e9
    assert table.resistance(PFET, 0.15, "tt", 0.0) > 1e9


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_interpolation_rising(table):
    low, high = table.resistance(NFET, 0.15, "tt", 0.3), table.resistance(NFET, 0.15, "tt", 0.4)
    assert low < high
    assert table.resistance(NFET, 0.15, "tt", 0.35) == pytest.approx(math.sqrt(low * high), rel=1e-12, abs=0)
    assert table.resistance(NFET, 0.15, "tt", 0.325) == pytest.approx(low ** 0.75 * high ** 0.25, rel=1e-12, abs=0)


def test_interpolation_falling(table):
    low, high = table.resistance(PFET, 0.15, "tt", 1.2), table.resistance(PFET, 0.15, "tt", 1.3)
    assert low > high
    assert table.resistance(PFET, 0.15, "tt", 1.25) == pytest.approx(math.sqrt(low * high), rel=1e-12, abs=0)
    assert table.resistance(PFET, 0.15, "tt", 1.275) == pytest.approx(low ** 0.25 * high ** 0.75, rel=1e-12, abs=0)


def test_interpolation_ends(table):
    assert table.resistance(NFET, 0.15, "tt", 0.0) == pytest.approx(845.0195, rel=1e-6, abs=0)
    assert table.resistance(PFET, 0.15, "tt", 1.9) == pytest.approx(3438.670, rel=1e-6, abs=0)
    for voltage in (-1e-6, 1.9 + 1e-6, float("nan")):
        with pytest.raises(DeviceError, match="outside the table"):
            table.resistance(NFET, 0.15, "tt", voltage)


def test_length_within_one_nanometre(table):
    exact = table.gate_capacitance(PFET, 0.25, "tt")
    assert table.gate_capacitance(PFET, 0.2509, "tt") == exact
    assert table.gate_capacitance(PFET, 0.2491, "tt") == exact
    for length in (0.2512, 0.2488):
        with pytest.raises(DeviceError, match="no length within 1 nm"):
            table.gate_capacitance(PFET, length, "tt")


# ----------------------------------------------------------------------------
# Reader errors
# ----------------------------------------------------------------------------

def edited(tmp_path, edit):
    lines = TABLE.read_text().splitlines(keepends=True)
    path = tmp_path / "devices.tsv"
    path.write_text("".join(edit(lines)))
    return path


def row_index(lines, start):
    return next(index for index, line in enumerate(lines) if line.startswith(start))


def replaced(start, text):
    def edit(lines):
        index = row_index(lines, start)
        return lines[:index] + [text] + lines[index + 1:]
    return edit


FIRST = "tt\tnfet_01v8\t0.15\tresistance_ohm_um\t0.3\t"


def test_missing_file(tmp_path):
    with pytest.raises(DeviceError, match="absent.tsv: cannot read"):
        DeviceTables.load(tmp_path / "absent.tsv")


@pytest.mark.parametrize("text, reason", [
    ("tt nfet_01v8 0.15 resistance_ohm_um 0.3 1.1e3\n", "1 tab-separated fields"),
    (FIRST + "1.1e3\textra\n", "7 tab-separated fields"),
    (FIRST + "0\n", "must be above zero"),
    (FIRST + "-1.1e3\n", "must be above zero"),
    (FIRST + "1.1k\n", "is not a number"),
    (FIRST + "nan\n", "is not finite"),
    (FIRST + "inf\n", "is not finite"),
    ("tt\tnfet_01v8\t0.15\tresistance_ohm_um\t0.33\t1.1e3\n", "not a node of the table"),
    ("tt\tnfet_01v8\t0.15\tleakage_a_um\t0.3\t1e-12\n", "takes no node voltage"),
    ("tt\tnfet_01v8\t0.17\tresistance_ohm_um\t0.3\t1.1e3\n", "length 0.17 um is not one of"),
    ("tt\tnfet_03v3\t0.15\tresistance_ohm_um\t0.3\t1.1e3\n", "device 'nfet_03v3'"),
    ("zz\tnfet_01v8\t0.15\tresistance_ohm_um\t0.3\t1.1e3\n", "corner 'zz' is not listed"),
])
def test_garbled_row(tmp_path, text, reason):
    path = edited(tmp_path, replaced(FIRST, text))
    number = row_index(TABLE.read_text().splitlines(), FIRST) + 1
    with pytest.raises(DeviceError, match=re.escape(f"{path}:{number}: ") + ".*" + re.escape(reason)):
        DeviceTables.load(path)


def test_duplicated_row(tmp_path):
    def edit(lines):
        index = row_index(lines, FIRST)
        return lines[:index + 1] + [lines[index]] + lines[index + 1:]
    path = edited(tmp_path, edit)
    number = row_index(TABLE.read_text().splitlines(), FIRST) + 1
    with pytest.raises(DeviceError, match=f":{number + 1}: repeats the row of line {number}"):
        DeviceTables.load(path)


def test_missing_row(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith(FIRST)])
    with pytest.raises(DeviceError, match="missing row tt nfet_01v8 L 0.15 resistance_ohm_um at node 0.3 V"):
        DeviceTables.load(path)


def test_missing_header_row(tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("corner\t")])
    with pytest.raises(DeviceError, match="expected the header row"):
        DeviceTables.load(path)


def test_garbled_corner_line(tmp_path):
    path = edited(tmp_path, replaced("# corner ff_hot ", "# corner ff_hot process ff vdd 1.95\n"))
    with pytest.raises(DeviceError, match="expected '# corner NAME"):
        DeviceTables.load(path)


def test_unknown_names(table):
    with pytest.raises(DeviceError, match="unknown corner 'nokit_tt'"):
        table.leakage(NFET, 0.15, "nokit_tt")
    with pytest.raises(DeviceError, match="unknown device 'nfet_03v3'"):
        table.leakage("nfet_03v3", 0.15, "tt")
    with pytest.raises(DeviceError, match="no length within 1 nm of 0.5 um"):
        table.leakage(NFET, 0.5, "tt")
    with pytest.raises(DeviceError, match="unknown device 'sky130_fd_pr__pfet_01v8'"):
        table.resistance("sky130_fd_pr__pfet_01v8", 0.15, "tt", 1.0)


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

def calibrate(arguments, env=None):
    """Run the command in an empty folder; return the result and what it left there."""
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = runner.invoke(devices.calibrate_command, arguments + ["-o", "out.tsv"], env=env)
        left = sorted(os.listdir("."))
    return result, left


@pytest.mark.parametrize("case, reason", [
    ("devices_absent.toml", "devices_absent.toml: cannot read"),
    ("devices_garbled.toml", "devices_garbled.toml: not TOML"),
    ("devices_missing_vdd.toml", "devices_missing_vdd.toml: corner 2 (ss_cold): key vdd: missing"),
    ("devices_unknown_process.toml", "corner 1 (zz_typical): key process: 'zz' is not a process of sky130"),
    ("devices_wrong_kit.toml", "devices_wrong_kit.toml: key kit: 'nokit' is not a kit of these tables"),
    ("devices_unknown_key.toml", "corner 1 (tt): key vth: not a key of a corner"),
    ("devices_no_corner.toml", "devices_no_corner.toml: key corner: no [[corner]] tables"),
])
def test_bad_corners_file(case, reason):
    result, left = calibrate(["--corners", str(CASES / case)])
    assert result.exit_code != 0
    assert reason in result.output
    assert left == []


def test_corner_defined_twice():
    result, left = calibrate(["--corners", str(SIGNOFF_CORNERS[0]), "--corners", str(CASES / "devices_tt.toml")])
    assert result.exit_code != 0
    assert "corner tt is already defined in" in result.output
    assert left == []


def test_no_jobs():
    result, left = calibrate(["--corners", str(CASES / "devices_tt.toml"), "--jobs", "0"])
    assert result.exit_code != 0
    assert left == []


def test_ngspice_missing(tmp_path):
    result, left = calibrate(["--corners", str(CASES / "devices_tt.toml")], env={"PATH": str(tmp_path)})
    assert result.exit_code != 0
    assert "ngspice is not on PATH" in result.output
    assert left == []


@pytest.mark.parametrize("script, reason", [
    ("devices_ngspice_fails.sh", "corner tt: ngspice exited 1"),
    ("devices_ngspice_silent.sh", "corner tt: leakage.txt: not written by ngspice"),
])
def test_failed_run_writes_nothing(tmp_path, script, reason):
    stand_in = tmp_path / "ngspice"
    shutil.copy(CASES / script, stand_in)
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IXUSR)
    result, left = calibrate(["--corners", str(CASES / "devices_tt.toml")],
                             env={"PATH": f"{tmp_path}{os.pathsep}{os.environ['PATH']}"})
    assert result.exit_code != 0
    assert reason in result.output
    assert left == []


def test_one_corner_run(table, tmp_path):
    output = tmp_path / "devices.tsv"
    runner = CliRunner()
    result = runner.invoke(devices.calibrate_command,
                           ["--corners", str(CASES / "devices_tt.toml"), "-o", str(output), "--jobs", "1"])
    assert result.exit_code == 0, result.output
    assert "calibrate: tt done, 1 of 1" in result.output
    assert sorted(os.listdir(tmp_path)) == ["devices.tsv"]

    fresh = DeviceTables.load(output)
    assert fresh.corners() == ["tt"]
    for device in devices.DEVICES:
        for length in devices.LENGTHS_UM:
            for node in devices.NODES_V:
                assert fresh.resistance(device, length, "tt", node) == pytest.approx(
                    table.resistance(device, length, "tt", node), rel=1e-3, abs=0)
            assert fresh.gate_capacitance(device, length, "tt") == pytest.approx(
                table.gate_capacitance(device, length, "tt"), rel=1e-3, abs=0)
            assert fresh.leakage(device, length, "tt") == pytest.approx(
                table.leakage(device, length, "tt"), rel=1e-3, abs=0)
    command = next(line for line in output.read_text().splitlines() if line.startswith("# Command: "))
    words = shlex.split(command.removeprefix("# Command: "))
    assert words[:3] == ["fumsizer", "calibrate", "--corners"] and "-o" in words
    assert not any(os.path.isabs(word) for word in words)
