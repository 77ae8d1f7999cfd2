# ----------------------------------------------------------------------------
# test_osc_bench.py    The osc benches run on a stand-in of known figures
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumsizer.measure.osc import SWEEP_COLUMNS, read_record

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = Path(__file__).resolve().parent / "cases" / "osc_stand_in.sp"

# The stand-in runs at 0.27 + 0.1 x code MHz and switches 10 fF + 1 fF x
# code inside, beside the bench's 5 fF load. Code 7, at 0.97 MHz, lies
# nearest 1 MHz and switches 22 fF; code 31 switches 46 fF. Codes 3 to 20
# lie within 0.5 to 2.3 MHz, and the largest step is 0.57 -> 0.67 MHz.
# With EN low it draws 0.2 nA + 0.01 nA x code, 0.51 nA at code 31.
VDD = 1.8
SKIP, PERIODS, SPARE = 20, 6, 16
HAND = {
    "f_min_mhz":         0.27,
    "f_max_mhz":         3.37,
    "f_1mhz_mhz":        0.97,
    "c_switched_ff":     22.0,
    "c_switched_top_ff": 46.0,
    "step_max_pct":      100 * (0.67 / 0.57 - 1),
    "i_off_na":          0.51,
}
EXACT = {"monotonic": 1, "code_1mhz": 7, "step_max_code": 3}


def hand_mhz(code):
    return 0.27 + 0.1 * code


def deck(bench, **params):
    """The bench with the stand-in, VDD and parameters set after its own."""
    text = (ROOT / "benches" / bench).read_text()
    assert len(re.findall(r"(?m)^Xdut .* ring_osc$", text)) == 1, "one ring_osc instance expected"
    body, end = text.rsplit("\n.end", 1)
    assert end.strip() == "", "the bench must end with .end"
    overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
    return (f"* {bench} with a stand-in ring_osc\n.param vdd = {VDD}\n"
            f".include {STAND_IN}\n{body}\n{overrides}.end\n")


def simulate(folder, bench, **params):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck(bench, **params))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return done.stdout


def measure(*args):
    done = subprocess.run([sys.executable, "-m", "fumsizer.measure.osc", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text)}


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osc")
    log = simulate(folder, "osc.sp")
    return folder, log


def test_sweep_holds_the_hand_figures(sweep_run):
    folder, log = sweep_run
    rc, out, err = measure("sweep", folder, "--vdd", VDD, "--skip", SKIP, "--periods", PERIODS)
    assert rc == 0, err
    found = {**figures(out), **figures(log)}
    for name, value in HAND.items():
        assert found[name] == pytest.approx(value, rel=0.02), name
    for name, value in EXACT.items():
        assert found[name] == value, name
    for code in range(32):
        assert found[f"f_code_{code:02d}_mhz"] == pytest.approx(hand_mhz(code), rel=0.02), code


def test_sweep_is_far_tighter_than_its_limit(sweep_run):
    # The stand-in's figures are exact, so the bench and the command must
    # agree with them much more closely than the 2 % that the test allows.
    folder, log = sweep_run
    found = figures(measure("sweep", folder, "--vdd", VDD)[1])
    assert found["f_1mhz_mhz"] == pytest.approx(0.97, rel=1e-3)
    assert found["c_switched_ff"] == pytest.approx(22.0, rel=1e-3)
    assert found["c_switched_top_ff"] == pytest.approx(46.0, rel=1e-3)
    assert figures(log)["i_off_na"] == pytest.approx(0.51, rel=1e-6)


def test_each_record_holds_a_count_of_periods(sweep_run):
    # A record runs from 0 to its stop time, set from the probed period.
    # Past the rise that ends the counted periods it holds at most the spare
    # periods and the parking time. The step follows the probed period, which
    # lies within a share of a probe step of the true one.
    folder, _ = sweep_run
    for code in range(32):
        t, clk, _ = read_record(folder / f"osc_{code:02d}.txt", SWEEP_COLUMNS)
        period = 1e-6 / hand_mhz(code)
        a, b = clk[:-1], clk[1:]
        rises = np.count_nonzero((a < VDD / 2) & (b >= VDD / 2))
        assert SKIP + PERIODS + 1 <= rises <= SKIP + PERIODS + SPARE + 1, code
        assert t[-1] / period < SKIP + PERIODS + SPARE + 1.2, code
        assert np.diff(t).max() <= period / 100 * 1.02, code


def test_off_current_largest_at_the_lowest_code(tmp_path):
    log = simulate(tmp_path, "osc.sp", ioff_base="0.5n", ioff_step="-0.01n")
    assert figures(log)["i_off_na"] == pytest.approx(0.5, rel=1e-6)


def test_dead_ring_fails_the_sweep(tmp_path):
    simulate(tmp_path, "osc.sp", t_alive=1, tries=2)
    rc, out, err = measure("sweep", tmp_path, "--vdd", VDD)
    assert rc != 0 and out == ""
    assert "osc_00.txt" in err and "too few edges" in err


# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("alive, value", [(0, 1), ("1", 0), ("139u", 0)])
def test_start(tmp_path, alive, value):
    # A run of 140 us in place of 2 ms, at code 0; the record covers its last
    # 80 us, about twenty periods. A ring that starts 1 us before the end
    # leaves none to judge.
    simulate(tmp_path, "osc_start.sp", run="140u", t_alive=alive)
    t, _ = read_record(tmp_path / "osc_start.txt", ("time", "v(clk)"))
    assert t[0] == pytest.approx(60e-6, abs=5e-9) and t[-1] == pytest.approx(140e-6, abs=1e-12)
    rc, out, err = measure("start", tmp_path, "--vdd", VDD)
    assert rc == 0, err
    found = figures(out)
    assert found["started"] == value
    if value:
        assert found["f_start_mhz"] == pytest.approx(0.27, rel=1e-3)
    else:
        assert "f_start_mhz" not in found and "not started" in err
