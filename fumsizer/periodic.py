# ----------------------------------------------------------------------------
# periodic.py    Periodic steady state of the switched converter
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from fumsizer.topology import CHARGE, DISCHARGE, GROUND, OUTPUT

# Capacitance of every capacitor terminal to ground, over C, for the top
# plate's wiring and the switches' junctions. It keeps each terminal's
# voltage defined while its switches are open, and costs about a tenth of
# a percent of P_OUT. A share much smaller would make the slow modes of
# the sources and the load, which set the operating point, lose digits in
# the eigenproblem beside the terminals' fast ones.
NODE_SHARE = 1e-5

# Non-overlap time between the phases, over the period
DEAD_SHARE = 0.005

# Terminal of each flying capacitor that faces the substrate
BOTTOM = "minus"

# The eigenproblem gives each rate within about eps times the largest. Where
# that error over a period passes this share, the slow modes of the sources
# and the load, which set the operating point, can't be trusted and the
# circuit is refused as too stiff.
STIFFNESS_LIMIT = 1e-6

# Intervals of one cycle, in order from the start of the charge phase
INTERVALS = (CHARGE, "dead", DISCHARGE, "dead")


class PeriodicError(ValueError):
    """A circuit or a set of values whose steady state is not defined."""


def terminal(capacitor, side):
    return f"{capacitor}.{side}"


def port_node(port):
    return f"port.{port}"


# ----------------------------------------------------------------------------
# Circuit of one network
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Switch:
    phase: str
    place: tuple        # (phase, network node, capacitor), as losses.Switch names it
    first: str          # capacitor terminal
    second: str         # rail, port or the terminal that leads an inner node


class Circuit:
    """Nodes, capacitors and switches of a network as it is built.

    Each capacitor terminal is a node. A terminal on a rail or a port has a
    switch of its own to it in each phase, and the terminals that meet at an
    inner node join the terminal of the capacitor that carries the most
    charge, each through a switch, as losses.switches places them. Ports are
    the nodes port.<name> and the output is the node out.
    """

    def __init__(self, network, multipliers, ports):
        self.network = network
        self.ports = list(ports)
        self.capacitors = sorted(set(network.charge.capacitors) | set(network.discharge.capacitors))
        for phase_name, phase in network.phases():
            for port in phase.ports:
                if port not in self.ports:
                    raise PeriodicError(f"{network.label}: port {port} is not among {', '.join(self.ports)}")
        self.terminals = [terminal(c, side) for c in self.capacitors for side in ("plus", "minus")]
        self.nodes = self.terminals + [port_node(port) for port in self.ports] + [OUTPUT]
        repeated = sorted({node for node in self.nodes if self.nodes.count(node) > 1})
        if repeated:
            raise PeriodicError(f"{network.label}: node {repeated[0]} stands for both a capacitor terminal and a port")
        self.index = {node: k for k, node in enumerate(self.nodes)}

        switches = []
        for phase_name, phase in network.phases():
            members = {}
            for capacitor, (plus, minus) in sorted(phase.capacitors.items()):
                members.setdefault(plus, []).append((capacitor, "plus"))
                members.setdefault(minus, []).append((capacitor, "minus"))
            ports = {node: port for port, node in phase.ports.items()}
            for node, joined in sorted(members.items()):
                if node == GROUND:
                    hub = GROUND
                elif node == OUTPUT:
                    hub = OUTPUT
                elif node in ports:
                    hub = port_node(ports[node])
                else:
                    joined = sorted(joined, key=lambda member: (-multipliers.get(member[0], 0), member[0]))
                    hub = terminal(*joined[0])
                    joined = joined[1:]
                for capacitor, side in joined:
                    switches.append(Switch(phase_name, (phase_name, node, capacitor), terminal(capacitor, side), hub))
        self.switches = switches


# ----------------------------------------------------------------------------
# Values at each point
# ----------------------------------------------------------------------------

