# ----------------------------------------------------------------------------
# phases.py    Non-overlap of the two-phase clock of phase_gen
# ----------------------------------------------------------------------------
"""Non-overlap of the two-phase clock, from the waveforms that a bench writes.

A phase turns off at the later of its true net falling and its complement
rising, the last of its switches to open, and turns on at the earlier of its
true net rising and its complement falling. Each true edge pairs with the
nearest complement edge of the same sense within a quarter period, and the
turn-ons and turn-offs of a phase must keep the order of its true net's edges.

Non-overlap is taken at each turn-on of one phase, back to the turn-off that
ends the latest pulse of the other phase. If the other phase is still on at
that turn-on, its turn-off comes later and the figure is negative by the time
that the other phase stays on, which is the overlap unless this phase turns
off first. The turn-ons of the two phases must alternate.

The high level of a net is the top of its swing, its greatest sample in the
record. Each of the four nets must reach within LEVEL_TOLERANCE, 10 percent,
of VDD, so that a wrong supply cannot move the VDD/2 crossings to the foot or
the top of the edges.

An edge or turn-on whose partner may lie outside the record is dropped. A
true or complement edge with no partner is dropped within a quarter period of
either end, and a turn-on with no partner turn-off within one period of the
end where that turn-off would lie. Anything else that cannot be paired is an
error.
"""

from dataclasses import asdict, dataclass

import click
import numpy as np

COLUMNS         = ("time", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)")
LEVEL_TOLERANCE = 0.1     # largest difference of a net's high level from VDD, as a fraction


class PhaseError(Exception):
    """The file or the waveforms cannot be measured."""


