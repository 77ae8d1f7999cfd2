# ----------------------------------------------------------------------------
# test_osc.py    Tests of the ring oscillator measurements
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumsizer.measure.osc import (ClockError, Code, OscError, RecordError, largest_step,
                                  measure_code, monotonic, nearest_code, read_record,
                                  started, steady_edges, sweep)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
T = 1e-6          # 1 MHz
EDGE = 2e-9       # 0-100 % edge time
Q_EDGE = 36e-15   # charge of each rising edge, 20 fF at 1.8 V
I_DC = 18e-9      # steady draw, 10 fF at 1 MHz and 1.8 V
START = 0.5e-6    # first rise


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def clock(periods=None, n=11, period=T, duty=0.5, high=VDD, low=0.0, charge=Q_EDGE,
          dc=I_DC, tail=0.75, start=START):
    """Time, v(clk) and i(vdd) of a trapezoid clock with n + 1 rises.

    Rises are centred at START and after each of the periods, and each high
    phase lasts duty periods. Every rising edge draws charge as a triangle
    of current, and dc is drawn throughout, so i(vdd) is negative. The
    record opens low at 0 and ends tail periods after the last rise.
    """
    p = np.full(n, period) if periods is None else np.asarray(periods, float)
    rises = start + np.concatenate([[0.0], np.cumsum(p)])
    falls = rises + duty * np.concatenate([p, p[-1:]])
    end = rises[-1] + tail * p[-1]

    knots_v = [(0.0, low)]
    for r, f in zip(rises, falls):
        knots_v += [(r - EDGE / 2, low), (r + EDGE / 2, high),
                    (f - EDGE / 2, high), (f + EDGE / 2, low)]
    knots_i = [(0.0, 0.0)]
    for r in rises:
        knots_i += [(r - EDGE / 2, 0.0), (r, -2 * charge / EDGE), (r + EDGE / 2, 0.0)]

    tv, vv = np.array(knots_v).T
    ti, ii = np.array(knots_i).T
    t = np.unique(np.concatenate([np.arange(0, end, p.min() / 200), tv, ti, [end]]))
    t = t[t <= end]
    t = t[np.concatenate([[True], np.diff(t) > 1e-13])]
    return t, np.interp(t, tv, vv), np.interp(t, ti, ii) - dc


