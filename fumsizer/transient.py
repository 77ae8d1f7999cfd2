# ----------------------------------------------------------------------------
# transient.py    ngspice transient of the switched converter
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fumsizer.periodic import BOTTOM, port_node, points_of, terminal
from fumsizer.topology import CHARGE, DISCHARGE, GROUND, OUTPUT

# Switch element
SWITCH_ON_OHMS  = 1e-3
SWITCH_OFF_OHMS = 1e12
THRESHOLD_V     = 0.5

# Each clock edge is a ramp centred on its interval boundary, so the clock
# crosses the switch threshold exactly there. The ramp is short against the
# period and longer than the shortest gap that ngspice keeps between
# breakpoints, at most 5e-5 of the maximum step.
EDGE_SHARE = 1e-6

# Time step and integration
# Gear integration damps the femtosecond modes of the node capacitors behind
# near-ideal switches, where the trapezoidal rule rings for whole phases.
STEPS_PER_CYCLE = 400
METHOD          = "gear"
RELTOL          = 1e-6
ABSTOL_A        = 1e-15
VNTOL_V         = 1e-9
CHGTOL_C        = 1e-16

# Two window means agree when they differ by no more than this share of the
# larger, or by no more than the floor of their kind. A window of W cycles
# against a slowest time constant of tau cycles can still leave up to
# SETTLE_SHARE / (1 - exp(-W / tau)) of a mean to settle, about 1e-3 when W
# is a tenth of tau.
SETTLE_SHARE   = 1e-4
SETTLE_FLOOR_V = 1e-6
SETTLE_FLOOR_A = 1e-12

# Each mean's capacitor starts at this voltage, so that the step control,
# whose bound is a share of each charge, never shortens a step for a mean.
MEAN_OFFSET_V = 1.0

MARKER         = "fumsizer-transient"
DECK           = "transient.sp"
LOG            = "transient.log"
NAME           = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
GROUND_NAME    = "0"
GROUND_ALIASES = ("0", "gnd")
WINDOWS        = ("last", "before")


class TransientError(ValueError):
    """A deck that can't be written, or a run that gives no trustworthy figures."""


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def spice_node(node):
    return GROUND_NAME if node == GROUND else node.replace(".", "_")


def check_names(kind, names):
    """Refuse names that SPICE can't read, takes for ground, or takes as one."""
    seen = {}
    for original, name in names:
        if not NAME.fullmatch(name):
            raise TransientError(f"{kind} {original!r} gives the SPICE name {name!r}, which is not a letter "
                                 f"followed by letters, digits and underscores")
        key = name.lower()
        if key in GROUND_ALIASES:
            raise TransientError(f"{kind} {original!r} gives the SPICE name {name!r}, which ngspice takes for ground")
        if key in seen:
            raise TransientError(f"{kind}s {seen[key]!r} and {original!r} both give the SPICE name {name!r}; "
                                 f"SPICE names ignore case, so rename one")
        seen[key] = original


def quantities(circuit):
    """(tag, label, settle floor) of each mean that a run measures."""
    found = [("output_voltage", "output voltage", SETTLE_FLOOR_V),
             ("output_current", "output current", SETTLE_FLOOR_A)]
    for k, port in enumerate(circuit.ports):
        found += [(f"port{k}_voltage", f"{port} voltage", SETTLE_FLOOR_V),
                  (f"port{k}_current", f"{port} current", SETTLE_FLOOR_A)]
    return found


def printed_names(circuit):
    """Names of the values that the deck prints, in print order."""
    names = ["stop_time", "output_ripple"]
    for window in WINDOWS:
        names += [f"{tag}_{window}" for tag, _, _ in quantities(circuit)]
    return names


# ----------------------------------------------------------------------------
# Element values of one point
# ----------------------------------------------------------------------------

@dataclass
class Point:
    capacitance: float
    frequency: float
    alpha: float
    node_share: float
    resistances: list
    dead_share: float
    sources: list = None            # [(open-circuit volts, ohms, input farads)] a port
    port_voltages: list = None      # where the ports are stiff
    load_resistance: float = None
    output_capacitance: float = None
    output_voltage: float = None    # where the output is stiff


