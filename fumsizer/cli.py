# ----------------------------------------------------------------------------
# cli.py    Command line of fumsizer
# ----------------------------------------------------------------------------

import dataclasses
import json
from fractions import Fraction
from pathlib import Path

import click

from fumsizer import __version__, clock, compare, devices, losses, model, multipliers, report, sizing, topology, transient, units
from fumsizer.measure import osc, phases, phases_start


def fail(error):
    raise click.ClickException(str(error))


@click.group()
@click.version_option(__version__, prog_name="fumsizer")
def main():
    """Sizing of a dual-input switched-capacitor harvester on SKY130."""


main.add_command(phases.main, name="phases")
main.add_command(phases_start.main, name="phases-start")
main.add_command(osc.main, name="osc")


# ----------------------------------------------------------------------------
# Charge multipliers
# ----------------------------------------------------------------------------

@main.command(name="multipliers")
@click.argument("description", metavar="TOPOLOGY", type=click.Path(dir_okay=False))
def multipliers_command(description):
    """Charge multipliers of every configuration of each pump."""
    try:
        rows = multipliers.table(topology.read(description))
    except topology.TopologyError as error:
        fail(error)
    width = max(len(row.label) for row in rows)
    click.echo(f"{'configuration':<{width}}  {'sum of squares':>14}  {'= ratio':<7}  multipliers")
    for row in rows:
        values = " ".join(f"{capacitor}={value}" for capacitor, value in zip(row.capacitors, row.multipliers))
        click.echo(f"{row.label:<{width}}  {str(row.sum_of_squares):>14}  {'yes' if row.equals_ratio else 'no':<7}  {values}")


# ----------------------------------------------------------------------------
# Published model
# ----------------------------------------------------------------------------

def value_option(text, name):
    try:
        return units.parse_value(text)
    except ValueError as error:
        raise click.BadParameter(str(error), param_hint=name) from None


# Plausible ranges of the unit flying capacitance and the switching frequency
RANGES = {
    "capacitance": (1e-12, 10e-9, "F"),
    "frequency":   (1e3,   100e6, "Hz"),
}


def ranged_option(text, name, quantity):
    """A value of the option that lies within the quantity's plausible range."""
    value = value_option(text, name)
    low, high, unit = RANGES[quantity]
    if not low <= value <= high:
        hint = ""
        if text.strip().lower().endswith("m"):
            hint = "; m is milli, as in SPICE, and meg is mega"
        raise click.BadParameter(f"{text!r} reads as {units.format_value(value, unit)}, outside the {quantity} "
                                 f"range of {units.format_value(low, unit)} to {units.format_value(high, unit)}{hint}",
                                 param_hint=name)
    return value


def grid_option(text, name, quantity):
    """The values of a comma-separated grid option, each in range and none repeated."""
    values = []
    for part in text.split(","):
        value = ranged_option(part, name, quantity)
        if value in values:
            raise click.BadParameter(f"{part.strip()!r} repeats a value of the grid, "
                                     f"{units.format_value(value, RANGES[quantity][2])}", param_hint=name)
        values.append(value)
    return tuple(values)


def pair_option(text, pumps):
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != len(pumps):
        raise click.BadParameter(f"{text!r} must name {len(pumps)} ratios separated by commas", param_hint="--pair")
    pair = []
    for part, pump in zip(parts, pumps):
        try:
            ratio = Fraction(part)
        except (ValueError, ZeroDivisionError):
            raise click.BadParameter(f"{part!r} is not a ratio such as 2 or 4/3", param_hint="--pair") from None
        if ratio not in pump.ratios:
            allowed = ", ".join(str(value) for value in pump.ratios)
            raise click.BadParameter(f"ratio {ratio} is outside the {pump.name} set ({allowed})", param_hint="--pair")
        pair.append(ratio)
    return tuple(pair)


