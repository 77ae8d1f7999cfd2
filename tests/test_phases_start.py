# ----------------------------------------------------------------------------
# test_phases_start.py    Tests of the non-overlap measurement at start
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumsizer.measure.phases import PhaseError, crossings
from fumsizer.measure.phases_start import measure

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD    = 1.8
NS     = 1e-9
EDGE   = 0.2       # ns, rail to rail
TOL_NS = 0.005     # 5 ps
NETS   = ("ph1", "ph1b", "ph2", "ph2b", "clk")
HALVES = (3, 5, 10, 20, 30, 30, 30, 30, 30)    # CLK from 1 ns, last period 60 ns


# ----------------------------------------------------------------------------
# Synthetic piecewise-linear records
# ----------------------------------------------------------------------------

def toggles(times, high=VDD, start=0.0):
    """Corners (ns, V) of a net switching rail to rail at each mid-edge time."""
    level, corners = start, [(0.0, start)]
    for mid in sorted(times):
        corners += [(mid - EDGE / 2, level), (mid + EDGE / 2, high - level)]
        level = high - level
    return corners


def clock(*halves, first=1.0):
    """Mid-edge times of a CLK rising at first and then held for each half."""
    return list(first + np.concatenate([[0.0], np.cumsum(halves)]))


def cycles(g12=1.2, g21=2.5, n=3, lead=False, tail=True, period=60.0, first=25.0):
    """PH1 and PH2 pulses, (on, off) in ns, of n cycles with the given gaps.

    Each cycle opens with PH1 on for 24 ns, and PH2 follows g12 later and ends
    g21 before the next cycle. tail adds the PH1 pulse after the last cycle,
    and lead a PH2 pulse ending 3 ns before the first PH1 pulse.
    """
    g12 = np.broadcast_to(np.asarray(g12, float), (n,))
    g21 = np.broadcast_to(np.asarray(g21, float), (n,))
    ph1, ph2 = [], [(5.0, first - 3.0)] if lead else []
    for c in range(n + tail):
        start = first + c * period
        ph1.append((start, start + 24))
        if c < n:
            ph2.append((start + 24 + g12[c], start + period - g21[c]))
    return ph1, ph2


def flat(pulses):
    return [x for pulse in pulses for x in pulse]


def record(ph1, ph2, clk=None, stop=None, high=None, nets=None):
    """Time in s and the five nets from 0 to stop ns; high and nets override a net."""
    high = {**dict.fromkeys(NETS, VDD), **(high or {})}
    corners = {"clk": toggles(clock(*HALVES) if clk is None else clk, high["clk"])}
    for name, pulses in (("ph1", ph1), ("ph2", ph2)):
        corners[name] = toggles(flat(pulses), high[name])
        corners[name + "b"] = toggles(flat(pulses), high[name + "b"], high[name + "b"])
    corners.update(nets or {})
    if stop is None:
        stop = max(x for net in corners.values() for x, _ in net) + 10

    # A 1 ns grid, and around each corner a 37 ps grid that misses the crossings
    fine = np.arange(-0.5, 0.5, 0.037)
    t = np.unique(np.concatenate([np.arange(0, stop, 1.0), [stop]]
                                 + [x + fine for net in corners.values() for x, _ in net]))
    t = t[(t >= 0) & (t <= stop)]
    t = t[np.concatenate([[True], np.diff(t) > 1e-3])]
    return (t * NS, *(np.interp(t, *zip(*corners[name])) for name in NETS))


def figures(ph1, ph2, gaps=3, **kw):
    return measure(*record(ph1, ph2, **kw), vdd=VDD, settled_period=50 * NS, min_gaps=gaps)


