# ----------------------------------------------------------------------------
# losses.py    Losses and currents beyond the published model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

from fumsizer.multipliers import charge_flow, solve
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

def plate_flow(network, output_charge, steps, plate_capacitance, bottom=BOTTOM):
    """Port charges of one cycle with each plate's charge to the substrate included.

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
    return charge_flow(network, output_charge, injections)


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


@dataclass(frozen=True)
class Switch:
    phase: str
    node: str
    capacitor: str
    multiplier: Fraction    # charge per unit output charge
    potential: float        # node potential in volts


def switches(network, nodes):
    """The switches that close in each phase, each with the charge it carries.

    A capacitor terminal on a rail or port has its own switch to it. The
    terminals that meet at an inner node join the one that carries the most
    charge, each through a switch of its own.
    """
    multipliers = solve(network).multipliers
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
    """Port charges and plate steps of one network as linear maps.

    Plate steps are linear in the port voltages and port charges are linear
    in the output charge and the plate charges, so both are found once by
    solving the network for unit inputs.
    """

    def __init__(self, network, port_names, bottom=BOTTOM):
        self.network = network
        self.port_names = list(port_names)
        base = charge_flow(network)
        self.ratios = np.array([float(base.ports[name]) for name in self.port_names])
        self.multipliers = {c: abs(float(base.charges[(DISCHARGE, c)])) for _, c in base.charges}
        columns = []
        for name in self.port_names:
            unit = {other: (1.0 if other == name else 0.0) for other in self.port_names}
            nodes, _ = potentials(network, unit)
            columns.append(plate_steps(network, nodes, bottom))
        self.capacitors = sorted(columns[0])
        self.steps = np.array([[column[c] for column in columns] for c in self.capacitors])
        gains = []
        for capacitor in self.capacitors:
            flow = plate_flow(network, 0, {capacitor: 1}, 1, bottom)
            gains.append([float(flow.ports[name]) for name in self.port_names])
        self.gains = np.array(gains).T if gains else np.zeros((len(self.port_names), 0))

    def plate_steps(self, port_voltages):
        return self.steps @ np.asarray(port_voltages, dtype=float)

    def port_charges(self, output_charge, port_voltages, plate_capacitance):
        return self.ratios * output_charge + self.gains @ (plate_capacitance * self.plate_steps(port_voltages))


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


def full_point(network, pumps, ratios, load_resistance, capacitance, frequency, alpha,
               input_capacitances, fsl_resistances, quiescent_power=0.0, iterations=400, tolerance=1e-10,
               linear=None):
    """Operating point with plate charge, switch resistance and input-capacitor loss.

    pumps are the Pump entries in port order. The output voltage is iterated
    until the power drawn from the ports, less every loss, is the load power.
    With alpha = 0, infinite input capacitance and no switch resistance this
    is the published model.
    """
    names = [pump.name for pump in pumps]
    linear = linear or NetworkModel(network, names)
    ssl = []
    for pump in pumps:
        squares = sum(linear.multipliers.get(c, 0.0) ** 2 for stage in pump.stages for c in stage.capacitors)
        ssl.append(squares / (capacitance * frequency))
    output_resistance = [math.hypot(a, b) for a, b in zip(ssl, fsl_resistances)]
    plate_capacitance = alpha * capacitance
    open_circuit = np.array([pump.open_circuit for pump in pumps])
    source = np.array([pump.resistance for pump in pumps])

    port_voltages = open_circuit / 2
    output_voltage = float(np.dot(linear.ratios, port_voltages)) / 2
    for _ in range(iterations):
        load_current = output_voltage / load_resistance
        port_currents = linear.port_charges(load_current / frequency, port_voltages, plate_capacitance) * frequency
        if np.any(port_currents <= 0):
            raise LossError(f"{network.label}: a port delivers no current at {output_voltage:.4g} V out")
        steps = linear.plate_steps(port_voltages)

        # Port voltages and output both move half a step, since a full step
        # lets the plate charge and the port voltages swing
        drawn_down = open_circuit - port_currents * source
        if np.any(drawn_down <= 0):
            raise LossError(f"{network.label}: a port collapses below 0 V")
        losses = {
            "charge redistribution": load_current ** 2 * sum(ssl),
            "switch conduction": load_current ** 2 * sum(o - s for o, s in zip(output_resistance, ssl)),
            "bottom plate": plate_capacitance * float(np.dot(steps, steps)) * frequency,
            "input capacitors": sum(input_capacitor_loss(i, c, frequency)
                                    for i, c in zip(port_currents, input_capacitances)),
        }
        drawn = float(np.dot(port_voltages, port_currents))
        net = drawn - losses["bottom plate"] - losses["input capacitors"]
        updated = net / load_current - load_current * sum(output_resistance)
        if updated <= 0:
            raise LossError(f"{network.label}: the losses exceed the power drawn")
        change = max(abs(updated - output_voltage) / updated, float(np.max(np.abs(drawn_down - port_voltages) / drawn_down)))
        output_voltage = 0.5 * (output_voltage + updated)
        port_voltages = 0.5 * (port_voltages + drawn_down)
        if change < tolerance:
            break
    else:
        raise LossError(f"{network.label}: the output voltage did not settle in {iterations} iterations")

    load_current = output_voltage / load_resistance
    port_currents = linear.port_charges(load_current / frequency, port_voltages, plate_capacitance) * frequency
    output_power = output_voltage * load_current
    input_powers = tuple(float(v * i) for v, i in zip(port_voltages, port_currents))
    available = tuple(pump.open_circuit ** 2 / (4 * pump.resistance) for pump in pumps)
    return FullPoint(
        ratios=tuple(ratios), load_current=load_current, output_voltage=output_voltage, output_power=output_power,
        port_voltages=tuple(float(v) for v in port_voltages), port_currents=tuple(float(i) for i in port_currents),
        charge_ratios=tuple(float(i) / load_current for i in port_currents),
        input_resistances=tuple(float(v / i) for v, i in zip(port_voltages, port_currents)),
        input_powers=input_powers, available_powers=available,
        ssl_resistances=tuple(ssl), fsl_resistances=tuple(fsl_resistances), losses=losses,
        quiescent_power=quiescent_power,
        conversion_efficiency=100 * output_power / (sum(input_powers) + quiescent_power),
        end_to_end_efficiency=100 * output_power / (sum(available) + quiescent_power),
        plate_steps=dict(zip(linear.capacitors, (float(x) for x in linear.plate_steps(port_voltages)))))
