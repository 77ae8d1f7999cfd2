# ----------------------------------------------------------------------------
# losses.py    Losses and currents beyond the published model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from fractions import Fraction
from typing import NamedTuple

import numpy as np

from fumsizer.multipliers import charge_flow, charge_flows, solve
from fumsizer.topology import CHARGE, DISCHARGE, GROUND, OUTPUT

# Terminal of each flying capacitor that faces the substrate
BOTTOM = "minus"


class LossError(ValueError):
    """An operating point that the full model can't reach."""


# ----------------------------------------------------------------------------
# Node potentials
# ----------------------------------------------------------------------------

def potentials(network, port_voltages):
    """Node potentials of both phases and capacitor voltages, without ripple.

    Each capacitor keeps one voltage over the cycle, the ports sit at the
    given voltages in the charge phase and ground is at zero in both phases.
    Returns ({phase: {node: volts}}, {capacitor: volts}).
    """
    capacitors = sorted(set(network.charge.capacitors) | set(network.discharge.capacitors))
    unknowns = [("capacitor", c) for c in capacitors]
    for phase_name, phase in network.phases():
        nodes = {node for pair in phase.capacitors.values() for node in pair} | set(phase.ports.values())
        unknowns += [(phase_name, node) for node in sorted(nodes - {GROUND})]
    column = {unknown: index for index, unknown in enumerate(unknowns)}
    rows, constants = [], []

    def equation(terms, constant):
        row = np.zeros(len(unknowns))
        for unknown, coefficient in terms:
            if unknown[1] != GROUND:
                row[column[unknown]] += coefficient
        rows.append(row)
        constants.append(constant)

    for phase_name, phase in network.phases():
        for capacitor, (plus, minus) in phase.capacitors.items():
            equation([((phase_name, plus), 1), ((phase_name, minus), -1), (("capacitor", capacitor), -1)], 0.0)
        for port, node in phase.ports.items():
            if port not in port_voltages:
                raise LossError(f"{network.label}: no voltage given for the {port} port")
            equation([((phase_name, node), 1)], float(port_voltages[port]))
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < len(unknowns):
        raise LossError(f"{network.label}: the capacitor voltages are not set by the ports")
    values = np.linalg.lstsq(matrix, np.array(constants), rcond=None)[0]
    nodes = {CHARGE: {GROUND: 0.0}, DISCHARGE: {GROUND: 0.0}}
    for (kind, name), value in zip(unknowns, values):
        if kind in nodes:
            nodes[kind][name] = float(value)
    return nodes, {c: float(values[column[("capacitor", c)]]) for c in capacitors}


def plate_steps(network, nodes, bottom=BOTTOM):
    """Rise of each capacitor's substrate-facing plate from the charge to the discharge phase."""
    index = 0 if bottom == "plus" else 1
    steps = {}
    for capacitor in network.discharge.capacitors:
        if capacitor not in network.charge.capacitors:
            continue
        low = nodes[CHARGE][network.charge.capacitors[capacitor][index]]
        high = nodes[DISCHARGE][network.discharge.capacitors[capacitor][index]]
        steps[capacitor] = high - low
    return steps


# ----------------------------------------------------------------------------
# Plate charge
# ----------------------------------------------------------------------------

def plate_injections(network, steps, plate_capacitance, bottom=BOTTOM):
    """Charge that each plate's capacitance to the substrate draws from its nodes.

    A plate lifted by dV in the discharge phase takes plate_capacitance * dV
    from its node there and gives it back to its node in the charge phase.
    """
    index = 0 if bottom == "plus" else 1
    injections = {}
    for capacitor, step in steps.items():
        charge = plate_capacitance * step
        high = (DISCHARGE, network.discharge.capacitors[capacitor][index])
        low = (CHARGE, network.charge.capacitors[capacitor][index])
        if high[1] != GROUND:
            injections[high] = injections.get(high, 0) + charge
        if low[1] != GROUND:
            injections[low] = injections.get(low, 0) - charge
    return injections


def plate_flow(network, output_charge, steps, plate_capacitance, bottom=BOTTOM):
    """Port charges of one cycle with each plate's charge to the substrate included."""
    return charge_flow(network, output_charge, plate_injections(network, steps, plate_capacitance, bottom))


def plate_loss(steps, plate_capacitance, frequency):
    """Power lost charging and discharging the substrate-facing plates."""
    return sum(plate_capacitance * step * step for step in steps.values()) * frequency


def input_capacitor_loss(port_current, input_capacitance, frequency):
    """Power lost by the input capacitor feeding the port's burst each cycle."""
    return port_current * port_current / (2 * input_capacitance * frequency)


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

RAILS = (GROUND, OUTPUT)


