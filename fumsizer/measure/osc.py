# ----------------------------------------------------------------------------
# osc.py    Frequency, switched capacitance and start of ring_osc
# ----------------------------------------------------------------------------
"""Frequency and switched capacitance of the ring oscillator at each code.

The osc bench writes one record a code, osc_00.txt upward, each holding the
time, v(clk) and i(vdd). The clock's rising crossings of VDD/2 mark its
periods. The first `skip` periods are left out, as the ring starts from its
rails, and the next `periods` periods are counted. The frequency of a code is
the count of periods over their span.

The counted periods must be steady. Each must lie within JITTER_TOLERANCE,
2 percent, of their mean, and the mean of the last half must lie within
DRIFT_TOLERANCE, 0.5 percent, of the mean of the first half. With an odd
count the middle period belongs to neither half. Over the counted periods the
clock must reach within LEVEL_TOLERANCE, 10 percent of VDD, of each rail.

The switched capacitance is the charge drawn from VDD over the counted
periods, divided by VDD and by their count. The bench's load on CLK is part
of it. The charge is taken over the same count of whole periods, each end
moved from its rising crossing to the middle of the high phase that follows.
The output stage charges the load at the crossing, often within one or two
timesteps, and where a cut falls inside such a step would move the result by
a share of an edge's charge. The last counted rise must therefore be
followed by a fall.

Across the codes, a step is |f(k+1) / f(k) - 1| x 100 for adjacent codes k
and k+1 whose frequencies both lie within STEP_WINDOW_MHZ, 0.5 to 2.3 MHz with
both ends included. step_max_pct is the largest such step, up or down, and it
is an error if no pair lies within the window. The frequency is monotonic if
every step up in code raises it. code_1mhz is the code whose frequency lies
nearest 1 MHz by |f - 1 MHz|, the lower code on a tie.

The start bench writes osc_start.txt, the time and v(clk) over the end of a
long run from zero. The ring has started if that record holds at least
`periods` whole periods, all of them steady and of full swing by the rules
above, and then its frequency over all of them is printed too. A clock that
fails any of these is a measured 0; a file that cannot be read is an error.
"""

from dataclasses import dataclass
from pathlib import Path

import click
import numpy as np

from fumsizer.measure.phases import crossings

SWEEP_COLUMNS    = ("time", "v(clk)", "i(vdd)")
START_COLUMNS    = ("time", "v(clk)")
START_FILE       = "osc_start.txt"
LEVEL_TOLERANCE  = 0.1           # largest distance of the clock's top from VDD and bottom from 0, of VDD
JITTER_TOLERANCE = 0.02          # largest difference of a period from the mean, as a fraction
DRIFT_TOLERANCE  = 0.005         # largest difference of the last half's mean from the first's, as a fraction
STEP_WINDOW_MHZ  = (0.5, 2.3)    # frequencies whose steps are judged, both ends included
TARGET_MHZ       = 1.0


class OscError(Exception):
    """The records cannot be measured."""


class RecordError(OscError):
    """A file is missing, garbled or not a waveform."""


class ClockError(OscError):
    """The clock does not run steadily over the counted periods."""


@dataclass(frozen=True)
class Code:
    """Figures of one code's record."""

    frequency_mhz: float
    c_switched_ff: float


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def record_name(code):
    return f"osc_{code:02d}.txt"