@dataclass
class Values:
    """Element values at each point, a row a point.

    ports holds for each port either a source (open-circuit voltage and
    resistance, with input_capacitances) or, where sources is None, a stiff
    voltage from port_voltages. The output is a load with
    output_capacitances, or a stiff output_voltage where that is given.
    """

    capacitances: np.ndarray            # (points,)
    frequencies: np.ndarray             # (points,)
    alpha: np.ndarray                   # (points,) plate capacitance over C
    resistances: np.ndarray             # (points, switches) ohms
    sources: list = None                # [(open-circuit volts, ohms)] a port
    input_capacitances: np.ndarray = None   # (points, ports)
    port_voltages: np.ndarray = None    # (points, ports) where the ports are stiff
    load_resistance: float = None
    output_capacitances: np.ndarray = None  # (points,)
    output_voltage: np.ndarray = None   # (points,) where the output is stiff
    dead_share: float = DEAD_SHARE
    node_share: float = NODE_SHARE          # capacitance of each terminal to ground over C


@dataclass
class Steady:
    """Periodic steady state at each point."""

    nodes: list
    starts: np.ndarray          # (points, intervals, nodes) volts at the start of each interval
    means: np.ndarray           # (points, nodes) mean over the cycle
    phase_ends: dict            # phase: (points, nodes) volts at the end of the phase
    port_currents: np.ndarray   # (points, ports) mean current out of each port into the converter
    output_current: np.ndarray  # (points,) mean current into the load or the stiff output
    output_ripple: np.ndarray   # (points,) peak to peak of the output over the cycle


def points_of(values):
    return len(np.asarray(values.capacitances, dtype=float))


# ----------------------------------------------------------------------------
# Solution
# ----------------------------------------------------------------------------

def stamp(matrix, first, second, value):
    """Add a two-terminal admittance between nodes, -1 standing for ground."""
    if first >= 0:
        matrix[:, first, first] += value
    if second >= 0:
        matrix[:, second, second] += value
    if first >= 0 and second >= 0:
        matrix[:, first, second] -= value
        matrix[:, second, first] -= value


