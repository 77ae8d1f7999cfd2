# ----------------------------------------------------------------------------
# phases_start.py    Non-overlap of the phases as the clock starts
# ----------------------------------------------------------------------------
"""Non-overlap of the two-phase clock from EN rising, while the clock starts.

The phases_start bench writes phases_start.txt, the time, the four phase nets
and v(clk) from EN rising onward. A phase is on while its true net lies at or
above VDD/2 or its complement below VDD/2, so it turns on at the earlier of
its true net rising and its complement falling, and off at the later of its
true net falling and its complement rising. A pulse cut short by the clock,
whose complement dips through VDD/2 while its true net never rises, is on for
as long as the dip lasts. A pulse that the record closes in which either
net never crossed VDD/2 is counted as short. Crossing times are
interpolated between samples.

Non-overlap is taken at each turn-on of one phase, back to the turn-off of
the latest pulse of the other phase begun at or before it. If that pulse is
still on, the figure is negative by the time that it stays on, up to the end
of the record for a pulse that the record leaves on. A turn-on with no
earlier pulse of the other phase has no gap. Both phases must be off at the
first sample, as EN low leaves them.

The ring's start-up burst decays as its reference settles, so the record
must run until the clock has slowed. Its last whole CLK period, between
rising crossings of VDD/2, must be at least the settled period given. A
record that ends sooner is refused, since a later pulse may still be short.
"""

from dataclasses import asdict, dataclass

import click
import numpy as np

from fumsizer.measure.osc import OscError, read_record
from fumsizer.measure.phases import LEVEL_TOLERANCE, PhaseError, checked_waveforms, crossings, parse_vdd

COLUMNS = ("time", "v(ph1)", "v(ph1b)", "v(ph2)", "v(ph2b)", "v(clk)")


@dataclass(frozen=True)
class StartPhases:
    """Figures of one run, in ns (counts are whole numbers)."""

    t_nov_ns: float
    t_nov_12_ns: float
    t_nov_21_ns: float
    clk_half_min_ns: float
    clk_last_period_ns: float
    short_pulses: int
    gaps: int


# ----------------------------------------------------------------------------
# Pulses of one phase
# ----------------------------------------------------------------------------

def pulses(t, true, comp, level, net):
    """Start and end times of the pulses of one phase; an open end is inf."""
    if true[0] >= level or comp[0] < level:
        raise PhaseError(f"{net} is on at the first sample; the record must begin with EN low")

    # Every crossing of either net, in time order, with the state it leaves
    events = [(x, 0, True) for x in crossings(t, true, level, True)]
    events += [(x, 0, False) for x in crossings(t, true, level, False)]
    events += [(x, 1, True) for x in crossings(t, comp, level, False)]
    events += [(x, 1, False) for x in crossings(t, comp, level, True)]
    events.sort(key=lambda event: event[0])

    active = [False, False]
    starts, ends = [], []
    for time, which, state in events:
        was_on = active[0] or active[1]
        active[which] = state
        now_on = active[0] or active[1]
        if now_on and not was_on:
            starts.append(time)
        elif was_on and not now_on:
            ends.append(time)
    if len(ends) < len(starts):
        ends.append(np.inf)
    return np.array(starts), np.array(ends)


def complete(true, comp, start, end, t, level):
    """True where a pulse carried both nets through VDD/2, or is still open."""
    if not np.isfinite(end):
        return True
    inside = (t >= start) & (t <= end)
    return bool(np.any(true[inside] >= level) and np.any(comp[inside] < level))


def gaps(on, other_on, other_off, end_of_record):
    """Non-overlap at each turn-on, back to the other phase's latest pulse."""
    found = []
    for start in on:
        j = np.searchsorted(other_on, start, side="right") - 1
        if j < 0:
            continue
        off = other_off[j] if np.isfinite(other_off[j]) else end_of_record
        found.append(start - off)
    return np.array(found)