@main.command(name="model")
@click.argument("description", metavar="TOPOLOGY", type=click.Path(dir_okay=False))
@click.option("--cap", "capacitance", required=True, metavar="VALUE", help="Unit flying capacitance, such as 100p.")
@click.option("--freq", "frequency", required=True, metavar="VALUE", help="Switching frequency, such as 1meg.")
@click.option("--pair", default=None, metavar="CR1,CR2", help="Ratio pair to evaluate; the rounded optimum if not given.")
@click.option("--quiescent", default="0", show_default=True, metavar="VALUE", help="P_Q in watts for eq 22 and 24.")
def model_command(description, capacitance, frequency, pair, quiescent):
    """Optimal pair, impedances, output and power over every ratio pair."""
    capacitance = ranged_option(capacitance, "--cap", "capacitance")
    frequency = ranged_option(frequency, "--freq", "frequency")
    quiescent = value_option(quiescent, "--quiescent")
    try:
        layout = topology.read(description)
        rows = multipliers.table(layout)
    except topology.TopologyError as error:
        fail(error)
    pumps = layout.pumps
    if len(pumps) != 2:
        fail(f"{description}: the model takes two pumps, this topology has {len(pumps)}")
    chosen = pair_option(pair, pumps) if pair else None
    sources = [model.Source(pump.open_circuit, pump.resistance) for pump in pumps]
    available = [pump.ratios for pump in pumps]
    load = layout.load_resistance

    try:
        optimum = model.optimal_ratios(sources, load, capacitance, frequency)
        rounded = model.optimal_pair(sources, load, capacitance, frequency, available)
        chosen = chosen or rounded
        resistances = []
        for pump, ratio in zip(pumps, chosen):
            found = next(row for row in rows if row.pump == pump.name and row.ratio == ratio)
            resistances.append(model.pump_resistance_from_multipliers(found.multipliers, capacitance, frequency))
        try:
            point = model.operating_point(chosen, sources, load, resistances, quiescent)
        except model.PullDownError as error:
            fail(f"{description}: pair ({', '.join(str(r) for r in chosen)}) can't be evaluated, "
                 f"port {error.port} ({pumps[error.port - 1].name}): {error.detail}")
        table, table_rows, table_columns = model.power_table(sources, load, capacitance, frequency, available)
        peak = model.peak(table, table_rows, table_columns)
    except model.ModelError as error:
        fail(f"{description}: {error}")

    names = [pump.name for pump in pumps]
    click.echo(f"C = {units.format_value(capacitance, 'F')}, f = {units.format_value(frequency, 'Hz')}, "
               f"C f = {units.format_value(capacitance * frequency, 'S')}, R_L = {units.format_value(load, 'Ohm')}")
    continuous = ", ".join(f"{name} {value:.4f}" for name, value in zip(names, optimum.ratios))
    click.echo(f"Optimum of eq 17 and 18: {continuous}, I_L {units.format_value(optimum.load_current, 'A')}")
    click.echo(f"Optimal pair, rounded: ({', '.join(str(r) for r in rounded)})")
    click.echo(f"Peak of the power table: ({', '.join(str(r) for r in peak)})")
    click.echo()
    click.echo(f"Pair evaluated: ({', '.join(str(r) for r in chosen)})")
    for index, name in enumerate(names):
        click.echo(f"  {name:<8} R_CP {units.format_value(point.pump_resistances[index], 'Ohm'):>12}"
                   f"  R_IN {units.format_value(point.input_resistances[index], 'Ohm'):>12}"
                   f"  R_L {units.format_value(point.port_load_resistances[index], 'Ohm'):>12}"
                   f"  P_IN {units.format_value(point.input_powers[index], 'W'):>10}")
    click.echo(f"  I_L {units.format_value(point.load_current, 'A')}, V_OUT {units.format_value(point.output_voltage, 'V')}, "
               f"P_OUT {units.format_value(point.output_power, 'W')}")
    click.echo(f"  PCE {point.conversion_efficiency:.2f} %, end-to-end {point.end_to_end_efficiency:.2f} %, "
               f"P_Q {units.format_value(point.quiescent_power, 'W')}")
    click.echo()
    click.echo(f"P_OUT in uW, rows {names[0]}, columns {names[1]}")
    click.echo(f"{'':>6}" + "".join(f"{str(column):>8}" for column in table_columns))
    mark = "--"
    for row_ratio, values, marks in zip(table_rows, table.data, table.mask):
        cells = (f"{mark:>8}" if marked else f"{value * 1e6:8.3f}" for value, marked in zip(values, marks))
        click.echo(f"{str(row_ratio):>6}" + "".join(cells))
    count = int(table.mask.sum())
    if count:
        click.echo(f"{mark} marks a pair at which a pump pulls its stack down, its R_L being negative. "
                   f"The peak is taken over the pairs left, {table.size - count} of {table.size}.")


# ----------------------------------------------------------------------------
# Device tables and sizing
# ----------------------------------------------------------------------------

main.add_command(devices.calibrate_command, name="calibrate")

DEFAULT_TABLES = Path(__file__).parent / "data" / "devices_sky130.tsv"


@main.command(name="size")
@click.argument("description", metavar="TOPOLOGY", type=click.Path(dir_okay=False))
@click.option("-o", "--output", required=True, type=click.Path(file_okay=False), help="Folder for the results.")
@click.option("--limits", default=None, type=click.Path(dir_okay=False),
              help="Specification with the corners and limits; the one the topology names if not given.")
@click.option("--tables", default=str(DEFAULT_TABLES), show_default=True, type=click.Path(dir_okay=False),
              help="Device tables written by fumsizer calibrate.")