def steady(circuit, values):
    """Node voltages and mean currents of the converter in periodic steady state.

    Each interval of the cycle is a linear RC circuit, C dv/dt + G v = J,
    solved exactly through the symmetric eigenproblem of G over C, so the
    cycle is a linear map whose fixed point is the steady state. Stiff ports
    and a stiff output are known voltages and leave the unknowns.
    """
    capacitances = np.asarray(values.capacitances, dtype=float)
    frequencies = np.asarray(values.frequencies, dtype=float)
    points = len(capacitances)
    alpha = np.broadcast_to(np.asarray(values.alpha, dtype=float), (points,))
    resistances = np.asarray(values.resistances, dtype=float).reshape(points, len(circuit.switches))
    if not np.all(np.isfinite(resistances) & (resistances > 0)):
        raise PeriodicError(f"{circuit.network.label}: a switch resistance is not a positive number")
    stiff_ports = values.sources is None
    stiff_output = values.output_voltage is not None

    # Unknown and known nodes
    known = {}
    if stiff_ports:
        voltages = np.asarray(values.port_voltages, dtype=float).reshape(points, len(circuit.ports))
        for k, port in enumerate(circuit.ports):
            known[port_node(port)] = voltages[:, k]
    if stiff_output:
        known[OUTPUT] = np.broadcast_to(np.asarray(values.output_voltage, dtype=float), (points,))
    unknowns = [node for node in circuit.nodes if node not in known]
    column = {node: k for k, node in enumerate(unknowns)}
    n = len(unknowns)

    def position(node):
        return -1 if node == GROUND else column.get(node, -2)

    # Capacitance matrix
    capacitance = np.zeros((points, n, n))
    for c in circuit.capacitors:
        stamp(capacitance, column[terminal(c, "plus")], column[terminal(c, "minus")], capacitances)
        stamp(capacitance, column[terminal(c, BOTTOM)], -1, alpha * capacitances)
    for node in circuit.terminals:
        stamp(capacitance, column[node], -1, values.node_share * capacitances)
    if not stiff_ports:
        inputs = np.asarray(values.input_capacitances, dtype=float).reshape(points, len(circuit.ports))
        for k, port in enumerate(circuit.ports):
            stamp(capacitance, column[port_node(port)], -1, inputs[:, k])
    if not stiff_output:
        stamp(capacitance, column[OUTPUT], -1, np.asarray(values.output_capacitances, dtype=float))

    # Conductances of each interval and the currents that known voltages drive
    def network(phase):
        conductance = np.zeros((points, n, n))
        drive = np.zeros((points, n))
        if not stiff_ports:
            for port, (open_circuit, resistance) in zip(circuit.ports, values.sources):
                stamp(conductance, column[port_node(port)], -1, np.full(points, 1 / resistance))
                drive[:, column[port_node(port)]] += open_circuit / resistance
        if not stiff_output:
            stamp(conductance, column[OUTPUT], -1, np.full(points, 1 / values.load_resistance))
        for s, switch in enumerate(circuit.switches):
            if switch.phase != phase:
                continue
            g = 1 / resistances[:, s]
            first, second = position(switch.first), position(switch.second)
            if second == -2:
                conductance[:, first, first] += g
                drive[:, first] += g * known[switch.second]
            else:
                stamp(conductance, first, second, g)
        return conductance, drive

    try:
        lower = np.linalg.cholesky(capacitance)
    except np.linalg.LinAlgError:
        raise PeriodicError(f"{circuit.network.label}: a node has no capacitance to hold it") from None
    inverse = np.linalg.inv(lower)
    period = 1 / frequencies
    dead = values.dead_share * period
    durations = {CHARGE: period / 2 - dead, "dead": dead, DISCHARGE: period / 2 - dead}

    # Exact step, v(t) = T v0 + s, and its integral, I v0 + r, of each interval
    maps, modes = {}, {}
    for phase in (CHARGE, "dead", DISCHARGE):
        conductance, drive = network(phase)
        reduced = inverse @ conductance @ np.swapaxes(inverse, 1, 2)
        rates, vectors = np.linalg.eigh((reduced + np.swapaxes(reduced, 1, 2)) / 2)
        rates = np.maximum(rates, 0.0)
        if np.any(np.finfo(float).eps * rates.max(axis=1) * period > STIFFNESS_LIMIT):
            raise PeriodicError(f"{circuit.network.label}: the circuit is too stiff to solve, its fastest mode "
                                f"being {rates.max() * period.max():.3g} times the rate of one a period; "
                                f"raise the terminals' capacitance or the switch resistance")
        t = durations[phase][:, None]
        x = rates * t
        small = x < 1e-9
        safe = np.where(small, 1.0, x)
        decay = np.exp(-x)
        phi = t * np.where(small, 1 - x / 2, -np.expm1(-safe) / safe)
        psi = t * t * np.where(x < 1e-4, 0.5 - x / 6, (safe + np.expm1(-safe)) / (safe * safe))
        left = np.swapaxes(inverse, 1, 2) @ vectors
        right = np.swapaxes(vectors, 1, 2) @ np.swapaxes(lower, 1, 2)
        forced = np.einsum("pji,pj->pi", vectors, np.einsum("pij,pj->pi", inverse, drive))
        maps[phase] = (left @ (decay[:, :, None] * right), np.einsum("pij,pj->pi", left, phi * forced),
                       left @ (phi[:, :, None] * right), np.einsum("pij,pj->pi", left, psi * forced))
        modes[phase] = (rates, left, right, forced)

    # Fixed point of the cycle map
    step = np.broadcast_to(np.eye(n), (points, n, n)).copy()
    offset = np.zeros((points, n))
    for phase in INTERVALS:
        advance, shift = maps[phase][:2]
        step = advance @ step
        offset = np.einsum("pij,pj->pi", advance, offset) + shift
    system = np.eye(n)[None] - step
    if not np.all(np.isfinite(system)):
        raise PeriodicError(f"{circuit.network.label}: the cycle map is not finite")
    start = np.linalg.solve(system, offset[:, :, None])[:, :, 0]

    # Voltages at each interval start and integrals over each interval
    starts, integrals = [], []
    voltage = start
    for phase in INTERVALS:
        advance, shift, spread, total = maps[phase]
        starts.append(voltage)
        integrals.append(np.einsum("pij,pj->pi", spread, voltage) + total)
        voltage = np.einsum("pij,pj->pi", advance, voltage) + shift
    drift = np.abs(voltage - start).max(axis=1)
    scale = np.abs(start).max(axis=1) + 1.0
    if np.any(~np.isfinite(drift) | (drift > 1e-6 * scale)):
        raise PeriodicError(f"{circuit.network.label}: the cycle has no single steady state")

    # Full node vectors, known voltages included
    def full(unknown_values):
        shape = unknown_values.shape[:-1]
        result = np.zeros(shape + (len(circuit.nodes),))
        for node, k in column.items():
            result[..., circuit.index[node]] = unknown_values[..., k]
        for node, voltage in known.items():
            result[..., circuit.index[node]] = voltage.reshape((points,) + (1,) * (len(shape) - 1))
        return result

    ripple = np.zeros(points) if stiff_output else output_ripple(modes, durations, starts, column[OUTPUT])
    starts = full(np.stack(starts, axis=1))
    integral = sum(integrals)
    means = full(integral * frequencies[:, None])
    ends = {CHARGE: starts[:, 1], DISCHARGE: starts[:, 3]}

    # Mean currents, those into known nodes from their switches' integrals
    into = {node: np.zeros(points) for node in known}
    for s, switch in enumerate(circuit.switches):
        if switch.second in known:
            k = INTERVALS.index(switch.phase)
            charge = integrals[k][:, column[switch.first]] - known[switch.second] * durations[switch.phase]
            into[switch.second] += charge / resistances[:, s] * frequencies
    if stiff_ports:
        port_currents = np.stack([-into[port_node(port)] for port in circuit.ports], axis=1)
    else:
        port_currents = np.stack([(open_circuit - means[:, circuit.index[port_node(port)]]) / resistance
                                  for port, (open_circuit, resistance) in zip(circuit.ports, values.sources)],
                                 axis=1)
    if stiff_output:
        output_current = into[OUTPUT]
    else:
        output_current = means[:, circuit.index[OUTPUT]] / values.load_resistance
    return Steady(circuit.nodes, starts, means, ends, port_currents, output_current, ripple)


# Fractions of each interval at which the output is sampled, dense near
# its start where the fast modes of a settling phase die out
SAMPLES = np.unique(np.concatenate([np.linspace(0, 1, 65), np.geomspace(1e-5, 1, 60)]))


def output_ripple(modes, durations, starts, output):
    """Peak to peak of the output voltage, sampled in every interval."""
    samples = []
    for phase, start in zip(INTERVALS, starts):
        rates, left, right, forced = modes[phase]
        t = durations[phase][:, None, None] * SAMPLES[None, :, None]
        x = rates[:, None, :] * t
        safe = np.where(x < 1e-9, 1.0, x)
        phi = t * np.where(x < 1e-9, 1 - x / 2, -np.expm1(-safe) / safe)
        weights = np.exp(-x) * np.einsum("pij,pj->pi", right, start)[:, None, :] + phi * forced[:, None, :]
        samples.append(np.einsum("pi,psi->ps", left[:, output, :], weights))
    samples = np.concatenate(samples, axis=1)
    return samples.max(axis=1) - samples.min(axis=1)