def write(path, waves):
    """Write waves as ngspice's wrdata does with wr_singlescale, wr_vecnames."""
    names = ("time",) + tuple(f"v({name})" for name in NETS)
    lines = [" " + "".join(f"{name:<23}" for name in names)]
    lines += [" " + "".join(f"{x: .15e} " for x in row) for row in np.column_stack(waves)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    """Run the module as the sign-off does; return (rc, stdout, stderr)."""
    result = subprocess.run([sys.executable, "-m", "fumsizer.measure.phases_start",
                             *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def parse(stdout):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.M)}


def near(a, b):
    return abs(a - b) <= TOL_NS


def refused(result, path, reason):
    rc, out, err = result
    lines = err.strip().splitlines()
    assert rc != 0 and out == ""
    assert len(lines) == 1 and str(path) in lines[0] and reason in lines[0], err


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return write(tmp_path_factory.mktemp("good") / "phases_start.txt", record(*cycles()))


# ----------------------------------------------------------------------------
# Gaps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("g12, g21", [(1.2, 2.5), (2.5, 1.2)])
def test_least_gap_in_either_transition(g12, g21):
    f = figures(*cycles(g12, g21))
    assert near(f.t_nov_ns, 1.2)
    assert near(f.t_nov_12_ns, g12) and near(f.t_nov_21_ns, g21)
    assert f.gaps == 6 and f.short_pulses == 0


@pytest.mark.parametrize("side", ["12", "21"])
@pytest.mark.parametrize("gaps, least", [([1.0, 1.5, 1.5], 1.0), ([1.5, 1.5, 1.0], 1.0),
                                         ([1.5, -0.7, 1.5], -0.7)])
def test_least_gap_first_last_or_overlapping(side, gaps, least):
    f = figures(*cycles(**{f"g{side}": gaps, "g21" if side == "12" else "g12": 2.5}))
    assert near(f.t_nov_ns, least)
    assert near(getattr(f, f"t_nov_{side}_ns"), least)


@pytest.mark.parametrize("side", ["12", "21"])
def test_overlap_runs_to_the_turn_off_of_the_other_phase(side):
    # The later phase pulses wholly inside the earlier one.
    outer, inner = [(5, 45), (50, 60)], [(15, 25)]
    pulses = (outer, inner) if side == "12" else (inner, outer)
    f = figures(*pulses, gaps=1)
    assert near(getattr(f, f"t_nov_{side}_ns"), -30)
    assert near(getattr(f, f"t_nov_{'21' if side == '12' else '12'}_ns"), 25)


def test_coincident_turn_ons_overlap_both_ways():
    f = figures([(5, 20), (40, 50)], [(25, 35), (40, 45)], gaps=1)
    assert near(f.t_nov_12_ns, -10) and near(f.t_nov_21_ns, -5)


@pytest.mark.parametrize("side", ["12", "21"])
@pytest.mark.parametrize("stop", [162.0, 171.5])
def test_pulse_open_at_the_end_counts_to_the_end(side, stop):
    # The earlier phase turns on at 130 ns and is still on when the record ends.
    early, late = [(5, 20), (130, 1000)], [(25, 35), (140, 145)]
    pulses = (early, late) if side == "12" else (late, early)
    f = figures(*pulses, gaps=1, stop=stop)
    assert near(getattr(f, f"t_nov_{side}_ns"), 140 - stop)
    assert near(f.t_nov_ns, 140 - stop)


def test_pulse_cut_by_the_end_is_not_short():
    ph1, ph2 = cycles()
    nets = {"ph2":  toggles(flat(ph2) + [233.5, 260]),
            "ph2b": toggles(flat(ph2) + [233.0, 260], start=VDD)}
    f = figures(ph1, ph2, nets=nets, stop=233.3)
    assert f.short_pulses == 0


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("halves, last", [
    ((3, 20, 30, 30, 52, 8), 60),     # least half first, from a rise
    ((8, 20, 30, 30, 52, 3), 55),     # least half last, from a fall
])
def test_least_clock_half_early_or_late(halves, last):
    f = figures(*cycles(), clk=clock(*halves))
    assert near(f.clk_half_min_ns, 3)
    assert near(f.clk_last_period_ns, last)


def test_last_period_at_and_just_under_the_settled_period():
    waves = record(*cycles(), clk=clock(3, 5, 10, 20, 35, 35, 25, 25))
    rises = crossings(waves[0], waves[5], VDD / 2, True)
    last = rises[-1] - rises[-2]
    f = measure(*waves, vdd=VDD, settled_period=last)
    assert near(f.clk_last_period_ns, 50)
    with pytest.raises(PhaseError, match="CLK's last period is 50 ns, under the settled period"):
        measure(*waves, vdd=VDD, settled_period=last + 1e-12)


@pytest.mark.parametrize("last, passes", [(49.99, False), (50.01, True)])
def test_command_settled_period_default(tmp_path, last, passes):
    # A 70 ns period comes before the last, so only the last may count.
    path = write(tmp_path / "phases_start.txt",
                 record(*cycles(), clk=clock(3, 5, 10, 20, 35, 35, last / 2, last / 2)))
    result = run(path, "--vdd", "1.8")
    if passes:
        assert result[0] == 0, result[2]
        assert near(parse(result[1])["clk_last_period_ns"], last)
    else:
        refused(result, path, "CLK's last period is 49.99 ns, under the settled period of 50 ns")


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("need", [3, 5])
def test_gaps_limit(need):
    assert figures(*cycles(n=need), gaps=need).gaps == 2 * need
    with pytest.raises(PhaseError, match=f"{need} PH1->PH2 and {need - 1} PH2->PH1 gaps"):
        figures(*cycles(n=need, tail=False), gaps=need)
    with pytest.raises(PhaseError, match=f"{need - 1} PH1->PH2 and {need} PH2->PH1 gaps"):
        figures(*cycles(n=need - 1, lead=True), gaps=need)


@pytest.mark.parametrize("net", ["ph1", "ph2b", "clk"])
@pytest.mark.parametrize("vdd, top", [(1.8, 1.98), (1.8, 1.62), (2.5, 2.75), (2.5, 2.25)])
def test_top_at_ten_percent_passes(net, vdd, top):
    # At 2.5 V the 0.25 V limit is exact in binary, so the top sits on it.
    waves = record(*cycles(), high={**dict.fromkeys(NETS, vdd), net: top})
    assert measure(*waves, vdd=vdd, settled_period=50 * NS).gaps == 6


@pytest.mark.parametrize("net", ["ph1", "ph2b", "clk"])
@pytest.mark.parametrize("top, where", [(1.6199, None), (1.9801, 0), (1.9801, -1)])
def test_top_past_ten_percent_fails(net, top, where):
    # A high top is one sample, in the first or the last stretch at VDD.
    waves = list(record(*cycles(), high={net: top} if where is None else None))
    if where is not None:
        v = waves[1 + NETS.index(net)]
        v[np.nonzero(v == VDD)[0][where]] = top
    with pytest.raises(PhaseError, match=rf"v\({net}\) reaches {top:.4g} V at most, more than 10%"):
        measure(*waves, vdd=VDD, settled_period=50 * NS)


def started_on(net):
    """Pulses of cycles() and the net replaced, on at the first sample."""
    ph1, ph2 = cycles()
    pulses = flat(ph1 if net.startswith("ph1") else ph2)
    return ph1, ph2, {net: toggles([3.0] + pulses, start=0.0 if net.endswith("b") else VDD)}


@pytest.mark.parametrize("net", ["ph1", "ph1b", "ph2", "ph2b"])
def test_phase_on_at_the_first_sample_fails(net):
    ph1, ph2, nets = started_on(net)
    with pytest.raises(PhaseError, match="is on at the first sample"):
        figures(ph1, ph2, nets=nets)


@pytest.mark.parametrize("net, on", [("ph1", True), ("ph1b", False),
                                     ("ph2", True), ("ph2b", False)])
def test_first_sample_at_half_vdd(net, on):
    waves = list(record(*cycles()))
    waves[1 + NETS.index(net)][0] = VDD / 2
    if on:
        with pytest.raises(PhaseError, match="on at the first sample"):
            measure(*waves, vdd=VDD, settled_period=50 * NS)
    else:
        assert measure(*waves, vdd=VDD, settled_period=50 * NS).gaps == 6


@pytest.mark.parametrize("net", ["ph1", "ph2"])
def test_phase_on_at_the_first_sample_is_named(net):
    ph1, ph2, nets = started_on(net)
    with pytest.raises(PhaseError, match=net.upper()):
        figures(ph1, ph2, nets=nets)


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("phases_start_absent.txt", "cannot read file"),
    ("phases_start_empty.txt", "empty file"),
    ("phases_start_missing_column.txt", "missing column v(clk)"),
    ("phases_start_repeated_column.txt", "repeated column v(ph1)"),
    ("phases_start_unexpected_column.txt", "unexpected column v(en)"),
    ("phases_start_garbled_line.txt", "line 4: expected 6 fields, found 4"),
    ("phases_start_non_numeric.txt", "line 4: non-numeric value"),
    ("phases_start_non_finite.txt", "line 5: non-finite value"),
    ("phases_start_one_sample.txt", "1 sample(s), at least two are needed"),
    ("phases_start_time_not_increasing.txt", "time not increasing at sample 4"),
    ("phases_start_no_clk_rise.txt", "CLK rises through VDD/2 0 time(s)"),
])
def test_bad_file(name, reason):
    path = CASES / name
    assert path.exists() != (name == "phases_start_absent.txt")
    refused(run(path, "--vdd", "1.8"), path, reason)


