# ----------------------------------------------------------------------------
# test_phases.py    Tests of the non-overlap measurement of phase_gen
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumsizer.measure.phases import Phases, PhaseError, measure, read_phases

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
T = 1e-6          # 1 MHz
EDGE = 0.2e-9     # 0-100 % edge time
NS = 1e-9
TOL_NS = 0.005    # 5 ps
T0 = 2e-6         # first PH1 rise, as after start-up periods


# ----------------------------------------------------------------------------
# Synthetic piecewise-linear clock
# ----------------------------------------------------------------------------

def clock(n=5, g12=1.2, g21=2.5, periods=None, shift=None, skip_ph2=(),
          start=None, stop=None, levels=None):
    """Time and the four nets of a two-phase clock of n measured cycles.

    Gaps are in ns (a number, or one per cycle); edges are named by the
    VDD/2 crossing, mid-edge.  Cycle c starts with PH1 rising at s[c]; the
    record runs from a quarter period after s[0] to a quarter period after
    s[n], so it holds n gaps of each transition and n PH1 rises (s[1]..s[n]).
    shift moves a complement edge against its true edge, in ns (positive is
    later): keys ph1b_fall, ph1b_rise, ph2b_fall, ph2b_rise.  Cycles in
    skip_ph2 have no PH2 pulse.  levels gives a net's high level where it is
    not VDD.  Returns (t, ph1, ph1b, ph2, ph2b).
    """
    g12 = np.broadcast_to(np.asarray(g12, float) * NS, (n,))
    g21 = np.broadcast_to(np.asarray(g21, float) * NS, (n,))
    p = np.full(n, T) if periods is None else np.asarray(periods, float)
    sh = {k: v * NS for k, v in (shift or {}).items()}
    s = T0 + np.concatenate([[0.0], np.cumsum(p)])

    edges = {"ph1": [], "ph1b": [], "ph2": [], "ph2b": []}   # (mid, +1 up / -1 down)
    for c in range(n + 1):
        edges["ph1"].append((s[c], 1))
        edges["ph1b"].append((s[c] + sh.get("ph1b_fall", 0), -1))
        if c == n:
            break
        f1 = s[c] + (p[c] - g12[c] - g21[c]) / 2
        r2 = f1 + g12[c]
        f2 = s[c + 1] - g21[c]
        edges["ph1"].append((f1, -1))
        edges["ph1b"].append((f1 + sh.get("ph1b_rise", 0), 1))
        if c in skip_ph2:
            continue
        edges["ph2"] += [(r2, 1), (f2, -1)]
        edges["ph2b"] += [(r2 + sh.get("ph2b_fall", 0), -1), (f2 + sh.get("ph2b_rise", 0), 1)]

    t0 = s[0] + T / 4 if start is None else start
    t1 = s[n] + T / 4 if stop is None else stop
    return draw(edges, t0, t1, levels)


def draw(edges, t0, t1, levels=None):
    """Sample the four nets from t0 to t1, given their mid-edge times.

    edges maps each net to (mid, +1 up / -1 down) pairs; the complements
    start high.  levels gives a net's high level where it is not VDD.
    """
    levels = {**dict.fromkeys(edges, VDD), **(levels or {})}

    # A 1 ns grid, and around each edge a 37 ps grid that misses the crossing.
    fine = np.arange(-0.5, 0.5, 0.037) * NS
    mids = [m for e in edges.values() for m, _ in e]
    t = np.unique(np.concatenate([np.arange(t0, t1, 1 * NS), [t1]]
                                 + [m + fine for m in mids]))
    t = t[(t >= t0) & (t <= t1)]
    t = t[np.concatenate([[True], np.diff(t) > 1e-12])]   # distinct at 9 digits

    def wave(net):
        high = levels[net]
        v = np.full_like(t, high if net.endswith("b") else 0.0)
        for mid, sense in edges[net]:
            v += sense * high * np.clip((t - mid + EDGE / 2) / EDGE, 0, 1)
        return v

    return t, wave("ph1"), wave("ph1b"), wave("ph2"), wave("ph2b")