@click.option("--capacitances", default=None, metavar="LIST", help="Unit capacitances to try, such as 75p,100p.")
@click.option("--frequencies", default=None, metavar="LIST", help="Switching frequencies to try, such as 0.5meg,1meg.")
def size_command(description, output, limits, tables, capacitances, frequencies):
    """Capacitors, switches, frequency and ratio pairs, with a report."""
    def progress(text):
        click.echo(f"size: {text}", err=True)

    choices = sizing.Choices()
    if capacitances is not None:
        choices = dataclasses.replace(choices, capacitances=grid_option(capacitances, "--capacitances", "capacitance"))
    if frequencies is not None:
        choices = dataclasses.replace(choices, frequencies=grid_option(frequencies, "--frequencies", "frequency"))
    try:
        report.check_output(Path(output))
        layout = topology.read(description)
        multipliers.table(layout)
        if limits is None and layout.specification is None:
            fail(f"{description}: names no specification; give one with --limits or the key specification")
        limits = Path(limits) if limits is not None else layout.specification
        corners, rows = sizing.read_specification(limits, [pump.name for pump in layout.pumps])
        designer = sizing.Designer(layout, devices.DeviceTables.load(tables), corners, rows, choices)
        result = sizing.size(designer, progress)
        inputs = {"topology": description, "specification": limits, "device tables": tables}
        report.write(result, designer, inputs, output)
    except (topology.TopologyError, sizing.SizingError, devices.DeviceError, model.ModelError,
            report.OutputError) as error:
        fail(error)
    design = result.design
    click.echo(f"design pair {report.pair_text(design.pair)}, optimal pair {report.pair_text(result.optimal_pair)}, "
               f"C = {units.format_value(result.capacitance, 'F')}, f = {units.format_value(result.frequency, 'Hz')}, "
               f"C_OUT = {units.format_value(result.output_capacitance, 'F')}, "
               f"P_Q at {designer.choices.energy_corner} and {units.format_value(designer.choices.quiescent_frequency, 'Hz')} "
               f"{units.format_value(result.budget_power, 'W')}")
    click.echo(f"wrote {Path(output) / 'report.md'}")


# ----------------------------------------------------------------------------
# Model against its transient
# ----------------------------------------------------------------------------

def sizing_point(folder):
    """C, f, chain and design pair of an earlier sizing."""
    path = Path(folder) / report.MANIFEST
    try:
        data = json.loads(path.read_text())
        return (float(data["capacitance_f"]), float(data["frequency_hz"]), tuple(data["chain"]),
                ",".join(data["design_pair"]["pair"]))
    except OSError as error:
        fail(f"{path}: can't be read: {error.strerror or error}")
    except (ValueError, KeyError, TypeError) as error:
        fail(f"{path}: not the data file of a sizing: {error!r}")


@main.command(name="transient")
@click.argument("description", metavar="TOPOLOGY", type=click.Path(dir_okay=False))
@click.option("-o", "--output", required=True, type=click.Path(file_okay=False), help="Folder for the runs.")
@click.option("--sizing", "earlier", default=None, type=click.Path(file_okay=False),
              help="Folder of a sizing whose C, f, chain order and design pair are taken.")
@click.option("--cap", "capacitance", default=None, metavar="VALUE", help="Unit flying capacitance, such as 125p.")
@click.option("--freq", "frequency", default=None, metavar="VALUE", help="Switching frequency, such as 758k.")
@click.option("--pair", default=None, metavar="CR1,CR2", help="Ratio pair to run.")
@click.option("--limits", default=None, type=click.Path(dir_okay=False),
              help="Specification with the corners and limits; the one the topology names if not given.")
@click.option("--tables", default=str(DEFAULT_TABLES), show_default=True, type=click.Path(dir_okay=False),
              help="Device tables written by fumsizer calibrate.")
@click.option("--cycles", default=compare.CYCLES, show_default=True, type=click.IntRange(min=4),
              help="Cycles of the converter run.")
@click.option("--window", default=compare.WINDOW, show_default=True, type=click.IntRange(min=1),
              help="Cycles of each averaging window.")