class Switch(NamedTuple):
    phase: str
    node: str
    capacitor: str
    multiplier: Fraction    # charge per unit output charge
    potential: float        # node potential in volts


def switches(network, nodes, multipliers=None):
    """The switches that close in each phase, each with the charge it carries.

    A capacitor terminal on a rail or port has its own switch to it. The
    terminals that meet at an inner node join the one that carries the most
    charge, each through a switch of its own. multipliers are the network's
    exact charge multipliers, solved here when not given.
    """
    multipliers = multipliers if multipliers is not None else solve(network).multipliers
    found = []
    for phase_name, phase in network.phases():
        members = {}
        for capacitor, (plus, minus) in phase.capacitors.items():
            for node in (plus, minus):
                members.setdefault(node, []).append(capacitor)
        ports = set(phase.ports.values())
        for node, capacitors in sorted(members.items()):
            ordered = sorted(capacitors, key=lambda c: (-multipliers[c], c))
            if node not in RAILS and node not in ports:
                ordered = ordered[1:]
            for capacitor in ordered:
                if multipliers[capacitor] != 0:
                    found.append(Switch(phase_name, node, capacitor, multipliers[capacitor], nodes[phase_name][node]))
    return found


def fsl_resistance(chosen):
    """Fast-switching-limit output resistance, 2 sum(R a^2), of sized switches."""
    return 2 * sum(item.resistance * float(item.switch.multiplier) ** 2 for item in chosen)


# ----------------------------------------------------------------------------
# Linear model of one network
# ----------------------------------------------------------------------------

class NetworkModel:
    """Port charges, plate steps, node potentials and switches of one network.

    Plate steps and node potentials are linear in the port voltages and port
    charges are linear in the output charge and the plate charges, so all are
    found once, by one exact elimination for the unit inputs, and reused at
    every operating point.
    """

    def __init__(self, network, port_names, bottom=BOTTOM):
        self.network = network
        self.port_names = list(port_names)

        # Node potentials for a unit voltage on each port
        units = []
        for name in self.port_names:
            unit = {other: (1.0 if other == name else 0.0) for other in self.port_names}
            units.append(potentials(network, unit)[0])
        self.node_maps = {phase: {node: [unit[phase][node] for unit in units] for node in units[0][phase]}
                          for phase in units[0]} if units else {}
        columns = [plate_steps(network, nodes, bottom) for nodes in units]
        self.capacitors = sorted(columns[0])
        self.steps = np.array([[column[c] for column in columns] for c in self.capacitors])

        # Output charge and a unit plate charge on each capacitor
        cases = [(Fraction(1), None)]
        cases += [(0, plate_injections(network, {capacitor: 1}, 1, bottom)) for capacitor in self.capacitors]
        base, *plates = charge_flows(network, cases)
        self.exact_multipliers = {c: abs(base.charges[(DISCHARGE, c)]) for _, c in base.charges}
        self.ratios = np.array([float(base.ports[name]) for name in self.port_names])
        self.multipliers = {c: float(value) for c, value in self.exact_multipliers.items()}
        gains = [[float(flow.ports[name]) for name in self.port_names] for flow in plates]
        self.gains = np.array(gains).T if gains else np.zeros((len(self.port_names), 0))

        # Port charge per volt of port voltage, and the plates' sum of squared steps
        self.coupling = self.gains @ self.steps if self.capacitors else np.zeros((len(self.port_names),) * 2)
        self.step_squares = self.steps.T @ self.steps if self.capacitors else np.zeros((len(self.port_names),) * 2)

        # Switch places, solved once; their potentials follow the port voltages
        zero = {phase: {node: 0.0 for node in nodes} for phase, nodes in self.node_maps.items()}
        self.places = [(item.phase, item.node, item.capacitor, item.multiplier)
                       for item in switches(network, zero, self.exact_multipliers)]
        self.place_maps = [self.node_maps[phase][node] for phase, node, _, _ in self.places]
        self.pump_squares = {}

    def squares(self, pumps):
        """Sum of squared charge multipliers of each pump's capacitors."""
        key = tuple(pump.name for pump in pumps)
        if key not in self.pump_squares:
            self.pump_squares[key] = [sum(self.multipliers.get(c, 0.0) ** 2 for stage in pump.stages
                                          for c in stage.capacitors) for pump in pumps]
        return self.pump_squares[key]

    def plate_steps(self, port_voltages):
        return self.steps @ np.asarray(port_voltages, dtype=float)

    def port_charges(self, output_charge, port_voltages, plate_capacitance):
        return self.ratios * output_charge + self.gains @ (plate_capacitance * self.plate_steps(port_voltages))

    def switches(self, port_voltages):
        """The switches of the network at the given port voltages, as switches gives them."""
        voltages = [float(v) for v in port_voltages]
        potentials = [sum(c * v for c, v in zip(coefficients, voltages)) for coefficients in self.place_maps]
        return [Switch(phase, node, capacitor, multiplier, potential)
                for (phase, node, capacitor, multiplier), potential in zip(self.places, potentials)]


