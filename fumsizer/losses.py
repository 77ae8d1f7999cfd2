# ----------------------------------------------------------------------------
# losses.py    Losses and currents beyond the published model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from fractions import Fraction
from typing import NamedTuple

import numpy as np

from fumsizer import periodic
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

        # The converter as built, its switches in the order of places
        self.circuit = periodic.Circuit(network, self.exact_multipliers, self.port_names)
        order = {place[:3]: k for k, place in enumerate(self.places)}
        if sorted(order) != sorted(switch.place for switch in self.circuit.switches):
            raise LossError(f"{network.label}: a switch of the circuit carries no charge")
        self.circuit.switches.sort(key=lambda switch: order[switch.place])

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
    output_resistance: float    # slope of V_OUT against I_L with stiff ports and no plates
    settled_resistance: float   # the same with every phase settled
    ripple: float               # output peak to peak
    losses: dict                # name: watts
    quiescent_power: float
    conversion_efficiency: float
    end_to_end_efficiency: float
    plate_steps: dict = field(default_factory=dict)


def ideal_resistances(linear, capacitances, frequencies):
    """Switch resistances a hundredth of 1 / (C f), through one of which C settles to e^-49.5 in a phase."""
    return np.outer(1e-2 / (np.asarray(capacitances, dtype=float) * np.asarray(frequencies, dtype=float)),
                    np.ones(len(linear.circuit.switches)))


