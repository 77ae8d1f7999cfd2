# ----------------------------------------------------------------------------
# phases.py    Non-overlap of the two-phase clock of phase_gen
# ----------------------------------------------------------------------------
"""Non-overlap of the two-phase clock, from the waveforms that a bench writes.

A phase turns off at the later of its true net falling and its complement
rising, the last of its switches to open, and turns on at the earlier of its
true net rising and its complement falling. Events pair by nearest time, so
an overlap gives a negative gap rather than a pairing with the next cycle.
"""

from dataclasses import asdict, dataclass

import click
import numpy as np

COLUMNS = ("time", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)")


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


def measure(time, ph1, ph1b, ph2, ph2b, vdd, min_cycles=3, max_spread=0.01):
    """Non-overlap figures of the waveforms (SI units in, ns out)."""
    t = np.asarray(time, dtype=float)
    nets = [np.asarray(v, dtype=float) for v in (ph1, ph1b, ph2, ph2b)]
    if not (np.isfinite(vdd) and vdd > 0):
        raise PhaseError(f"vdd must be a positive number of volts, got {vdd}")
    if t.ndim != 1 or any(v.shape != t.shape for v in nets):
        raise PhaseError("time and the four waveforms must be 1-D and of one length")
    if len(t) < 2:
        raise PhaseError(f"{len(t)} sample(s), at least two are needed")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(v)) for v in nets)):
        raise PhaseError("non-finite value in the waveforms")
    if not np.all(np.diff(t) > 0):
        k = int(np.argmin(np.diff(t) > 0))
        raise PhaseError(f"time not increasing at sample {k + 2} ({float(t[k + 1]):.9g} s)")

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

    span = (t[0], t[-1])
    quarter, half = period / 4, period / 2

    def event(true, comp, pick, net, edge_t, edge_c):
        """Turn-off (pick=max) or turn-on (pick=min) times of one phase."""
        a, b = _pair(crossings(t, true, level, edge_t == "rises"),
                     crossings(t, comp, level, edge_c == "rises"),
                     quarter, span, f"{net} {edge_t}", f"{net}B {edge_c}")
        return pick(a, b)

    off1 = event(v1, v1b, np.maximum, "PH1", "falls", "rises")
    on1 = event(v1, v1b, np.minimum, "PH1", "rises", "falls")
    off2 = event(v2, v2b, np.maximum, "PH2", "falls", "rises")
    on2 = event(v2, v2b, np.minimum, "PH2", "rises", "falls")

    a, b = _pair(off1, on2, half, span, "PH1 turn-off", "PH2 turn-on")
    gaps12 = b - a
    a, b = _pair(off2, on1, half, span, "PH2 turn-off", "PH1 turn-on")
    gaps21 = b - a

    cycles = min(len(gaps12), len(gaps21))
    if cycles < max(min_cycles, 1):
        raise PhaseError(f"too few cycles: {len(gaps12)} PH1->PH2 and {len(gaps21)} "
                         f"PH2->PH1 gaps, at least {max(min_cycles, 1)} of each needed")
    t12, t21 = gaps12.min(), gaps21.min()
    return Phases(t_nov_ns=min(t12, t21) * 1e9, t_nov_12_ns=t12 * 1e9,
                  t_nov_21_ns=t21 * 1e9, period_ns=period * 1e9, cycles=cycles)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _vdd(text):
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
              help="Supply voltage; crossings are taken at VDD/2.")
@click.option("--cycles", "min_cycles", default=3, show_default=True,
              type=click.IntRange(min=1), help="Least gaps needed in each transition.")
@click.option("--period-spread", default=0.01, show_default=True,
              type=click.FloatRange(min=0),
              help="Largest spread of PH1 periods, as a fraction of the mean.")
def main(path, vdd, min_cycles, period_spread):
    """Print the non-overlap of the clock in PHASES_TXT as `name = number`."""
    try:
        figures = measure(*read_phases(path), vdd=_vdd(vdd),
                          min_cycles=min_cycles, max_spread=period_spread)
    except PhaseError as exc:
        raise click.ClickException(f"{path}: {exc}")
    for name, value in asdict(figures).items():
        click.echo(f"{name} = {value}" if name == "cycles" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