# ----------------------------------------------------------------------------
# Full operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class FullPoint:
    ratios: tuple
    load_current: float
    output_voltage: float
    output_power: float
    port_voltages: tuple
    port_currents: tuple
    charge_ratios: tuple
    input_resistances: tuple
    input_powers: tuple
    available_powers: tuple
    ssl_resistances: tuple
    fsl_resistances: tuple
    losses: dict            # name: watts
    quiescent_power: float
    conversion_efficiency: float
    end_to_end_efficiency: float
    plate_steps: dict = field(default_factory=dict)


def balance(linear, open_circuit, source, input_capacitances, load_resistance, frequencies, plate_capacitances,
            output_resistances):
    """Load current, port voltages and currents, plate loss and input-capacitor loss at each point.

    Points are the rows of frequencies, plate_capacitances and
    output_resistances, and of input_capacitances (a column a port). With the
    load current I given, the port voltages solve a linear system, so they
    and the port currents are affine in I. The power drawn, the plate loss
    and the input-capacitor loss are then quadratic in I, and the balance of
    the power drawn less those losses against I^2 (R_L + R_OUT) is a
    quadratic equation. Of its roots the greater whose port voltages and
    currents are all positive is taken, the lesser lying near zero load.
    Returns arrays of the load current, port voltages, port currents, plate
    loss and input-capacitor loss, and a list with the reason that each point
    has no operating point, or None where it has one.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    drive = np.asarray(plate_capacitances, dtype=float) * frequencies
    points, ports = len(drive), len(open_circuit)
    open_circuit = np.asarray(open_circuit, dtype=float)
    source = np.asarray(source, dtype=float)
    ratios = np.asarray(linear.ratios, dtype=float)
    coupling = np.asarray(linear.coupling, dtype=float).reshape(ports, ports)
    squares = np.asarray(linear.step_squares, dtype=float).reshape(ports, ports)
    reasons = [None] * points

    def form(a, b):
        return np.einsum("pj,jk,pk->p", a, squares, b)

    # Port voltages v0 - v1 I and currents i0 + i1 I
    system = np.eye(ports) + (source[:, None] * coupling)[None, :, :] * drive[:, None, None]
    sides = np.broadcast_to(np.stack([open_circuit, source * ratios], axis=1), (points, ports, 2))
    solved = np.full((points, ports, 2), np.nan)
    determinants = np.linalg.det(system)
    regular = np.isfinite(determinants) & (np.abs(determinants) > 1e-12)
    if regular.any():
        solved[regular] = np.linalg.solve(system[regular], sides[regular])
    for point in np.nonzero(~regular)[0]:
        reasons[point] = "the plate charge leaves the port voltages undetermined"
    v0, v1 = solved[:, :, 0], solved[:, :, 1]
    i0 = drive[:, None] * (v0 @ coupling.T)
    i1 = ratios[None, :] - drive[:, None] * (v1 @ coupling.T)

    # Balance h0 + h1 I + h2 I^2 = 0
    capacitors = np.asarray(input_capacitances, dtype=float).reshape(points, ports)
    inputs = 1 / (2 * capacitors * frequencies[:, None])
    h0 = (v0 * i0).sum(axis=1) - drive * form(v0, v0) - (inputs * i0 ** 2).sum(axis=1)
    h1 = ((v0 * i1 - v1 * i0).sum(axis=1) + 2 * drive * form(v0, v1) - (2 * inputs * i0 * i1).sum(axis=1))
    h2 = (-(v1 * i1).sum(axis=1) - drive * form(v1, v1) - (inputs * i1 ** 2).sum(axis=1)
          - np.asarray(output_resistances, dtype=float) - load_resistance)
    discriminant = h1 * h1 - 4 * h2 * h0
    solvable = regular & (h2 < 0) & (discriminant >= 0)
    for point in np.nonzero(regular & ~solvable)[0]:
        reasons[point] = "the losses exceed the power drawn at every load current"
    root = np.sqrt(np.where(solvable, discriminant, 0.0))
    with np.errstate(divide="ignore", invalid="ignore"):
        candidates = [(-h1 - root) / (2 * h2), (-h1 + root) / (2 * h2)]
    candidates = [np.maximum(*candidates), np.minimum(*candidates)]

    # Greater root with every port voltage and current above zero
    load_current = np.full(points, np.nan)
    found = ~solvable
    failures = [None] * points
    for current in candidates:
        voltages = v0 - v1 * current[:, None]
        currents = i0 + i1 * current[:, None]
        collapsed = voltages.min(axis=1) <= 0
        starved = currents.min(axis=1) <= 0
        valid = ~found & (current > 0) & ~collapsed & ~starved
        for point in np.nonzero(~found & (current > 0) & ~valid)[0]:
            failures[point] = failures[point] or (
                f"a port collapses below 0 V at {current[point] * 1e6:.4g} uA out" if collapsed[point] else
                f"a port delivers no current at {current[point] * 1e6:.4g} uA out")
        load_current[valid] = current[valid]
        found |= valid
    for point in np.nonzero(solvable & np.isnan(load_current))[0]:
        reasons[point] = failures[point] or "no load current above zero balances the power"

    voltages = v0 - v1 * load_current[:, None]
    currents = i0 + i1 * load_current[:, None]
    plate = drive * form(voltages, voltages)
    input_loss = input_capacitor_loss(currents, capacitors, frequencies[:, None]).sum(axis=1)
    return load_current, voltages, currents, plate, input_loss, reasons


def full_points(linear, pumps, ratios, load_resistance, capacitances, frequencies, alpha, input_capacitances,
                fsl_resistances, quiescent_powers):
    """full_point at each point given by the rows of the other arguments; a LossError where none is reached.

    capacitances, frequencies and quiescent_powers hold one value a point, and
    input_capacitances and fsl_resistances one row a point with a column a
    port.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    points, ports = len(capacitances), len(pumps)
    ssl = np.outer(1 / (capacitances * frequencies), linear.squares(pumps))
    fsl = np.asarray(fsl_resistances, dtype=float).reshape(points, ports)
    output_resistance = np.hypot(ssl, fsl)
    plate_capacitances = alpha * capacitances
    open_circuit = [float(pump.open_circuit) for pump in pumps]
    source = [float(pump.resistance) for pump in pumps]
    load_current, voltages, currents, plate, inputs, reasons = balance(
        linear, open_circuit, source, input_capacitances, load_resistance, frequencies, plate_capacitances,
        output_resistance.sum(axis=1))

    available = tuple(pump.open_circuit ** 2 / (4 * pump.resistance) for pump in pumps)
    steps = voltages @ np.asarray(linear.steps, dtype=float).reshape(-1, ports).T
    found = []
    for point in range(points):
        if reasons[point]:
            found.append(LossError(f"{linear.network.label}: {reasons[point]}"))
            continue
        current = float(load_current[point])
        output_voltage = current * load_resistance
        output_power = output_voltage * current
        port_voltages = tuple(voltages[point].tolist())
        port_currents = tuple(currents[point].tolist())
        input_powers = tuple(v * i for v, i in zip(port_voltages, port_currents))
        quiescent = float(quiescent_powers[point])
        losses = {
            "charge redistribution": current ** 2 * float(ssl[point].sum()),
            "switch conduction": current ** 2 * float((output_resistance[point] - ssl[point]).sum()),
            "bottom plate": float(plate[point]),
            "input capacitors": float(inputs[point]),
        }
        found.append(FullPoint(
            ratios=tuple(ratios), load_current=current, output_voltage=output_voltage, output_power=output_power,
            port_voltages=port_voltages, port_currents=port_currents,
            charge_ratios=tuple(i / current for i in port_currents),
            input_resistances=tuple(v / i for v, i in zip(port_voltages, port_currents)),
            input_powers=input_powers, available_powers=available,
            ssl_resistances=tuple(ssl[point].tolist()), fsl_resistances=tuple(fsl[point].tolist()), losses=losses,
            quiescent_power=quiescent,
            conversion_efficiency=100 * output_power / (sum(input_powers) + quiescent),
            end_to_end_efficiency=100 * output_power / (sum(available) + quiescent),
            plate_steps=dict(zip(linear.capacitors, steps[point].tolist()))))
    return found


def full_point(network, pumps, ratios, load_resistance, capacitance, frequency, alpha,
               input_capacitances, fsl_resistances, quiescent_power=0.0, linear=None):
    """Operating point with plate charge, switch resistance and input-capacitor loss.

    pumps are the Pump entries in port order. The load current is the one at
    which the power drawn from the ports, less every loss, is the load power.
    With alpha = 0, infinite input capacitance and no switch resistance this
    is the published model.
    """
    linear = linear or NetworkModel(network, [pump.name for pump in pumps])
    found, = full_points(linear, pumps, ratios, load_resistance, [capacitance], [frequency], alpha,
                         [input_capacitances], [fsl_resistances], [quiescent_power])
    if isinstance(found, LossError):
        raise found
    return found