def number_of(what, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise TransientError(f"{what} is {value!r}, not a number") from None


def positive(what, value):
    value = number_of(what, value)
    if not math.isfinite(value) or value <= 0:
        raise TransientError(f"{what} is {value!r}, not a positive number")
    return value


def finite(what, value):
    value = number_of(what, value)
    if not math.isfinite(value):
        raise TransientError(f"{what} is {value!r}, not a finite number")
    return value


def table(what, array, points, count=None):
    """Values of one row a point, read as periodic reads them: (points,) or (points, count)."""
    if array is None:
        raise TransientError(f"{what} are not given")
    try:
        array = np.asarray(array, dtype=float)
        if count is None:
            return np.broadcast_to(array, (points,))
        return array.reshape(points, count)
    except (TypeError, ValueError):
        shape = "(points,)" if count is None else f"(points, {count})"
        raise TransientError(f"{what} can't be read as {shape} with {points} points") from None


def point_values(circuit, values, point):
    """Checked element values of one point of values."""
    try:
        points = points_of(values)
    except TypeError:
        raise TransientError("capacitances are not an array of one value a point") from None
    if isinstance(point, bool) or not isinstance(point, (int, np.integer)) or not 0 <= point < points:
        raise TransientError(f"point {point!r} is not one of the {points} points")
    ports, switches = len(circuit.ports), len(circuit.switches)

    alpha = finite("alpha", table("alpha", values.alpha, points)[point])
    if alpha < 0:
        raise TransientError(f"alpha is {alpha!r}, below zero")
    dead_share = finite("dead share", values.dead_share)
    if not 2 * EDGE_SHARE <= dead_share < 0.5 - EDGE_SHARE:
        raise TransientError(f"dead share {dead_share!r} is outside [{2 * EDGE_SHARE:g}, {0.5 - EDGE_SHARE:g})")
    result = Point(
        capacitance=positive("capacitance", table("capacitances", values.capacitances, points)[point]),
        frequency=positive("frequency", table("frequencies", values.frequencies, points)[point]),
        alpha=alpha,
        node_share=positive("node share", values.node_share),
        resistances=[positive(f"resistance of switch {s}", r)
                     for s, r in enumerate(table("resistances", values.resistances, points, switches)[point])],
        dead_share=dead_share)

    if values.sources is None:
        result.port_voltages = [finite(f"voltage of port {port}", v) for port, v in
                                zip(circuit.ports, table("port voltages", values.port_voltages, points, ports)[point])]
    else:
        try:
            sources = [tuple(source) for source in values.sources]
        except TypeError:
            raise TransientError(f"sources {values.sources!r} are not one pair a port") from None
        if len(sources) != ports or any(len(source) != 2 for source in sources):
            raise TransientError(f"sources {values.sources!r} are not an open-circuit voltage and a "
                                 f"resistance for each of the {ports} ports")
        inputs = table("input capacitances", values.input_capacitances, points, ports)[point]
        result.sources = [(finite(f"open-circuit voltage of {port}", open_circuit),
                           positive(f"source resistance of {port}", resistance),
                           positive(f"input capacitance of {port}", capacitance))
                          for port, (open_circuit, resistance), capacitance in zip(circuit.ports, sources, inputs)]

    if values.output_voltage is not None:
        result.output_voltage = finite("output voltage", table("output voltage", values.output_voltage, points)[point])
    else:
        result.load_resistance = positive("load resistance", values.load_resistance)
        result.output_capacitance = positive("output capacitance",
                                             table("output capacitances", values.output_capacitances, points)[point])
    return result


def cycle_counts(cycles, window):
    for what, count in (("cycles", cycles), ("window", window)):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
            raise TransientError(f"{what} {count!r} is not a whole number")
    if window < 1 or cycles <= 2 * window:
        raise TransientError(f"{cycles} cycles don't hold two windows of {window} cycles after the first cycle")
    return int(cycles), int(window)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def spice_value(value):
    return f"{float(value):.17g}"


def deck(circuit, values, start, cycles, window, point=0):
    """ngspice deck of one point of values, started at the charge interval from the node voltages start."""
    cycles, window = cycle_counts(cycles, window)
    at = point_values(circuit, values, point)
    start = np.asarray(start, dtype=float)
    if start.shape != (len(circuit.nodes),) or not np.all(np.isfinite(start)):
        raise TransientError(f"start has shape {start.shape}; it needs one finite voltage for each of the "
                             f"{len(circuit.nodes)} nodes")
    stiff_ports = at.sources is None
    stiff_output = at.output_voltage is not None
    label = circuit.network.label

    # Node names
    nodes = {node: spice_node(node) for node in circuit.nodes}
    ports = [nodes[port_node(port)] for port in circuit.ports]
    out = nodes[OUTPUT]
    switch_nodes = [f"switch{s}" for s in range(len(circuit.switches))]
    source_nodes = [] if stiff_ports else [f"source_{name}" for name in ports]
    means = {window_name: {tag: f"mean_{tag}_{window_name}" for tag, _, _ in quantities(circuit)}
             for window_name in WINDOWS}
    gates = {window_name: f"window_{window_name}" for window_name in WINDOWS}
    inner = (["clock_charge", "clock_discharge"] + ([] if stiff_output else ["load"]) + switch_nodes
             + source_nodes + list(gates.values()) + [name for names in means.values() for name in names.values()])
    check_names("node", [(node, nodes[node]) for node in circuit.nodes] + [(name, name) for name in inner])
    for switch in circuit.switches:
        if switch.phase not in (CHARGE, DISCHARGE):
            raise TransientError(f"switch {switch.place} is in phase {switch.phase!r}, neither charge nor discharge")
        for node in (switch.first, switch.second):
            if node != GROUND and node not in nodes:
                raise TransientError(f"switch {switch.place} meets {node}, which is not a node of {label}")

    # Cycle timing
    # Windows begin and end halfway through a dead time, where no switch
    # carries current, so the ramps of the window gates cost no charge.
    period = 1 / at.frequency
    dead = at.dead_share * period
    edge = EDGE_SHARE * period
    step = period / STEPS_PER_CYCLE
    stop = cycles * period
    edges = {"last": ((cycles - window) * period - dead / 2, cycles * period - dead / 2),
             "before": ((cycles - 2 * window) * period - dead / 2, (cycles - window) * period - dead / 2)}
    span = window * period

    lines = [
        f"* {DECK}    Transient of the switched converter",
        f"* Written by fumsizer from network {label}, point {point} of {points_of(values)}.",
        "",
        f".options method={METHOD} reltol={RELTOL:g} abstol={ABSTOL_A:g} vntol={VNTOL_V:g} chgtol={CHGTOL_C:g}",
        f".model switch sw vt={THRESHOLD_V:g} vh=0 ron={SWITCH_ON_OHMS:g} roff={SWITCH_OFF_OHMS:g}",
        "",
    ]

    # Phase clocks
    # The charge clock starts high, so its switches are closed from t = 0.
    charge_clock = [1, 0, period / 2 - dead - edge / 2, edge, edge, period / 2 + dead - edge, period]
    discharge_clock = [0, 1, period / 2 - edge / 2, edge, edge, period / 2 - dead - edge, period]
    lines += [
        "* Phase clocks",
        f"Vclock_charge    clock_charge    0 PULSE({' '.join(map(spice_value, charge_clock))})",
        f"Vclock_discharge clock_discharge 0 PULSE({' '.join(map(spice_value, discharge_clock))})",
        "",
        "* Switches",
    ]
    clocks = {CHARGE: "clock_charge", DISCHARGE: "clock_discharge"}
    for s, (switch, resistance) in enumerate(zip(circuit.switches, at.resistances)):
        lines.append(f"S{s} {nodes[switch.first]} {switch_nodes[s]} {clocks[switch.phase]} 0 switch")
        lines.append(f"R{s} {switch_nodes[s]} {spice_node(switch.second)} {spice_value(resistance)}")

    # Capacitors
    lines += ["", "* Flying, plate and node capacitors"]
    for c in circuit.capacitors:
        plus, minus = nodes[terminal(c, "plus")], nodes[terminal(c, "minus")]
        lines.append(f"Cflying_{plus} {plus} {minus} {spice_value(at.capacitance)}")
        if at.alpha > 0:
            bottom = nodes[terminal(c, BOTTOM)]
            lines.append(f"Cplate_{bottom} {bottom} 0 {spice_value(at.alpha * at.capacitance)}")
    for node in circuit.terminals:
        lines.append(f"Cnode_{nodes[node]} {nodes[node]} 0 {spice_value(at.node_share * at.capacitance)}")

    # Ports and output
    lines += ["", "* Ports"]
    for k, name in enumerate(ports):
        if stiff_ports:
            lines.append(f"Vport_{name} {name} 0 {spice_value(at.port_voltages[k])}")
        else:
            open_circuit, resistance, capacitance = at.sources[k]
            lines += [f"Vsource_{name} {source_nodes[k]} 0 {spice_value(open_circuit)}",
                      f"Rsource_{name} {source_nodes[k]} {name} {spice_value(resistance)}",
                      f"Cinput_{name} {name} 0 {spice_value(capacitance)}"]
    lines += ["", "* Output"]
    if stiff_output:
        lines.append(f"Voutput {out} 0 {spice_value(at.output_voltage)}")
    else:
        lines += [f"Vload {out} load 0",
                  f"Rload load 0 {spice_value(at.load_resistance)}",
                  f"Coutput {out} 0 {spice_value(at.output_capacitance)}"]

    # Window means
    # Each mean is the charge of a 1 F capacitor fed by the gated quantity
    # over the window's length. ngspice integrates it with the circuit's own
    # formula, so charge is counted exactly even through current spikes that
    # a sum over the time points misjudges. Source currents flow into the
    # plus terminal, so a port that feeds the converter is negated.
    measured = {"output_voltage": f"v({out})",
                "output_current": "i(Voutput)" if stiff_output else "i(Vload)"}
    for k, name in enumerate(ports):
        measured[f"port{k}_voltage"] = f"v({name})"
        measured[f"port{k}_current"] = f"-i(Vport_{name})" if stiff_ports else f"-i(Vsource_{name})"
    lines += ["", "* Window gates and means"]
    for window_name in WINDOWS:
        begin, end = edges[window_name]
        gate = gates[window_name]
        corners = [0, 0, begin - edge / 2, 0, begin + edge / 2, 1, end - edge / 2, 1, end + edge / 2, 0]
        lines.append(f"V{gate} {gate} 0 PWL({' '.join(map(spice_value, corners))})")
        for tag, expression in measured.items():
            mean = means[window_name][tag]
            lines += [f"B{mean} 0 {mean} I = ({expression}) * v({gate}) / {spice_value(span)}",
                      f"C{mean} {mean} 0 1"]

    # Start
    held = set(ports) if stiff_ports else set()
    if stiff_output:
        held.add(out)
    lines += ["", "* Start of the charge interval"]
    lines += [f".ic v({nodes[node]})={spice_value(voltage)}" for node, voltage in zip(circuit.nodes, start)
              if nodes[node] not in held]
    lines += [f".ic v({name})={MEAN_OFFSET_V:g}" for names in means.values() for name in names.values()]

    # Run and print
    last_begin, last_end = edges["last"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"tran {spice_value(step)} {spice_value(stop)} 0 {spice_value(step)} uic",
        f"meas tran output_ripple pp v({out}) from={spice_value(last_begin)} to={spice_value(last_end)}",
        "let stop_time = time[length(time) - 1]",
    ]
    lines += [f"let {tag}_{window_name} = v({means[window_name][tag]})[length(time) - 1] - {MEAN_OFFSET_V:g}"
              for window_name in WINDOWS for tag in measured]
    lines += [
        f"echo {MARKER} begin",
        "print " + " ".join(printed_names(circuit)),
        f"echo {MARKER} end",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def parse_output(text, names):
    """Values printed between the markers, each name once, every one a finite number."""
    lines = text.splitlines()
    begins = [k for k, line in enumerate(lines) if line.strip() == f"{MARKER} begin"]
    ends = [k for k, line in enumerate(lines) if line.strip() == f"{MARKER} end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TransientError(f"ngspice output holds {len(begins)} begin and {len(ends)} end markers, "
                             f"not one pair in order")
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise TransientError(f"ngspice output: unparsed line {line.strip()!r}")
        name = wanted.get(match[1].lower())
        if name is None:
            raise TransientError(f"ngspice output: unexpected value {match[1]}")
        if name in found:
            raise TransientError(f"ngspice output: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise TransientError(f"ngspice output: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise TransientError(f"ngspice output: {match[1]} = {match[2]} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TransientError(f"ngspice output: no value of {', '.join(missing)}")
    return found


def settle_changes(pairs):
    """Change of each quantity between two windows, over what the settle check allows.

    pairs maps a label to (last, before, floor); a change above 1 has not settled.
    """
    changes = {}
    for label, (last, before, floor) in pairs.items():
        if not floor > 0:
            raise TransientError(f"the settle floor of the {label} is {floor!r}, not above zero")
        allowed = max(SETTLE_SHARE * max(abs(last), abs(before)), floor)
        changes[label] = abs(last - before) / allowed
    return changes


def check_settled(changes):
    """The label of the greatest change, or a TransientError where it is above 1."""
    if not changes:
        raise TransientError("no window means to check for settling")
    for label, change in changes.items():
        if not math.isfinite(change):
            raise TransientError(f"not settled: the change of the {label} is {change}")
    worst = max(changes, key=lambda label: changes[label])
    if not changes[worst] <= 1:
        raise TransientError(f"not settled: the {worst} changed by {changes[worst]:.3g} times the settle limit "
                             f"between the last two windows; run more cycles")
    return worst


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

@dataclass
class Figures:
    """Means over the last window of a run; port currents flow into the converter."""

    output_voltage: float
    load_current: float             # into the load, or into the stiff output
    output_power: float
    port_voltages: np.ndarray
    port_currents: np.ndarray
    input_resistances: np.ndarray
    charge_ratios: np.ndarray
    ripple: float                   # output peak to peak over the last window
    settle: dict                    # label: change between the windows over the settle limit
    seconds: float                  # wall time of the run
    folder: Path

    @property
    def settle_worst(self):
        return max(self.settle.values())


def figures(circuit, values, found, point=0, seconds=0.0, folder="."):
    """Figures from the printed values of a run; a TransientError where it has not settled."""
    at = point_values(circuit, values, point)
    changes = settle_changes({label: (found[f"{tag}_last"], found[f"{tag}_before"], floor)
                              for tag, label, floor in quantities(circuit)})
    check_settled(changes)

    ports = range(len(circuit.ports))
    voltage = found["output_voltage_last"]
    current = found["output_current_last"]
    port_voltages = np.array([found[f"port{k}_voltage_last"] for k in ports])
    port_currents = np.array([found[f"port{k}_current_last"] for k in ports])
    if at.output_voltage is not None:
        power = at.output_voltage * current
    else:
        power = voltage ** 2 / at.load_resistance
    with np.errstate(divide="ignore", invalid="ignore"):
        resistances = port_voltages / port_currents
        ratios = port_currents / current
    return Figures(voltage, current, power, port_voltages, port_currents, resistances, ratios,
                   found["output_ripple"], changes, seconds, Path(folder))


def run(circuit, values, start, folder, cycles, window, point=0):
    """Write the deck into the run folder, run ngspice there and return its Figures."""
    begin = time.perf_counter()
    text = deck(circuit, values, start, cycles, window, point)
    if shutil.which("ngspice") is None:
        raise TransientError("ngspice is not on PATH")
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / DECK).write_text(text)
    except OSError as error:
        raise TransientError(f"{folder}: the deck can't be written ({error.strerror or error})") from None
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                                errors="replace", stdin=subprocess.DEVNULL)
    except OSError as error:
        raise TransientError(f"ngspice could not be started: {error.strerror or error}") from None
    output = result.stdout + result.stderr
    (folder / LOG).write_text(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise TransientError(f"ngspice exited {result.returncode} in {folder}: {tail}")

    # A run cut short still prints its means
    found = parse_output(result.stdout, printed_names(circuit))
    stop = cycles / point_values(circuit, values, point).frequency
    if not abs(found["stop_time"] - stop) <= 1e-9 * stop:
        raise TransientError(f"ngspice stopped at {found['stop_time']:g} s, not at {stop:g} s; see {folder / LOG}")
    return figures(circuit, values, found, point, time.perf_counter() - begin, folder)