# ----------------------------------------------------------------------------
# Measuring
# ----------------------------------------------------------------------------

def measure(time, ph1, ph1b, ph2, ph2b, clk, vdd, settled_period, min_gaps=3):
    """Non-overlap figures of a start record (SI units in, ns out)."""
    if not (np.isfinite(settled_period) and settled_period > 0):
        raise PhaseError(f"settled period must be a positive, finite time, got {settled_period}")
    if min_gaps < 1:
        raise PhaseError(f"at least one gap of each transition must be asked for, got {min_gaps}")
    t, nets = checked_waveforms(time, (ph1, ph1b, ph2, ph2b, clk), COLUMNS[1:], vdd)

    # Clock, which must have slowed by the end
    level = vdd / 2
    v1, v1b, v2, v2b, vclk = nets
    rises = crossings(t, vclk, level, True)
    falls = crossings(t, vclk, level, False)
    if len(rises) < 2:
        raise PhaseError(f"CLK rises through VDD/2 {len(rises)} time(s), at least two are needed")
    last_period = float(rises[-1] - rises[-2])
    if last_period < settled_period:
        raise PhaseError(f"CLK's last period is {last_period * 1e9:.4g} ns, under the settled "
                         f"period of {settled_period * 1e9:.4g} ns: the record ends before the "
                         "clock has slowed")
    edges = np.sort(np.concatenate([rises, falls]))
    half_min = float(np.diff(edges).min())

    # Pulses and gaps
    on1, off1 = pulses(t, v1, v1b, level, "PH1")
    on2, off2 = pulses(t, v2, v2b, level, "PH2")
    gaps12 = gaps(on2, on1, off1, t[-1])
    gaps21 = gaps(on1, on2, off2, t[-1])
    if min(len(gaps12), len(gaps21)) < min_gaps:
        raise PhaseError(f"too few turn-ons: {len(gaps12)} PH1->PH2 and {len(gaps21)} "
                         f"PH2->PH1 gaps, at least {min_gaps} of each needed")
    short = sum(not complete(v1, v1b, a, b, t, level) for a, b in zip(on1, off1))
    short += sum(not complete(v2, v2b, a, b, t, level) for a, b in zip(on2, off2))

    t12, t21 = float(gaps12.min()), float(gaps21.min())
    return StartPhases(t_nov_ns=min(t12, t21) * 1e9, t_nov_12_ns=t12 * 1e9, t_nov_21_ns=t21 * 1e9,
                       clk_half_min_ns=half_min * 1e9, clk_last_period_ns=last_period * 1e9,
                       short_pulses=int(short), gaps=len(gaps12) + len(gaps21))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@click.command()
@click.argument("path", metavar="PHASES_START_TXT")
@click.option("--vdd", default=None, metavar="VOLTS",
              help="Supply voltage; crossings are taken at VDD/2, and the top of each "
                   f"net's swing must lie within {LEVEL_TOLERANCE:.0%} of it.")
@click.option("--settled-period", default=50.0, show_default=True, type=float, metavar="NS",
              help="Least length of the last CLK period in the record, in ns.")
@click.option("--gaps", "min_gaps", default=3, show_default=True, type=int,
              help="Least gaps needed in each transition.")
def main(path, vdd, settled_period, min_gaps):
    """Print the non-overlap of the start in PHASES_START_TXT as `name = number`."""
    try:
        if not (np.isfinite(settled_period) and settled_period > 0):
            raise PhaseError(f"--settled-period {settled_period:g} is not a positive, finite time in ns")
        if min_gaps < 1:
            raise PhaseError(f"--gaps {min_gaps} asks for no gap; give 1 or more")
        figures = measure(*read_record(path, COLUMNS), vdd=parse_vdd(vdd),
                          settled_period=settled_period * 1e-9, min_gaps=min_gaps)
    except (PhaseError, OscError) as exc:
        raise click.ClickException(f"{path}: {exc}")
    for name, value in asdict(figures).items():
        click.echo(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