def read_record(path, columns):
    """Read a wrdata file holding exactly columns; return one array each."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise RecordError(f"cannot read file: {getattr(exc, 'strerror', None) or exc}")
    if not lines or not lines[0].strip():
        raise RecordError("empty file or blank header line, expected: " + " ".join(columns))
    header = lines[0].lower().split()
    for name in columns:
        if header.count(name) != 1:
            problem = "missing" if name not in header else "repeated"
            raise RecordError(f"{problem} column {name} in header: {lines[0].strip()}")
    for name in header:
        if name not in columns:
            raise RecordError(f"unexpected column {name} in header: {lines[0].strip()}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RecordError(f"line {number}: expected {len(header)} fields, "
                              f"found {len(fields)}: {line.strip()!r}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise RecordError(f"line {number}: non-numeric value in {line.strip()!r}")
        if not all(np.isfinite(values)):
            raise RecordError(f"line {number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{len(rows)} sample(s), at least two are needed")
    data = np.array(rows)
    time = data[:, header.index("time")]
    steps = np.diff(time)
    if not np.all(steps > 0):
        k = int(np.argmin(steps > 0))
        raise RecordError(f"time not increasing at sample {k + 2} ({time[k + 1]:.9g} s)")
    return tuple(data[:, header.index(name)] for name in columns)


# ----------------------------------------------------------------------------
# Measuring
# ----------------------------------------------------------------------------

def steady_edges(t, clk, vdd, skip, count):
    """Rising crossings that bound the counted periods, checked for steadiness.

    Returns the count + 1 rising crossings of VDD/2 after the first skip,
    and raises ClockError if they are too few, their periods unsteady or the
    clock short of a rail between them.
    """
    t = np.asarray(t, dtype=float)
    clk = np.asarray(clk, dtype=float)
    if count < 2:
        raise ValueError("at least two periods are needed to compare their halves")
    level = vdd / 2
    rises = crossings(t, clk, level, True)
    needed = skip + count + 1
    if len(rises) < needed:
        raise ClockError(f"too few edges: v(clk) rises through VDD/2 = {level:g} V "
                         f"{len(rises)} time(s), {needed} needed for {skip} skipped "
                         f"and {count} counted periods")
    edges = rises[skip:needed]

    # Steadiness of the counted periods
    periods = np.diff(edges)
    mean = periods.mean()
    deviation = np.abs(periods / mean - 1)
    worst = int(np.argmax(deviation))
    if deviation[worst] > JITTER_TOLERANCE:
        raise ClockError(f"period not stable: period {worst + 1} of the {count} counted, "
                         f"{periods[worst] * 1e9:.4f} ns, lies {deviation[worst]:.2%} from "
                         f"their mean {mean * 1e9:.4f} ns, more than {JITTER_TOLERANCE:.1%}")
    half = count // 2
    first, last = periods[:half].mean(), periods[-half:].mean()
    drift = abs(last / first - 1)
    if drift > DRIFT_TOLERANCE:
        raise ClockError(f"period not stable: mean of the last {half} periods "
                         f"{last * 1e9:.4f} ns lies {drift:.3%} from the first {half}, "
                         f"{first * 1e9:.4f} ns, more than {DRIFT_TOLERANCE:.1%}")

    # Swing over the counted periods
    inside = clk[(t >= edges[0]) & (t <= edges[-1])]
    top, bottom = float(inside.max()), float(inside.min())
    if abs(top - vdd) > LEVEL_TOLERANCE * vdd or abs(bottom) > LEVEL_TOLERANCE * vdd:
        raise ClockError(f"v(clk) swings from {bottom:.4g} V to {top:.4g} V over the "
                         f"counted periods, more than {LEVEL_TOLERANCE:.0%} of "
                         f"VDD = {vdd:g} V from a rail")
    return edges


def measure_code(t, clk, current, vdd, skip, count):
    """Frequency and switched capacitance of one code's record (SI in)."""
    t = np.asarray(t, dtype=float)
    clk = np.asarray(clk, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = steady_edges(t, clk, vdd, skip, count)
    frequency = count / (edges[-1] - edges[0])

    # Charge over whole periods, from the middle of a high phase
    falls = crossings(t, clk, vdd / 2, False)
    ends = []
    for rise in (edges[0], edges[-1]):
        later = falls[falls > rise]
        if not len(later):
            raise ClockError(f"no fall of v(clk) after the rise at {rise * 1e9:.4f} ns "
                             "that ends the counted periods; the record ends too early")
        ends.append((rise + later[0]) / 2)
    drawn = np.concatenate([[0.0], np.cumsum(-(current[1:] + current[:-1]) / 2 * np.diff(t))])
    charge = float(np.interp(ends[1], t, drawn) - np.interp(ends[0], t, drawn))
    if not charge > 0:
        raise ClockError(f"charge drawn from VDD over the counted periods is "
                         f"{charge * 1e15:.4g} fC, not positive")
    return Code(frequency_mhz=frequency / 1e6, c_switched_ff=charge / vdd / count * 1e15)


def largest_step(frequencies_mhz):
    """Largest relative step in percent between adjacent codes in the window.

    Returns (step, lower code of its pair).
    """
    f = np.asarray(frequencies_mhz, dtype=float)
    low, high = STEP_WINDOW_MHZ
    inside = (f >= low) & (f <= high)
    pairs = np.nonzero(inside[:-1] & inside[1:])[0]
    if not len(pairs):
        raise OscError(f"no two adjacent codes both lie within {low:g} to {high:g} MHz, "
                       "so no step can be judged")
    steps = np.abs(f[pairs + 1] / f[pairs] - 1) * 100
    worst = int(np.argmax(steps))
    return float(steps[worst]), int(pairs[worst])


def nearest_code(frequencies_mhz, target_mhz=TARGET_MHZ):
    """Code whose frequency lies nearest the target, the lower on a tie."""
    return int(np.argmin(np.abs(np.asarray(frequencies_mhz, dtype=float) - target_mhz)))


def monotonic(frequencies_mhz):
    return bool(np.all(np.diff(np.asarray(frequencies_mhz, dtype=float)) > 0))


def sweep(folder, vdd, codes=32, skip=3, count=6):
    """Figures of the sweep in folder, as (name, text) pairs in print order."""
    folder = Path(folder)
    results = []
    for code in range(codes):
        path = folder / record_name(code)
        try:
            results.append(measure_code(*read_record(path, SWEEP_COLUMNS), vdd=vdd,
                                        skip=skip, count=count))
        except OscError as exc:
            raise OscError(f"{path}: {exc}")
    f = [r.frequency_mhz for r in results]
    try:
        step, step_code = largest_step(f)
    except OscError as exc:
        raise OscError(f"{folder}: {exc}")
    nearest = nearest_code(f)
    top = codes - 1
    figures = [(f"f_code_{code:02d}_mhz", f"{value:.4f}") for code, value in enumerate(f)]
    figures += [
        ("f_min_mhz",         f"{f[0]:.4f}"),
        ("f_max_mhz",         f"{f[top]:.4f}"),
        ("monotonic",         str(int(monotonic(f)))),
        ("step_max_pct",      f"{step:.3f}"),
        ("step_max_code",     str(step_code)),
        ("code_1mhz",         str(nearest)),
        ("f_1mhz_mhz",        f"{f[nearest]:.4f}"),
        ("c_switched_ff",     f"{results[nearest].c_switched_ff:.3f}"),
        ("c_switched_top_ff", f"{results[top].c_switched_ff:.3f}"),
    ]
    return figures


def started(path, vdd, count=6):
    """Whether the start record holds count or more steady whole periods.

    Returns (1, frequency in MHz, None) for a running ring, and
    (0, None, the reason) for one that is not.
    """
    t, clk = read_record(path, START_COLUMNS)
    whole = max(len(crossings(t, clk, vdd / 2, True)) - 1, count)
    try:
        edges = steady_edges(t, clk, vdd, 0, whole)
    except ClockError as exc:
        return 0, None, str(exc)
    return 1, whole / (edges[-1] - edges[0]) / 1e6, None


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _vdd(text):
    if text is None:
        raise OscError("--vdd missing: give the supply in volts")
    try:
        vdd = float(text)
    except ValueError:
        raise OscError(f"--vdd {text!r} is not a number")
    if not (np.isfinite(vdd) and vdd > 0):
        raise OscError(f"--vdd {text!r} is not a positive number of volts")
    return vdd


VDD_HELP = ("Supply voltage; crossings are taken at VDD/2, and the clock must reach "
            f"within {LEVEL_TOLERANCE:.0%} of it and of 0.")


@click.group()
def main():
    """Measurements of the ring oscillator benches."""


@main.command(name="sweep")
@click.argument("folder", metavar="RUN_DIR")
@click.option("--vdd", default=None, metavar="VOLTS", help=VDD_HELP)
@click.option("--codes", default=32, show_default=True, type=click.IntRange(2, 100),
              help="Count of codes, read from osc_00.txt upward.")
@click.option("--skip", default=3, show_default=True, type=click.IntRange(min=0),
              help="Periods left out at the start of each record.")
@click.option("--periods", "count", default=6, show_default=True, type=click.IntRange(min=2),
              help="Periods counted after the skipped ones.")
def sweep_command(folder, vdd, codes, skip, count):
    """Print the frequency table of the records in RUN_DIR as `name = number`."""
    try:
        supply = _vdd(vdd)
    except OscError as exc:
        raise click.ClickException(f"{folder}: {exc}")
    try:
        figures = sweep(folder, supply, codes=codes, skip=skip, count=count)
    except OscError as exc:
        raise click.ClickException(str(exc))
    for name, text in figures:
        click.echo(f"{name} = {text}")


@main.command(name="start")
@click.argument("folder", metavar="RUN_DIR")
@click.option("--vdd", default=None, metavar="VOLTS", help=VDD_HELP)
@click.option("--periods", "count", default=6, show_default=True, type=click.IntRange(min=2),
              help=f"Least whole periods that {START_FILE} must hold.")
def start_command(folder, vdd, count):
    """Print `started = 1` if the ring runs at the end of the start record in RUN_DIR."""
    path = Path(folder) / START_FILE
    try:
        value, frequency, reason = started(path, _vdd(vdd), count=count)
    except OscError as exc:
        raise click.ClickException(f"{path}: {exc}")
    if reason:
        click.echo(f"{path}: not started: {reason}", err=True)
    click.echo(f"started = {value}")
    if frequency is not None:
        click.echo(f"f_start_mhz = {frequency:.4f}")


if __name__ == "__main__":
    main()