def write(path, waves, columns=("time", "v(clk)", "i(vdd)")):
    """Write waves as ngspice's wrdata does with wr_singlescale, wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in columns)]
    for row in np.column_stack(waves[:len(columns)]):
        lines.append(" " + "".join(f"{x: .10e} " for x in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def code_of(waves, skip=3, count=6):
    return measure_code(*waves, vdd=VDD, skip=skip, count=count)


def run(*args):
    """Run the module as the sign-off does; return (rc, stdout, stderr)."""
    r = subprocess.run([sys.executable, "-m", "fumsizer.measure.osc", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr


def parse(stdout):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.M)}


def one_line_error(err, *parts):
    lines = err.strip().splitlines()
    return len(lines) == 1 and all(part in lines[0] for part in parts)


# ----------------------------------------------------------------------------
# The generator itself
# ----------------------------------------------------------------------------

def test_clock_levels_and_charge():
    t, v, i = clock()
    assert np.all(np.diff(t) > 0)
    assert v.min() == pytest.approx(0) and v.max() == pytest.approx(VDD)
    drawn = -np.trapezoid(i, t)
    assert drawn == pytest.approx(12 * Q_EDGE + I_DC * t[-1], rel=1e-9)


# ----------------------------------------------------------------------------
# One code
# ----------------------------------------------------------------------------

def test_frequency_and_switched_capacitance():
    c = code_of(clock())
    assert isinstance(c, Code)
    assert c.frequency_mhz == pytest.approx(1.0, rel=1e-9)
    assert c.c_switched_ff == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("period, expected_ff", [(0.4e-6, 24.0), (3e-6, 50.0)])
def test_steady_draw_scales_with_period(period, expected_ff):
    c = code_of(clock(period=period))
    assert c.frequency_mhz == pytest.approx(1e-6 / period, rel=1e-9)
    assert c.c_switched_ff == pytest.approx(expected_ff, rel=1e-6)


def test_load_charge_counted_once_a_period():
    c = code_of(clock(charge=90e-15, dc=0.0))
    assert c.c_switched_ff == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("duty", [0.2, 0.5, 0.8])
def test_duty_changes_nothing(duty):
    c = code_of(clock(duty=duty))
    assert c.frequency_mhz == pytest.approx(1.0, rel=1e-9)
    assert c.c_switched_ff == pytest.approx(30.0, rel=1e-6)


def test_edge_charge_within_one_step():
    # A coarse record, as ngspice writes past a stiff node: each rising edge
    # takes two 20 ns steps through one middle sample, which carries the
    # edge's whole charge. The middle sample is 1.0 V for the first six rises
    # and 0.8 V after, so the crossings sit 2 ns before or after it, and a
    # record cut at the first and last counted crossings would hold 6.19
    # edges' charge.
    h = 20e-9
    t = np.arange(0, 11.75 * T, h)
    v = np.zeros_like(t)
    i = np.full_like(t, -I_DC)
    for k in range(12):
        j = int(round((START + k * T) / h))
        v[j] = 1.0 if k < 6 else 0.8
        v[j + 1:j + 26] = VDD
        i[j] -= Q_EDGE / h
    c = measure_code(t, v, i, vdd=VDD, skip=3, count=6)
    assert c.frequency_mhz == pytest.approx(6 / (6 * T + 0.2 * h) / 1e6, rel=1e-9)
    # The mid-high ends lie 6 T + 0.1 h apart, half the shift of the rises.
    drawn = 6 * Q_EDGE + I_DC * (6 * T + 0.1 * h)
    assert c.c_switched_ff == pytest.approx(drawn / VDD / 6 * 1e15, rel=1e-9)


def test_start_up_periods_are_skipped():
    periods = [1.6 * T, 1.3 * T, 1.1 * T] + [T] * 8
    assert code_of(clock(periods)).frequency_mhz == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(ClockError, match="period not stable"):
        code_of(clock(periods), skip=2)


@pytest.mark.parametrize("skip, count", [(3, 6), (0, 2), (5, 9)])
def test_edge_count_limit(skip, count):
    n = skip + count
    assert code_of(clock(n=n), skip=skip, count=count).frequency_mhz == pytest.approx(1.0)
    with pytest.raises(ClockError, match=rf"too few edges: .* rises .* {n} time\(s\), {n + 1} needed"):
        code_of(clock(n=n - 1), skip=skip, count=count)


@pytest.mark.parametrize("tail, passes", [(0.51, True), (0.49, False)])
def test_fall_after_the_last_counted_rise(tail, passes):
    # With a duty of 0.5 the last fall is centred half a period after the last rise.
    waves = clock(n=9, tail=tail)
    if passes:
        assert code_of(waves).c_switched_ff == pytest.approx(30.0, rel=1e-6)
    else:
        with pytest.raises(ClockError, match="no fall of v\\(clk\\) after the rise"):
            code_of(waves)


def jittered(d, where):
    """Counted periods with one period d away from T and the mean kept at T.

    The odd period is first or last of the six, long or short, and two
    periods of half the opposite difference share its half.
    """
    half = [T + d, T - d / 2, T - d / 2]
    six = half + [T] * 3 if where == "first" else [T] * 3 + half[::-1]
    return [T] * 3 + six + [T] * 2


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.0199, True), (0.0201, False)])
def test_jitter_limit(where, sign, share, passes):
    waves = clock(jittered(sign * share * T, where))
    if passes:
        assert code_of(waves).frequency_mhz == pytest.approx(1.0, rel=1e-9)
    else:
        k = 1 if where == "first" else 6
        with pytest.raises(ClockError, match=rf"period {k} of the 6 counted, .* lies 2.01% "
                                             r"from their mean .* more than 2.0%"):
            code_of(waves)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.0049, True), (0.0051, False)])
def test_drift_limit(sign, share, passes):
    later = T * (1 + sign * share)
    waves = clock([T] * 3 + [T] * 3 + [later] * 3 + [T] * 2)
    if passes:
        assert code_of(waves).frequency_mhz == pytest.approx(6 / (3 * T + 3 * later) / 1e6)
    else:
        with pytest.raises(ClockError, match=r"mean of the last 3 periods .* lies 0.510% "
                                             r"from the first 3, .* more than 0.5%"):
            code_of(waves)


def test_odd_count_leaves_the_middle_period_out_of_the_halves():
    waves = clock([T] * 3 + [T, T, 1.015 * T, T, T] + [T] * 2)
    assert code_of(waves, count=5).frequency_mhz == pytest.approx(5 / 5.015)
    with pytest.raises(ClockError, match="mean of the last 2 periods"):
        code_of(clock([T] * 3 + [T, T, T, 1.015 * T, T] + [T] * 2), count=5)


@pytest.mark.parametrize("factor", [1.099, 0.901])
def test_top_within_ten_percent(factor):
    assert code_of(clock(high=VDD * factor)).frequency_mhz == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_top_past_ten_percent(factor):
    with pytest.raises(ClockError, match=r"v\(clk\) swings from 0 V to .* more than 10% of "
                                         r"VDD = 1.8 V from a rail"):
        code_of(clock(high=VDD * factor))


@pytest.mark.parametrize("share", [0.099, -0.099])
def test_bottom_within_ten_percent(share):
    assert code_of(clock(low=VDD * share)).frequency_mhz == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("share", [0.101, -0.101])
def test_bottom_past_ten_percent(share):
    with pytest.raises(ClockError, match="swings from .* more than 10%"):
        code_of(clock(low=VDD * share))


def test_low_swing_around_the_middle():
    with pytest.raises(ClockError, match="swings from 0.6 V to 1.2 V"):
        code_of(clock(low=0.6, high=1.2))


@pytest.mark.parametrize("level", [0.0, VDD / 2, VDD])
def test_flat_clock(level):
    t = np.linspace(0, 12 * T, 1000)
    with pytest.raises(ClockError, match=r"rises through VDD/2 = 0.9 V 0 time\(s\)"):
        measure_code(t, np.full_like(t, level), np.full_like(t, -I_DC), vdd=VDD, skip=3, count=6)


def test_charge_returned_to_the_supply_is_an_error():
    t, v, i = clock()
    with pytest.raises(ClockError, match="charge drawn from VDD .* not positive"):
        measure_code(t, v, -i, vdd=VDD, skip=3, count=6)


def test_one_period_cannot_be_halved():
    with pytest.raises(ValueError, match="at least two periods"):
        code_of(clock(), count=1)


# ----------------------------------------------------------------------------
# The table of codes
# ----------------------------------------------------------------------------

def test_step_window_edges_low():
    # The 0.499 -> 0.7 step lies outside the window, the 0.501 -> 0.7 step inside.
    assert largest_step([0.499, 0.7, 0.75]) == (pytest.approx(100 * (0.75 / 0.7 - 1)), 1)
    assert largest_step([0.501, 0.7, 0.75]) == (pytest.approx(100 * (0.7 / 0.501 - 1)), 0)


def test_step_window_edges_high():
    assert largest_step([1.9, 1.95, 2.301]) == (pytest.approx(100 * (1.95 / 1.9 - 1)), 0)
    assert largest_step([1.9, 1.95, 2.299]) == (pytest.approx(100 * (2.299 / 1.95 - 1)), 1)


def test_step_window_ends_included():
    assert largest_step([0.5, 2.3]) == (pytest.approx(360.0), 0)


@pytest.mark.parametrize("table, expected, where", [
    ([0.3, 0.6, 0.7, 0.75, 0.8, 0.85, 3.0], 100 * (0.7 / 0.6 - 1), 1),
    ([0.3, 0.6, 0.65, 0.7, 0.75, 0.9, 3.0], 100 * (0.9 / 0.75 - 1), 4),
])
def test_largest_step_low_or_high_in_the_range(table, expected, where):
    assert largest_step(table) == (pytest.approx(expected), where)


@pytest.mark.parametrize("table, expected, where", [
    ([0.6, 0.9, 0.7, 0.75], 100 * (0.9 / 0.6 - 1), 0),    # up 50 %, then down 22 %
    ([0.6, 0.7, 0.5, 0.55], 100 * (1 - 0.5 / 0.7), 1),    # down 29 % is the largest
])
def test_step_down_counts(table, expected, where):
    assert largest_step(table) == (pytest.approx(expected), where)


@pytest.mark.parametrize("table", [[0.3, 0.49, 2.4, 3.0], [0.3, 0.6, 2.4, 3.0], [0.6]])
def test_no_pair_in_the_window(table):
    with pytest.raises(OscError, match="no two adjacent codes both lie within 0.5 to 2.3 MHz"):
        largest_step(table)


@pytest.mark.parametrize("table, code", [
    ([0.5, 0.97, 1.04, 1.5], 1),      # below 1 MHz and nearer
    ([0.5, 0.96, 1.03, 1.5], 2),      # above 1 MHz and nearer
    ([1.5, 1.04, 0.97, 0.5], 2),      # the same, falling with code
    ([1.5, 1.03, 0.96, 0.5], 1),
    ([0.5, 0.75, 1.25, 1.5], 1),      # a tie goes to the lower code
    ([1.5, 1.25, 0.75, 0.5], 1),
])
def test_nearest_code(table, code):
    assert nearest_code(table) == code


@pytest.mark.parametrize("table, expected", [
    ([0.3, 0.4, 0.5, 0.6], True),
    ([0.3, 0.29, 0.5, 0.6], False),    # dip low in the range
    ([0.3, 0.4, 0.5, 0.49], False),    # dip at the top
    ([0.3, 0.4, 0.4, 0.6], False),     # a flat step does not raise it
    ([0.6, 0.5, 0.4, 0.3], False),
])
def test_monotonic(table, expected):
    assert monotonic(table) is expected


# ----------------------------------------------------------------------------
# The sweep
# ----------------------------------------------------------------------------

def table_mhz(code):
    return 0.32 + 0.105 * code


def table_ff(code):
    return 20.0 + code


def write_sweep(folder, codes=32, table=table_mhz):
    """One record for each code, at its frequency with charge only at the edges."""
    for code in range(codes):
        waves = clock(period=1e-6 / table(code), charge=table_ff(code) * 1e-15 * VDD, dc=0.0)
        write(folder / f"osc_{code:02d}.txt", waves)
    return folder


@pytest.fixture(scope="module")
def sweep_folder(tmp_path_factory):
    return write_sweep(tmp_path_factory.mktemp("sweep"))


def expected_sweep():
    f = [table_mhz(code) for code in range(32)]
    return {
        **{f"f_code_{code:02d}_mhz": value for code, value in enumerate(f)},
        "f_min_mhz": 0.32, "f_max_mhz": 3.575, "monotonic": 1,
        "step_max_pct": 100 * (0.635 / 0.53 - 1), "step_max_code": 2,
        "code_1mhz": 6, "f_1mhz_mhz": 0.95, "c_switched_ff": 26.0, "c_switched_top_ff": 51.0,
    }


def test_sweep_figures(sweep_folder):
    figures = dict((name, float(text)) for name, text in sweep(sweep_folder, VDD))
    expected = expected_sweep()
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name


def test_command_prints_figures(sweep_folder):
    rc, out, err = run("sweep", sweep_folder, "--vdd", "1.8")
    assert rc == 0, err
    figures = parse(out)
    expected = expected_sweep()
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name
    assert re.search(r"^f_code_31_mhz = 3.5750$", out, re.M)
    assert re.search(r"^code_1mhz = 6$", out, re.M) and re.search(r"^monotonic = 1$", out, re.M)


def test_command_codes_option(tmp_path):
    write_sweep(tmp_path, codes=8)
    rc, out, err = run("sweep", tmp_path, "--vdd", "1.8", "--codes", "8")
    assert rc == 0, err
    figures = parse(out)
    assert figures["f_max_mhz"] == pytest.approx(table_mhz(7), abs=1e-4)
    assert figures["c_switched_top_ff"] == pytest.approx(27.0, abs=1e-3)
    assert "f_code_08_mhz" not in figures
    rc, out, err = run("sweep", tmp_path, "--vdd", "1.8")
    assert rc != 0 and out == ""
    assert one_line_error(err, str(tmp_path / "osc_08.txt"), "cannot read file")


@pytest.mark.parametrize("direction", ["low", "high"])
def test_command_non_monotonic(tmp_path, direction):
    dip = 3 if direction == "low" else 29

    def table(code):
        return table_mhz(code) - (0.2 if code == dip else 0.0)

    write_sweep(tmp_path, table=table)
    rc, out, err = run("sweep", tmp_path, "--vdd", "1.8")
    assert rc == 0, err
    figures = parse(out)
    assert figures["monotonic"] == 0
    assert figures[f"f_code_{dip:02d}_mhz"] == pytest.approx(table(dip), abs=1e-4)
    if direction == "low":
        # Code 3 drops to 0.435 MHz, out of the window, so the first step judged is 4 -> 5.
        assert figures["step_max_pct"] == pytest.approx(100 * (0.845 / 0.74 - 1), abs=2e-3)
        assert figures["step_max_code"] == 4
    else:
        assert figures["step_max_pct"] == pytest.approx(100 * (0.635 / 0.53 - 1), abs=2e-3)
        assert figures["step_max_code"] == 2


def test_command_no_pair_in_the_window(tmp_path):
    write_sweep(tmp_path, codes=4, table=lambda code: [0.3, 0.45, 2.4, 3.0][code])
    rc, out, err = run("sweep", tmp_path, "--vdd", "1.8", "--codes", "4")
    assert rc != 0 and out == ""
    assert one_line_error(err, str(tmp_path), "no two adjacent codes")


@pytest.mark.parametrize("name, reason", [
    ("osc_absent.txt", "cannot read file"),
    ("osc_empty.txt", "empty file"),
    ("osc_missing_column.txt", "missing column i(vdd)"),
    ("osc_unexpected_column.txt", "unexpected column v(osc)"),
    ("osc_garbled_line.txt", "line 5: expected 3 fields, found 2"),
    ("osc_non_numeric.txt", "line 4: non-numeric value"),
    ("osc_one_sample.txt", "1 sample(s), at least two"),
    ("osc_time_not_increasing.txt", "time not increasing at sample 4"),
    ("osc_few_edges.txt", "too few edges"),
])
def test_bad_record_fails_the_sweep(tmp_path, sweep_folder, name, reason):
    shutil.copytree(sweep_folder, tmp_path, dirs_exist_ok=True)
    case = CASES / name
    assert (name == "osc_absent.txt") != case.exists()
    target = tmp_path / "osc_17.txt"
    target.unlink()
    if case.exists():
        shutil.copy(case, target)
    rc, out, err = run("sweep", tmp_path, "--vdd", "1.8")
    assert rc != 0
    assert out == ""
    assert one_line_error(err, str(target), reason), err


@pytest.mark.parametrize("vdd, reason", [
    (None, "--vdd missing"), ("", "not a number"), ("1.8V", "not a number"),
    ("0", "not a positive"), ("-1.8", "not a positive"), ("nan", "not a positive"),
])
def test_bad_vdd(sweep_folder, vdd, reason):
    rc, out, err = run("sweep", sweep_folder, *([] if vdd is None else ["--vdd", vdd]))
    assert rc != 0 and out == ""
    assert one_line_error(err, str(sweep_folder), reason)


def test_wrong_vdd_fails_on_swing(sweep_folder):
    rc, out, err = run("sweep", sweep_folder, "--vdd", "2.5")
    assert rc != 0 and out == ""
    assert one_line_error(err, "osc_00.txt", "more than 10% of VDD = 2.5 V")


def test_reader_returns_named_columns(tmp_path):
    path = tmp_path / "swapped.txt"
    t, v, i = clock()
    write(path, (t, i, v), columns=("time", "i(vdd)", "v(clk)"))
    rt, rv, ri = read_record(path, ("time", "v(clk)", "i(vdd)"))
    assert np.allclose(rv, v, atol=1e-9) and np.allclose(ri, i, rtol=1e-9, atol=1e-20)


@pytest.mark.parametrize("name", ["osc_non_finite.txt", "osc_repeated_column.txt"])
def test_reader_rejects(name):
    with pytest.raises(RecordError):
        read_record(CASES / name, ("time", "v(clk)", "i(vdd)"))


# ----------------------------------------------------------------------------
# The start record
# ----------------------------------------------------------------------------

def write_start(folder, waves):
    return write(folder / "osc_start.txt", waves, columns=("time", "v(clk)"))


def test_started(tmp_path):
    write_start(tmp_path, clock(period=0.3e-6, n=60, start=0.1e-6))
    rc, out, err = run("start", tmp_path, "--vdd", "1.8")
    assert rc == 0, err
    assert parse(out) == {"started": 1, "f_start_mhz": pytest.approx(1 / 0.3, abs=1e-4)}
    assert err == ""


@pytest.mark.parametrize("n, value", [(6, 1), (5, 0)])
def test_start_needs_the_period_count(tmp_path, n, value):
    write_start(tmp_path, clock(n=n))
    assert started(tmp_path / "osc_start.txt", VDD, count=6)[0] == value
    rc, out, err = run("start", tmp_path, "--vdd", "1.8", "--periods", "6")
    assert rc == 0, err
    assert parse(out)["started"] == value


@pytest.mark.parametrize("waves, reason", [
    (lambda: (np.linspace(0, 20e-6, 500), np.zeros(500)), "0 time(s)"),
    (lambda: (np.linspace(0, 20e-6, 500), np.full(500, VDD)), "0 time(s)"),
    (lambda: clock(n=20, low=0.5, high=1.3), "swings from 0.5 V to 1.3 V"),
    (lambda: clock([T] * 10 + [1.03 * T] + [T] * 9), "period not stable"),
    (lambda: clock([T] * 10 + [1.01 * T] * 10), "period not stable"),
])
def test_not_started_is_a_measured_zero(tmp_path, waves, reason):
    write_start(tmp_path, waves())
    rc, out, err = run("start", tmp_path, "--vdd", "1.8")
    assert rc == 0, err
    assert out == "started = 0\n"
    assert one_line_error(err, str(tmp_path / "osc_start.txt"), "not started", reason)


@pytest.mark.parametrize("name, reason", [
    (None, "cannot read file"),
    ("osc_start_garbled.txt", "non-numeric"),
    ("osc_few_edges.txt", "unexpected column i(vdd)"),
])
def test_unreadable_start_record_fails(tmp_path, name, reason):
    if name:
        shutil.copy(CASES / name, tmp_path / "osc_start.txt")
    rc, out, err = run("start", tmp_path, "--vdd", "1.8")
    assert rc != 0 and out == ""
    assert one_line_error(err, str(tmp_path / "osc_start.txt"), reason)


def test_start_bad_vdd(tmp_path):
    write_start(tmp_path, clock())
    rc, out, err = run("start", tmp_path)
    assert rc != 0 and out == ""
    assert one_line_error(err, "--vdd missing")


def test_steady_edges_returns_the_counted_rises():
    edges = steady_edges(*clock()[:2], vdd=VDD, skip=3, count=6)
    assert np.allclose(edges, START + np.arange(3, 10) * T, atol=1e-15)