def transient_command(description, output, earlier, capacitance, frequency, pair, limits, tables, cycles, window):
    """The sized converter in ngspice beside the full model."""
    def progress(text):
        click.echo(f"transient: {text}", err=True)

    try:
        layout = topology.read(description)
    except topology.TopologyError as error:
        fail(error)
    chain = layout.chain
    if earlier is not None:
        found_capacitance, found_frequency, chain, found_pair = sizing_point(earlier)
    elif capacitance is None or frequency is None or pair is None:
        fail("give --sizing, or --cap, --freq and --pair")
    capacitance = ranged_option(capacitance, "--cap", "capacitance") if capacitance else found_capacitance
    frequency = ranged_option(frequency, "--freq", "frequency") if frequency else found_frequency
    chosen = pair_option(pair or found_pair, layout.pumps)
    if window * 2 > cycles:
        raise click.BadParameter(f"{cycles} cycles hold fewer than two windows of {window}", param_hint="--cycles")

    try:
        if limits is None and layout.specification is None:
            fail(f"{description}: names no specification; give one with --limits or the key specification")
        limits = Path(limits) if limits is not None else layout.specification
        corners, rows = sizing.read_specification(limits, [pump.name for pump in layout.pumps])
        designer = sizing.Designer(layout, devices.DeviceTables.load(tables), corners, rows)
        evaluation = designer.evaluate(chosen, capacitance, frequency, tuple(chain))
        result = compare.compare(designer, evaluation, Path(output), cycles, window, progress=progress)
    except (topology.TopologyError, sizing.SizingError, devices.DeviceError, losses.LossError,
            transient.TransientError) as error:
        fail(error)

    lines = [f"{report.pair_text(chosen)} at C = {units.format_value(capacitance, 'F')}, "
             f"f = {units.format_value(frequency, 'Hz')}, chain {' / '.join(chain)}",
             f"{'figure':<22}{'model':>14}{'transient':>14}{'difference':>12}"]
    for row in result.rows:
        lines.append(f"{row.name:<22}{units.format_value(row.model, row.unit) if row.unit else f'{row.model:.5g}':>14}"
                     f"{units.format_value(row.transient, row.unit) if row.unit else f'{row.transient:.5g}':>14}"
                     f"{row.difference * 100:>+11.2f}%")
    seconds = sum(run.seconds for run in result.runs)
    lines.append(f"{len(result.runs)} ngspice runs, {seconds:.1f} s")
    text = "\n".join(lines) + "\n"
    (Path(output) / "comparison.txt").write_text(text)
    click.echo(text, nl=False)


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

CLOCK_TABLE = Path(clock.__file__).parent / "data" / "clock_sky130.tsv"
PHASE_TABLE = Path(clock.__file__).parent / "data" / "phase_sky130.tsv"


@main.command(name="calibrate-clock")
@click.option("--corners", "corner_files", multiple=True, required=True, type=click.Path(dir_okay=False),
              help="Specification or corner file; may be given more than once.")
@click.option("-o", "--output", required=True, type=click.Path(dir_okay=False), help="Ring oscillator table.")
@click.option("--phase-table", required=True, type=click.Path(dir_okay=False), help="Phase generator table.")
@click.option("--cell", "cells", multiple=True, type=click.Choice(["ring_osc", "phase_gen"]),
              help="Calibrate only this cell; may be given twice. Default: both.")
@click.option("--jobs", type=click.IntRange(min=1), default=None, metavar="N", help="Runs at a time.")
def calibrate_clock_command(corner_files, output, phase_table, cells, jobs):
    """Clock candidates at every corner, from ngspice."""
    try:
        clock.calibrate(corner_files, output, phase_table, jobs, progress=click.echo,
                        cells=cells or ("ring_osc", "phase_gen"))
    except (clock.ClockError, devices.DeviceError) as error:
        fail(error)


@main.command(name="clock")
@click.option("-o", "--output", required=True, type=click.Path(file_okay=False),
              help="New folder for both parameter files and the report.")
@click.option("--corners", "corner_files", multiple=True, type=click.Path(dir_okay=False),
              default=("signoff/harvester.limits.toml",), show_default=True, help="Specification or corner file.")
@click.option("--table", default=str(CLOCK_TABLE), show_default=True, type=click.Path(dir_okay=False),
              help="Ring oscillator table.")
@click.option("--phase-table", default=str(PHASE_TABLE), show_default=True, type=click.Path(dir_okay=False),
              help="Phase generator table.")
def clock_command(output, corner_files, table, phase_table):
    """Ring oscillator and phase generator sizes, from the clock tables."""
    try:
        ring, phase = clock.write_clock(output, table, phase_table, corner_files, "fumsizer clock")
    except (clock.ClockError, devices.DeviceError) as error:
        fail(error)
    for prediction in ring.predictions:
        click.echo(f"ring_osc {prediction.corner}: code 0 {prediction.frequencies_mhz[0]:.3f} MHz, code 31 "
                   f"{prediction.frequencies_mhz[-1]:.3f} MHz, {prediction.c_switched_ff:.1f} fF at code "
                   f"{prediction.nearest}")
    for name, (t_nov, switched) in phase.figures.items():
        click.echo(f"phase_gen {name}: non-overlap {t_nov:.3f} ns, {switched:.1f} fF")
    click.echo(f"wrote {output}")