def output_resistances(linear, capacitances, frequencies, resistances, port_voltages=None,
                       dead_share=periodic.DEAD_SHARE, node_share=periodic.NODE_SHARE):
    """Slope of V_OUT against load current with stiff ports and no plates, at each point.

    The mean output current is affine in the output voltage when every port
    and the output are held, so two output voltages give the slope.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    points = len(capacitances)
    ports = len(linear.port_names)
    voltages = np.ones((points, ports)) if port_voltages is None else np.asarray(port_voltages, dtype=float)
    ideal = voltages @ linear.ratios
    twice = lambda values: np.concatenate([values, values])
    stiff = periodic.Values(twice(capacitances), twice(np.asarray(frequencies, dtype=float)), 0.0,
                            twice(np.asarray(resistances, dtype=float).reshape(points, -1)),
                            port_voltages=twice(voltages), output_voltage=np.concatenate([ideal, 0.9 * ideal]),
                            dead_share=dead_share, node_share=node_share)
    current = periodic.steady(linear.circuit, stiff).output_current
    return (0.1 * ideal) / (current[points:] - current[:points])


def full_points(linear, pumps, ratios, load_resistance, capacitances, frequencies, alpha, input_capacitances,
                resistances, output_capacitances, quiescent_powers, dead_share=periodic.DEAD_SHARE,
                node_share=periodic.NODE_SHARE):
    """Operating point of the converter in periodic steady state at each point; a LossError where none is reached.

    The converter is solved as built, from its switches at the given
    resistances, the flying capacitors with alpha C on each bottom plate,
    the input capacitors behind their sources and C_OUT with the load, so
    plate charge, input-capacitor loss and switch resistance all act at
    their cause. capacitances, frequencies, output_capacitances and
    quiescent_powers hold one value a point, input_capacitances one row a
    point with a column a port, and resistances one row a point with a
    column for each switch of linear.circuit.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    points, ports = len(capacitances), len(pumps)
    resistances = np.asarray(resistances, dtype=float).reshape(points, len(linear.circuit.switches))
    values = periodic.Values(capacitances, frequencies, np.full(points, float(alpha)), resistances,
                             sources=[(float(pump.open_circuit), float(pump.resistance)) for pump in pumps],
                             input_capacitances=np.asarray(input_capacitances, dtype=float).reshape(points, ports),
                             load_resistance=float(load_resistance),
                             output_capacitances=np.asarray(output_capacitances, dtype=float).reshape(points),
                             dead_share=dead_share, node_share=node_share)
    try:
        state = periodic.steady(linear.circuit, values)
        port_voltages = np.stack([state.means[:, linear.circuit.index[periodic.port_node(pump.name)]]
                                  for pump in pumps], axis=1)
        slopes = output_resistances(linear, np.tile(capacitances, 2), np.tile(frequencies, 2),
                                    np.vstack([resistances, ideal_resistances(linear, capacitances, frequencies)]),
                                    np.vstack([port_voltages, port_voltages]), dead_share, node_share)
        slopes, settled = slopes[:points], slopes[points:]
    except periodic.PeriodicError as error:
        return [LossError(str(error))] * points

    # Plate steps between the ends of the phases
    bottoms = [linear.circuit.index[periodic.terminal(c, periodic.BOTTOM)] for c in linear.circuit.capacitors]
    steps = state.phase_ends[DISCHARGE][:, bottoms] - state.phase_ends[CHARGE][:, bottoms]
    plate = alpha * capacitances * frequencies * (steps ** 2).sum(axis=1)

    ssl = np.outer(1 / (capacitances * frequencies), linear.squares(pumps))
    coefficients = np.array([float(multiplier) ** 2 for *_, multiplier in linear.places])
    owners = np.array([[any(place[2] in stage.capacitors for stage in pump.stages) for place in linear.places]
                       for pump in pumps], dtype=float)
    fsl = 2 * (resistances * coefficients) @ owners.T
    available = tuple(pump.open_circuit ** 2 / (4 * pump.resistance) for pump in pumps)
    found = []
    for point in range(points):
        current = float(state.output_current[point])
        port_currents = tuple(state.port_currents[point].tolist())
        voltages = tuple(port_voltages[point].tolist())
        if not current > 0:
            found.append(LossError(f"{linear.network.label}: no current reaches the load"))
            continue
        if min(port_currents) <= 0:
            found.append(LossError(f"{linear.network.label}: a port delivers no current at "
                                   f"{current * 1e6:.4g} uA out"))
            continue
        output_voltage = current * load_resistance
        output_power = output_voltage * current
        input_powers = tuple(v * i for v, i in zip(voltages, port_currents))
        quiescent = float(quiescent_powers[point])
        redistribution = current ** 2 * float(settled[point])
        conduction = current ** 2 * (float(slopes[point]) - float(settled[point]))
        losses = {
            "charge redistribution": redistribution,
            "switch resistance": conduction,
            "bottom plate": float(plate[point]),
            "plate charge through the chain, input ripple and the rest": sum(input_powers) - output_power - redistribution - conduction
                                         - float(plate[point]),
        }
        found.append(FullPoint(
            ratios=tuple(ratios), load_current=current, output_voltage=output_voltage, output_power=output_power,
            port_voltages=voltages, port_currents=port_currents,
            charge_ratios=tuple(i / current for i in port_currents),
            input_resistances=tuple(v / i for v, i in zip(voltages, port_currents)),
            input_powers=input_powers, available_powers=available,
            ssl_resistances=tuple(ssl[point].tolist()), fsl_resistances=tuple(fsl[point].tolist()),
            output_resistance=float(slopes[point]), settled_resistance=float(settled[point]),
            ripple=float(state.output_ripple[point]), losses=losses, quiescent_power=quiescent,
            conversion_efficiency=100 * output_power / (sum(input_powers) + quiescent),
            end_to_end_efficiency=100 * output_power / (sum(available) + quiescent),
            plate_steps=dict(zip(linear.circuit.capacitors, steps[point].tolist()))))
    return found


def full_point(network, pumps, ratios, load_resistance, capacitance, frequency, alpha, input_capacitances,
               resistances, output_capacitance, quiescent_power=0.0, linear=None):
    """full_points at one point, raising its LossError.

    With alpha = 0, input and output capacitors far above C and switches of
    ideal_resistances this is the published model.
    """
    linear = linear or NetworkModel(network, [pump.name for pump in pumps])
    found, = full_points(linear, pumps, ratios, load_resistance, [capacitance], [frequency], alpha,
                         [input_capacitances], [resistances], [output_capacitance], [quiescent_power])
    if isinstance(found, LossError):
        raise found
    return found