@pytest.mark.parametrize("vdd, reason", [
    (None, "--vdd missing"), ("abc", "not a number"),
    ("0", "not a positive"), ("-1.8", "not a positive"),
])
def test_bad_vdd(good, vdd, reason):
    refused(run(good, *([] if vdd is None else ["--vdd", vdd])), good, reason)


@pytest.mark.parametrize("option", [["--settled-period", value] for value in ("0", "-50", "nan")])
def test_bad_settled_period_is_refused(good, option):
    rc, out, err = run(good, "--vdd", "1.8", *option)
    assert rc != 0 and out == "" and err


@pytest.mark.parametrize("option", [["--settled-period", "0"], ["--settled-period", "-50"],
                                    ["--gaps", "0"]])
def test_bad_option_is_one_line_naming_the_file(good, option):
    refused(run(good, "--vdd", "1.8", *option), good, option[0])


# ----------------------------------------------------------------------------
# Ngspice
# ----------------------------------------------------------------------------

def test_ngspice_pwl_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "phases_start_pwl.sp", tmp_path)
    sim = subprocess.run([ngspice, "-b", "phases_start_pwl.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    rc, out, err = run(tmp_path / "phases_start.txt", "--vdd", "1.8")
    assert rc == 0, err
    f = parse(out)
    assert set(f) == {"t_nov_ns", "t_nov_12_ns", "t_nov_21_ns", "clk_half_min_ns",
                      "clk_last_period_ns", "short_pulses", "gaps"}
    assert near(f["t_nov_12_ns"], -0.3) and near(f["t_nov_21_ns"], 1.3)
    assert near(f["t_nov_ns"], -0.3)
    assert near(f["clk_half_min_ns"], 3.5) and near(f["clk_last_period_ns"], 55)
    assert "short_pulses = 1\n" in out and "gaps = 10\n" in out