@dataclass(frozen=True)
class Phases:
    """Figures of one run, in ns (cycles is a count)."""

    t_nov_ns: float
    t_nov_12_ns: float
    t_nov_21_ns: float
    period_ns: float
    cycles: int


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_phases(path):
    """Read a wrdata file; return (time, ph1, ph1b, ph2, ph2b) as arrays."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise PhaseError(f"cannot read file: {getattr(exc, 'strerror', None) or exc}")
    if not lines or not lines[0].strip():
        raise PhaseError("empty file or blank header line, expected: " + " ".join(COLUMNS))
    header = lines[0].lower().split()
    for name in COLUMNS:
        if header.count(name) != 1:
            problem = "missing" if name not in header else "repeated"
            raise PhaseError(f"{problem} column {name} in header: {lines[0].strip()}")
    for name in header:
        if name not in COLUMNS:
            raise PhaseError(f"unexpected column {name} in header: {lines[0].strip()}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise PhaseError(f"line {number}: expected {len(header)} fields, "
                             f"found {len(fields)}: {line.strip()!r}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise PhaseError(f"line {number}: non-numeric value in {line.strip()!r}")
        if not all(np.isfinite(values)):
            raise PhaseError(f"line {number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PhaseError(f"{len(rows)} sample(s), at least two are needed")
    data = np.array(rows)
    return tuple(data[:, header.index(name)] for name in COLUMNS)


# ----------------------------------------------------------------------------
# Measuring
# ----------------------------------------------------------------------------

def crossings(t, v, level, rising):
    """Times at which v crosses level (upward if rising), interpolated."""
    a, b = v[:-1], v[1:]
    if rising:
        i = np.nonzero((a < level) & (b >= level))[0]
    else:
        i = np.nonzero((a >= level) & (b < level))[0]
    return t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def _nearest(x, y):
    """Index into sorted, non-empty y of the element nearest each x."""
    j = np.searchsorted(y, x)
    lo = np.clip(j - 1, 0, len(y) - 1)
    hi = np.clip(j, 0, len(y) - 1)
    return np.where(np.abs(y[hi] - x) < np.abs(y[lo] - x), hi, lo)


def _pair(a, b, limit, span, what_a, what_b):
    """Pair sorted times a and b, each with its nearest, if within limit.

    A time left unpaired is dropped when its partner could lie outside the
    record (within limit of either end of span); elsewhere it is an error.
    Returns the paired times as two arrays.
    """
    ia = np.zeros(0, dtype=int)
    if len(a) and len(b):
        ja = _nearest(a, b)
        jb = _nearest(b, a)
        mutual = jb[ja] == np.arange(len(a))
        ia = np.nonzero(mutual & (np.abs(b[ja] - a) <= limit))[0]
    ib = _nearest(a[ia], b) if len(ia) else ia
    for times, used, what, other in ((a, ia, what_a, what_b), (b, ib, what_b, what_a)):
        left = np.setdiff1d(np.arange(len(times)), used)
        inside = (times[left] - limit >= span[0]) & (times[left] + limit <= span[1])
        if inside.any():
            t = times[left[inside][0]]
            raise PhaseError(f"{what} at {t * 1e9:.4f} ns with no {other} "
                             f"within {limit * 1e9:.4g} ns")
    return a[ia], b[ib]


def _phase(t, true, comp, level, limit, span, net):
    """Turn-on and turn-off times of one phase, each pulse checked in order."""
    rises, falls_comp = _pair(crossings(t, true, level, True), crossings(t, comp, level, False),
                              limit, span, f"{net} rises", f"{net}B falls")
    falls, rises_comp = _pair(crossings(t, true, level, False), crossings(t, comp, level, True),
                              limit, span, f"{net} falls", f"{net}B rises")
    on = np.minimum(rises, falls_comp)
    off = np.maximum(falls, rises_comp)

    # Events in the order of the true net's edges
    order = np.argsort(np.concatenate([rises, falls]), kind="stable")
    times = np.concatenate([on, off])[order]
    kinds = np.concatenate([np.zeros(len(on), int), np.ones(len(off), int)])[order]
    names = (f"{net} turn-on", f"{net} turn-off")
    for k in range(len(times) - 1):
        current, following = names[kinds[k]], names[kinds[k + 1]]
        if kinds[k] == kinds[k + 1]:
            raise PhaseError(f"{current} at {times[k] * 1e9:.4f} ns and again at "
                             f"{times[k + 1] * 1e9:.4f} ns with no {names[1 - kinds[k]]} between")
        if times[k + 1] <= times[k]:
            raise PhaseError(f"{following} at {times[k + 1] * 1e9:.4f} ns comes before the "
                             f"{current} at {times[k] * 1e9:.4f} ns of the previous pulse")
    return on, off


def _alternate(on1, on2):
    """Check that the turn-ons of the two phases take turns."""
    times = np.concatenate([on1, on2])
    kinds = np.concatenate([np.ones(len(on1), int), np.full(len(on2), 2)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    repeats = np.nonzero(kinds[1:] == kinds[:-1])[0]
    if len(repeats):
        k = repeats[0]
        raise PhaseError(f"PH{kinds[k]} turn-on at {times[k] * 1e9:.4f} ns and again at "
                         f"{times[k + 1] * 1e9:.4f} ns with no PH{3 - kinds[k]} turn-on between")


def _gaps(on, other_on, other_off, span, period, name, other):
    """Non-overlap at each turn-on of phase name, back to a turn-off of other.

    The partner of a turn-on is the turn-off that ends the latest pulse of the
    other phase begun at or before it, which comes after the turn-on when the
    phases overlap. Before the other phase's first turn-on in the record,
    that is its first turn-off if that comes first.
    """
    first_is_off = len(other_off) > 0 and (len(other_on) == 0 or other_off[0] < other_on[0])
    gaps = []
    for t in on:
        j = np.searchsorted(other_on, t, side="right") - 1
        if j >= 0:
            k = np.searchsorted(other_off, other_on[j], side="right")
            if k < len(other_off):
                gaps.append(t - other_off[k])
            elif span[1] - t > period:
                raise PhaseError(f"{name} turn-on at {t * 1e9:.4f} ns while {other} is on, "
                                 f"with no {other} turn-off in the {period * 1e9:.4g} ns after it")
        elif first_is_off:
            gaps.append(t - other_off[0])
        elif t - span[0] > period:
            raise PhaseError(f"{name} turn-on at {t * 1e9:.4f} ns with no {other} turn-off "
                             f"in the {period * 1e9:.4g} ns before it")
    return np.array(gaps)


def checked_waveforms(time, waves, names, vdd):
    """Time and waveforms as float arrays, each net reaching VDD at its top.

    Refuses a supply that is not a positive number, waveforms of other shape
    or length than time, fewer than two samples, a non-finite value, time
    that does not increase, and a net whose greatest sample lies more than
    LEVEL_TOLERANCE of VDD from it.
    """
    t = np.asarray(time, dtype=float)
    nets = [np.asarray(v, dtype=float) for v in waves]
    if not (np.isfinite(vdd) and vdd > 0):
        raise PhaseError(f"vdd must be a positive number of volts, got {vdd}")
    if t.ndim != 1 or any(v.shape != t.shape for v in nets):
        raise PhaseError(f"time and the {len(nets)} waveforms must be 1-D and of one length")
    if len(t) < 2:
        raise PhaseError(f"{len(t)} sample(s), at least two are needed")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(v)) for v in nets)):
        raise PhaseError("non-finite value in the waveforms")
    if not np.all(np.diff(t) > 0):
        k = int(np.argmin(np.diff(t) > 0))
        raise PhaseError(f"time not increasing at sample {k + 2} ({float(t[k + 1]):.9g} s)")

    # High level of each net
    for name, v in zip(names, nets):
        top = float(v.max())
        if abs(top - vdd) > LEVEL_TOLERANCE * vdd:
            raise PhaseError(f"{name} reaches {top:.4g} V at most, more than "
                             f"{LEVEL_TOLERANCE:.0%} from VDD = {vdd:g} V")
    return t, nets


def measure(time, ph1, ph1b, ph2, ph2b, vdd, min_cycles=3, max_spread=0.01):
    """Non-overlap figures of the waveforms (SI units in, ns out)."""
    t, nets = checked_waveforms(time, (ph1, ph1b, ph2, ph2b), COLUMNS[1:], vdd)

    # Period
    level = vdd / 2
    v1, v1b, v2, v2b = nets
    rise1 = crossings(t, v1, level, True)
    if len(rise1) < 2:
        raise PhaseError(f"PH1 rises through VDD/2 = {level:g} V {len(rise1)} time(s), "
                         "at least two are needed to find the period")
    periods = np.diff(rise1)
    period = periods.mean()
    spread = (periods.max() - periods.min()) / period
    if spread > max_spread:
        raise PhaseError(f"PH1 period not stable: spread {spread:.4g} of the mean "
                         f"{period * 1e9:.4f} ns exceeds {max_spread:g}")

    # Turn-on and turn-off of each phase
    span = (t[0], t[-1])
    on1, off1 = _phase(t, v1, v1b, level, period / 4, span, "PH1")
    on2, off2 = _phase(t, v2, v2b, level, period / 4, span, "PH2")
    _alternate(on1, on2)

    # Gaps of both transitions
    gaps12 = _gaps(on2, on1, off1, span, period, "PH2", "PH1")
    gaps21 = _gaps(on1, on2, off2, span, period, "PH1", "PH2")

    cycles = min(len(gaps12), len(gaps21))
    if cycles < max(min_cycles, 1):
        raise PhaseError(f"too few cycles: {len(gaps12)} PH1->PH2 and {len(gaps21)} "
                         f"PH2->PH1 gaps, at least {max(min_cycles, 1)} of each needed")
    t12, t21 = float(gaps12.min()), float(gaps21.min())
    return Phases(t_nov_ns=min(t12, t21) * 1e9, t_nov_12_ns=t12 * 1e9,
                  t_nov_21_ns=t21 * 1e9, period_ns=float(period) * 1e9, cycles=cycles)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def parse_vdd(text):
    if text is None:
        raise PhaseError("--vdd missing: give the supply in volts")
    try:
        vdd = float(text)
    except ValueError:
        raise PhaseError(f"--vdd {text!r} is not a number")
    if not (np.isfinite(vdd) and vdd > 0):
        raise PhaseError(f"--vdd {text!r} is not a positive number of volts")
    return vdd


@click.command()
@click.argument("path", metavar="PHASES_TXT")
@click.option("--vdd", default=None, metavar="VOLTS",
              help="Supply voltage; crossings are taken at VDD/2, and the top of each "
                   f"net's swing must lie within {LEVEL_TOLERANCE:.0%} of it.")
@click.option("--cycles", "min_cycles", default=3, show_default=True,
              type=click.IntRange(min=1), help="Least gaps needed in each transition.")
@click.option("--period-spread", default=0.01, show_default=True,
              type=click.FloatRange(min=0),
              help="Largest spread of PH1 periods, as a fraction of the mean.")
def main(path, vdd, min_cycles, period_spread):
    """Print the non-overlap of the clock in PHASES_TXT as `name = number`."""
    try:
        figures = measure(*read_phases(path), vdd=parse_vdd(vdd),
                          min_cycles=min_cycles, max_spread=period_spread)
    except PhaseError as exc:
        raise click.ClickException(f"{path}: {exc}")
    for name, value in asdict(figures).items():
        click.echo(f"{name} = {value}" if name == "cycles" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