def pulses(on, off, cycles=range(-1, 8)):
    """One pulse in each cycle, high from on to off periods after its start."""
    return [(c + on, c + off) for c in cycles]


def duty(ph1, ph2, start=0.5, stop=5.5, lag=None):
    """Clock whose phases are high over the given pulses, in periods after T0.

    The record runs from start to stop, in periods after T0.  lag delays the
    fall and the rise of a complement against its true net, in periods:
    {"ph1b": (fall, rise)}.  Returns (t, ph1, ph1b, ph2, ph2b).
    """
    edges = {}
    for net, spans in (("ph1", ph1), ("ph2", ph2)):
        fall, rise = (lag or {}).get(net + "b", (0, 0))
        edges[net] = [e for on, off in spans
                      for e in ((T0 + on * T, 1), (T0 + off * T, -1))]
        edges[net + "b"] = [e for on, off in spans
                            for e in ((T0 + (on + fall) * T, -1), (T0 + (off + rise) * T, 1))]
    return draw(edges, T0 + start * T, T0 + stop * T)


def figures(**kw):
    opts = {k: kw.pop(k) for k in ("min_cycles", "max_spread") if k in kw}
    return measure(*clock(**kw), vdd=VDD, **opts)


def write(path, waves):
    """Write waves as ngspice's wrdata does with wr_singlescale, wr_vecnames."""
    lines = [" " + "".join(f"{n:<16}" for n in
                           ("time", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)"))]
    for row in np.column_stack(waves):
        lines.append(" " + "".join(f"{x: .8e} " for x in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    """Run the module as the sign-off does; return (rc, stdout, stderr)."""
    r = subprocess.run([sys.executable, "-m", "fumsizer.measure.phases", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


def parse(stdout):
    return {m[1]: float(m[2]) for m in
            re.finditer(r"^(\w+) = (\S+)$", stdout, re.M)}


def near(a, b):
    return abs(a - b) <= TOL_NS


# ----------------------------------------------------------------------------
# The generator itself
# ----------------------------------------------------------------------------

def test_clock_complements_and_levels():
    t, ph1, ph1b, ph2, ph2b = clock()
    assert np.all(np.diff(t) > 0)
    assert np.allclose(ph1 + ph1b, VDD) and np.allclose(ph2 + ph2b, VDD)
    assert ph1.min() == pytest.approx(0) and ph1.max() == pytest.approx(VDD)
    assert ph2.min() == pytest.approx(0) and ph2.max() == pytest.approx(VDD)


# ----------------------------------------------------------------------------
# The figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("g12, g21", [(1.2, 2.5), (2.5, 1.2)])
def test_gaps_on_their_sides(g12, g21):
    f = figures(g12=g12, g21=g21)
    assert near(f.t_nov_ns, 1.2)
    assert near(f.t_nov_12_ns, g12) and near(f.t_nov_21_ns, g21)
    assert f.period_ns == pytest.approx(1000, abs=1e-6)
    assert f.cycles == 5


@pytest.mark.parametrize("key, late, side", [
    ("ph1b_rise", 0.4, "12"),    # PH1B rises after PH1 falls: phase 1 opens later
    ("ph2b_fall", -0.4, "12"),   # PH2B falls before PH2 rises: phase 2 closes earlier
    ("ph2b_rise", 0.4, "21"),    # PH2B rises after PH2 falls: phase 2 opens later
    ("ph1b_fall", -0.4, "21"),   # PH1B falls before PH1 rises: phase 1 closes earlier
])
def test_complement_late_reduces_gap(key, late, side):
    f = figures(g12=2.0, g21=2.0, shift={key: late})
    assert near(f.t_nov_ns, 1.6)
    assert near(getattr(f, f"t_nov_{side}_ns"), 1.6)
    other = "21" if side == "12" else "12"
    assert near(getattr(f, f"t_nov_{other}_ns"), 2.0)


@pytest.mark.parametrize("key, early", [
    ("ph1b_rise", -0.4), ("ph2b_fall", 0.4), ("ph2b_rise", -0.4), ("ph1b_fall", 0.4)])
def test_complement_on_the_safe_side_changes_nothing(key, early):
    f = figures(g12=2.0, g21=2.0, shift={key: early})
    assert near(f.t_nov_ns, 2.0)
    assert near(f.t_nov_12_ns, 2.0) and near(f.t_nov_21_ns, 2.0)


@pytest.mark.parametrize("gap", [0.99, 1.01])
@pytest.mark.parametrize("side", ["12", "21"])
def test_either_side_of_one_ns(gap, side):
    f = figures(**{f"g{side}": gap, ("g21" if side == "12" else "g12"): 2.5})
    assert near(f.t_nov_ns, gap)
    assert near(getattr(f, f"t_nov_{side}_ns"), gap)
    assert (f.t_nov_ns < 1) == (gap < 1)


@pytest.mark.parametrize("side", ["12", "21"])
def test_overlap_is_negative(side):
    f = figures(**{f"g{side}": -0.3, ("g21" if side == "12" else "g12"): 2.5})
    assert near(f.t_nov_ns, -0.3)
    assert near(getattr(f, f"t_nov_{side}_ns"), -0.3)
    assert f.cycles == 5


@pytest.mark.parametrize("ph1, ph2, t12, t21", [
    ((0, 0.8), (0.2, 0.9), -600, 100),    # PH2 turns on 600 ns before PH1 turns off
    ((0, 0.5), (0.6, 1.2), 100, -200),    # PH1 turns on 200 ns before PH2 turns off
    ((0, 0.8), (0.2, 0.6), -600, 400),    # PH2 pulses wholly inside PH1
])
def test_overlap_at_a_turn_on_is_negative(ph1, ph2, t12, t21):
    f = measure(*duty(pulses(*ph1), pulses(*ph2)), vdd=VDD)
    assert near(f.t_nov_12_ns, t12) and near(f.t_nov_21_ns, t21)
    assert near(f.t_nov_ns, min(t12, t21))
    assert f.cycles == 4


def test_coincident_phases_overlap_both_ways():
    f = measure(*duty(pulses(0.1, 0.4), pulses(0.1, 0.4)), vdd=VDD)
    assert near(f.t_nov_12_ns, -300) and near(f.t_nov_21_ns, -300)


@pytest.mark.parametrize("ph2, t12, t21", [
    ((0.75, 0.85), 600, 200),
    ((0.35, 0.45), 200, 600),
])
def test_unequal_gaps_in_both_orders(ph2, t12, t21):
    f = measure(*duty(pulses(0.05, 0.15), pulses(*ph2)), vdd=VDD)
    assert near(f.t_nov_12_ns, t12) and near(f.t_nov_21_ns, t21)
    assert near(f.t_nov_ns, 200)


@pytest.mark.parametrize("side", ["12", "21"])
@pytest.mark.parametrize("gaps", [[1.0, 1.5, 1.5, 1.5, 1.5], [1.5, 1.5, 1.5, 1.5, 1.0],
                                  [1.5, 1.5, 1.0, 1.5, 1.5]])
def test_least_gap_over_cycles(side, gaps):
    f = figures(**{f"g{side}": gaps, ("g21" if side == "12" else "g12"): 2.5})
    assert near(f.t_nov_ns, 1.0)
    assert near(getattr(f, f"t_nov_{side}_ns"), 1.0)


def test_window_cutting_an_event_is_dropped():
    # The record opens between PH1 falling and its late PH1B rising: that
    # turn-off is incomplete and left out, not an error.
    f1 = T0 + (T - 1.2 * NS - 2.5 * NS) / 2
    f = figures(shift={"ph1b_rise": 0.4}, start=f1 + 0.2 * NS)
    assert near(f.t_nov_12_ns, 0.8) and near(f.t_nov_21_ns, 2.5)
    assert f.cycles == 4


@pytest.mark.parametrize("lead", [0.99, 1.01])
def test_turn_on_near_the_start_with_no_turn_off_before(lead):
    # Both phases start pulsing in cycle 1, so the first PH1 turn-on has no
    # PH2 turn-off before it; the record opens lead periods earlier.
    waves = duty(pulses(0.05, 0.45, range(1, 8)), pulses(0.55, 0.95, range(1, 8)),
                 start=1.05 - lead)
    if lead < 1:
        f = measure(*waves, vdd=VDD)
        assert near(f.t_nov_12_ns, 100) and near(f.t_nov_21_ns, 100)
        assert f.cycles == 4
    else:
        with pytest.raises(PhaseError, match="PH1 turn-on at .* no PH2 turn-off in the 1000 ns before"):
            measure(*waves, vdd=VDD)


@pytest.mark.parametrize("tail", [0.99, 1.01])
def test_turn_on_near_the_end_with_no_turn_off_after(tail):
    # PH2 turns on in cycle 4 and stays on; PH1 turns on under it in cycle 5
    # and the record closes tail periods later.
    ph2 = pulses(0.55, 0.95, range(-1, 4)) + [(4.55, 20)]
    waves = duty(pulses(0.05, 0.45, range(-1, 6)), ph2, stop=5.05 + tail)
    if tail < 1:
        f = measure(*waves, vdd=VDD)
        assert near(f.t_nov_12_ns, 100) and near(f.t_nov_21_ns, 100)
        assert f.cycles == 4
    else:
        with pytest.raises(PhaseError, match="PH1 turn-on at .* while PH2 is on, "
                                             "with no PH2 turn-off in the 1000 ns after"):
            measure(*waves, vdd=VDD)


def test_phases_figures_are_a_dataclass():
    f = figures()
    assert isinstance(f, Phases)
    assert isinstance(f.cycles, int)


# ----------------------------------------------------------------------------
# The module's own limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("need", [3, 5])
def test_cycles_limit(need):
    assert figures(n=need, min_cycles=need).cycles == need
    with pytest.raises(PhaseError, match="too few cycles"):
        figures(n=need - 1, min_cycles=need)


def spread_periods(spread, n=6):
    """Periods whose observed (PH1 rise to rise) spread is the given fraction."""
    # Observed periods are p[1:]; one of them is longer by d.
    d = spread * T / (1 - spread / (n - 1))
    p = np.full(n, T)
    p[3] += d
    seen = p[1:]
    assert (seen.max() - seen.min()) / seen.mean() == pytest.approx(spread, rel=1e-9)
    return p


@pytest.mark.parametrize("limit", [0.01, 0.002])
def test_period_spread_limit(limit):
    kw = {} if limit == 0.01 else {"max_spread": limit}     # 0.01 is the default
    f = figures(n=6, periods=spread_periods(limit * 0.99), **kw)
    assert f.period_ns == pytest.approx(spread_periods(limit * 0.99)[1:].mean() / NS)
    with pytest.raises(PhaseError, match="period not stable"):
        figures(n=6, periods=spread_periods(limit * 1.01), **kw)


def test_complement_a_quarter_period_off_is_an_error():
    with pytest.raises(PhaseError, match="PH1 falls .* no PH1B rises"):
        figures(shift={"ph1b_rise": 0.3 * T / NS})


@pytest.mark.parametrize("lag", [0.24, 0.26])
def test_complement_pairs_within_a_quarter_period(lag):
    # A PH1B rise 0.24 T late still closes phase 1, long after PH2 is on.
    if lag < 0.25:
        f = figures(shift={"ph1b_rise": lag * T / NS})
        assert near(f.t_nov_12_ns, 1.2 - lag * T / NS) and near(f.t_nov_21_ns, 2.5)
    else:
        with pytest.raises(PhaseError, match="PH1 falls .* no PH1B rises within 250 ns"):
            figures(shift={"ph1b_rise": lag * T / NS})


def test_no_turn_on_within_half_a_period_is_an_error():
    with pytest.raises(PhaseError, match="no PH2 turn-on|no PH1 turn-on"):
        figures(skip_ph2=[2])


def test_phase_that_never_turns_off_is_an_error():
    # PH1B rises 0.22 T after PH1 falls, past PH1's next rise, so some
    # switch of phase 1 is always closed.
    waves = duty(pulses(0, 0.8), pulses(0.85, 0.95), lag={"ph1b": (0.05, 0.22)})
    with pytest.raises(PhaseError, match="PH1 turn-on at .* comes before the PH1 turn-off"):
        measure(*waves, vdd=VDD)


def test_phase_turning_on_twice_is_an_error():
    # A PH2 glitch at the start of the record whose fall pairs with nothing,
    # then a PH2B rise that pairs with the next PH2 fall instead.
    def at(periods):
        return T0 + periods * T

    ph2 = [(0.55, 0.56), (0.70, 0.80)] + pulses(0.55, 0.95, range(1, 8))
    edges = {
        "ph1":  [e for on, off in pulses(0.05, 0.45) for e in ((at(on), 1), (at(off), -1))],
        "ph2":  [e for on, off in ph2 for e in ((at(on), 1), (at(off), -1))],
        "ph2b": [(at(0.55), -1), (at(0.69), 1), (at(0.71), -1), (at(0.79), 1)]
                + [e for on, off in ph2[2:] for e in ((at(on), -1), (at(off), 1))],
    }
    edges["ph1b"] = [(m, -sense) for m, sense in edges["ph1"]]
    with pytest.raises(PhaseError, match="PH2 turn-on at .* and again at .* no PH2 turn-off between"):
        measure(*draw(edges, at(0.5), at(5.5)), vdd=VDD)


def test_one_ph1_rise_is_too_few():
    with pytest.raises(PhaseError, match="PH1 rises through VDD/2 = 0.9 V 1 time"):
        measure(*clock(n=1), vdd=VDD)


@pytest.mark.parametrize("factor", [1.099, 0.901])
def test_high_level_within_ten_percent(factor):
    levels = dict.fromkeys(("ph1", "ph1b", "ph2", "ph2b"), VDD * factor)
    f = measure(*clock(levels=levels), vdd=VDD)
    assert abs(f.t_nov_ns - 1.2) < 0.05
    assert f.cycles == 5


@pytest.mark.parametrize("factor", [1.101, 0.899])
@pytest.mark.parametrize("net", ["ph1", "ph1b", "ph2", "ph2b"])
def test_high_level_past_ten_percent_is_an_error(net, factor):
    with pytest.raises(PhaseError, match=rf"v\({net}\) reaches .* more than 10% from VDD = 1.8 V"):
        measure(*clock(levels={net: VDD * factor}), vdd=VDD)


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    rc, out, err = run(write(tmp_path / "phases.txt", clock(g12=2.5, g21=1.2)), "--vdd", "1.8")
    assert rc == 0, err
    f = parse(out)
    assert set(f) == {"t_nov_ns", "t_nov_12_ns", "t_nov_21_ns", "period_ns", "cycles"}
    assert near(f["t_nov_ns"], 1.2) and near(f["t_nov_12_ns"], 2.5)
    assert near(f["t_nov_21_ns"], 1.2) and f["cycles"] == 5
    assert f["period_ns"] == pytest.approx(1000, abs=1e-3)


def test_command_reads_an_overlap(tmp_path):
    path = write(tmp_path / "overlap.txt", duty(pulses(0, 0.8), pulses(0.2, 0.9)))
    rc, out, err = run(path, "--vdd", "1.8")
    assert rc == 0, err
    f = parse(out)
    assert near(f["t_nov_ns"], -600) and near(f["t_nov_21_ns"], 100)


@pytest.mark.parametrize("ratio, passes", [
    (1.099, True), (1.101, False),     # nets above --vdd
    (0.901, True), (0.899, False),     # nets below --vdd
])
def test_command_holds_vdd_against_the_nets(tmp_path, ratio, passes):
    path = write(tmp_path / "phases.txt", clock())
    rc, out, err = run(path, "--vdd", f"{VDD / ratio:.6f}")
    if passes:
        assert rc == 0, err
        assert abs(parse(out)["t_nov_ns"] - 1.2) < 0.05
    else:
        assert rc != 0 and out == ""
        assert "v(ph1) reaches 1.8 V at most, more than 10% from VDD" in err


def test_command_wrong_vdd(tmp_path):
    rc, out, err = run(write(tmp_path / "phases.txt", clock()), "--vdd", "3.5")
    assert rc != 0 and out == ""
    assert "more than 10% from VDD = 3.5 V" in err


def test_command_cycles_and_spread_options(tmp_path):
    path = write(tmp_path / "phases.txt", clock(n=4))
    assert run(path, "--vdd", "1.8", "--cycles", "4")[0] == 0
    rc, out, err = run(path, "--vdd", "1.8", "--cycles", "5")
    assert rc != 0 and "too few cycles" in err and "t_nov_ns" not in out
    path = write(tmp_path / "spread.txt", clock(n=6, periods=spread_periods(0.003)))
    assert run(path, "--vdd", "1.8")[0] == 0
    rc, out, err = run(path, "--vdd", "1.8", "--period-spread", "0.002")
    assert rc != 0 and "period not stable" in err and "t_nov_ns" not in out


def test_command_default_cycles_is_three(tmp_path):
    assert run(write(tmp_path / "three.txt", clock(n=3)), "--vdd", "1.8")[0] == 0
    rc, out, err = run(write(tmp_path / "two.txt", clock(n=2)), "--vdd", "1.8")
    assert rc != 0 and "too few cycles" in err and out == ""


@pytest.mark.parametrize("name, reason", [
    ("phases_absent.txt", "cannot read"),
    ("phases_missing_column.txt", "missing column v(ph2b)"),
    ("phases_misnamed_column.txt", "missing column v(ph2b)"),
    ("phases_garbled_line.txt", "line 4"),
    ("phases_non_numeric.txt", "non-numeric"),
    ("phases_one_sample.txt", "at least two"),
    ("phases_time_not_increasing.txt", "time not increasing"),
])
def test_bad_file(name, reason):
    path = CASES / name
    assert (name == "phases_absent.txt") != path.exists()
    rc, out, err = run(path, "--vdd", "1.8")
    assert rc != 0
    assert out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1 and str(path) in lines[0] and reason in lines[0]


@pytest.mark.parametrize("vdd, reason", [
    (None, "--vdd missing"), ("", "not a number"), ("1.8V", "not a number"),
    ("abc", "not a number"), ("0", "not a positive"), ("-1.8", "not a positive"),
    ("nan", "not a positive"),
])
def test_bad_vdd(vdd, reason):
    path = CASES / "phases_pwl_expected.txt"
    rc, out, err = run(path, *([] if vdd is None else ["--vdd", vdd]))
    assert rc != 0
    assert out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1 and str(path) in lines[0] and reason in lines[0]


# ----------------------------------------------------------------------------
# Ngspice
# ----------------------------------------------------------------------------

def test_reader_on_saved_ngspice_file():
    path = CASES / "phases_pwl_expected.txt"
    assert path.read_text().splitlines()[0].split() == \
        ["time", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)"]
    t, ph1, ph1b, ph2, ph2b = read_phases(path)
    assert len(t) > 100 and np.all(np.diff(t) > 0)
    assert t[0] == pytest.approx(2e-6) and t[-1] == pytest.approx(7e-6)
    assert np.allclose(ph1 + ph1b, VDD) and np.allclose(ph2 + ph2b, VDD)
    f = measure(t, ph1, ph1b, ph2, ph2b, vdd=VDD)
    assert near(f.t_nov_12_ns, 1.2) and near(f.t_nov_21_ns, 2.5)
    rc, out, err = run(path, "--vdd", "1.8")
    assert rc == 0, err
    assert near(parse(out)["t_nov_ns"], 1.2)


def test_ngspice_pwl_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "phases_pwl.sp", tmp_path)
    sim = subprocess.run([ngspice, "-b", "phases_pwl.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    rc, out, err = run(tmp_path / "phases.txt", "--vdd", "1.8")
    assert rc == 0, err
    f = parse(out)
    assert near(f["t_nov_ns"], 1.2)
    assert near(f["t_nov_12_ns"], 1.2) and near(f["t_nov_21_ns"], 2.5)
    assert f["period_ns"] == pytest.approx(1000, abs=1e-3)
    assert f["cycles"] == 4
