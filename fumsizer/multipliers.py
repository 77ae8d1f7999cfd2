# ----------------------------------------------------------------------------
# multipliers.py    Charge multipliers from charge conservation
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from fractions import Fraction

from fumsizer.topology import GROUND, TopologyError, pump_network

# The sum of squares is compared with the ratio within this relative
# tolerance. Multipliers are exact fractions, so only a description whose
# capacitors are not all of one size could land near the bound.
TOLERANCE = Fraction(1, 10**9)


@dataclass(frozen=True)
class Solution:
    multipliers: dict   # capacitor: charge in the discharge phase per unit output charge
    ratios: dict        # port: input charge per unit output charge


@dataclass(frozen=True)
class Flow:
    charges: dict       # (phase, capacitor): charge into its plus terminal in that phase
    ports: dict         # port: charge it delivers in the charge phase


@dataclass(frozen=True)
class Row:
    label: str
    pump: str
    ratio: Fraction
    capacitors: tuple
    multipliers: tuple
    sum_of_squares: Fraction
    equals_ratio: bool


# ----------------------------------------------------------------------------
# Charge flow
# ----------------------------------------------------------------------------

def solve(network):
    """Charge multipliers of a two-phase network, in exact fractions."""
    flow = charge_flow(network)
    capacitors = sorted({capacitor for _, capacitor in flow.charges})
    return Solution({c: abs(flow.charges[("discharge", c)]) for c in capacitors}, dict(flow.ports))


def charge_flow(network, output_charge=Fraction(1), injections=None):
    """Charges of a two-phase network in one cycle.

    Each capacitor carries q in the charge phase and -q in the discharge
    phase in periodic steady state. Kirchhoff's current law holds at every
    node of each phase, the ports deliver charge in the charge phase and
    output_charge leaves the output in the discharge phase. injections maps
    (phase, node) to charge drawn out of that node by elements outside the
    network, such as a plate's capacitance to the substrate.
    """
    return charge_flows(network, [(output_charge, injections)])[0]


def charge_flows(network, cases):
    """charge_flow for each (output_charge, injections) case, in one elimination.

    The cases share the network's equations and differ only in their right-hand
    sides, so the exact elimination, the costly part, runs once for all.
    """
    # A capacitor's discharge-phase charge is minus its charge-phase charge,
    # so one unknown a capacitor carries both phases
    capacitors = sorted(set(network.charge.capacitors) | set(network.discharge.capacitors))
    ports = sorted(network.charge.ports)
    unknowns = [("capacitor", c) for c in capacitors] + [("port", p) for p in ports]
    column = {unknown: index for index, unknown in enumerate(unknowns)}
    rows, constants = [], []

    def equation(terms, constant=None):
        row = [Fraction(0)] * len(unknowns)
        for unknown, coefficient in terms:
            row[column[unknown]] += coefficient
        rows.append(row)
        constants.append(constant or {})

    for phase_name, phase in network.phases():
        sign = 1 if phase_name == "charge" else -1
        nodes = {}
        for capacitor in capacitors:
            if capacitor not in phase.capacitors:
                equation([(("capacitor", capacitor), 1)])
                continue
            plus, minus = phase.capacitors[capacitor]
            nodes.setdefault(plus, []).append((("capacitor", capacitor), -sign))
            nodes.setdefault(minus, []).append((("capacitor", capacitor), sign))
        for port, node in phase.ports.items():
            nodes.setdefault(node, []).append((("port", port), 1))
        if phase.output:
            nodes.setdefault(phase.output, [])
        for node, terms in nodes.items():
            if node != GROUND:
                equation(terms, {"phase": phase_name, "node": node, "output": node == phase.output})

    # Right-hand side of each case
    sides = []
    for output_charge, injections in cases:
        injections = injections or {}
        for (injected_phase, node), charge in injections.items():
            if node != GROUND and not any(place.get("phase") == injected_phase and place.get("node") == node for place in constants):
                raise TopologyError(f"{network.label}: no node {node} in the {injected_phase} phase")
        side = []
        for place in constants:
            value = Fraction(0)
            if place.get("output"):
                value += Fraction(output_charge)
            if place:
                value += sum((Fraction(charge) for (injected_phase, node), charge in injections.items()
                              if injected_phase == place["phase"] and node == place["node"]), Fraction(0))
            side.append(value)
        sides.append(side)

    solutions = eliminate([row + [side[r] for side in sides] for r, row in enumerate(rows)],
                          len(unknowns), network.label, unknowns)
    flows = []
    for values in solutions:
        charges = {("charge", c): values[column[("capacitor", c)]] for c in capacitors}
        charges |= {("discharge", c): -values[column[("capacitor", c)]] for c in capacitors}
        flows.append(Flow(charges, {p: values[column[("port", p)]] for p in ports}))
    return flows


def eliminate(rows, count, label, unknowns):
    """Gauss-Jordan elimination over fractions; refuses an inconsistent or open system.

    Each row holds count coefficients and then one constant for each case.
    Returns the values of the unknowns for each case.
    """
    rows = [row[:] for row in rows]
    pivots, rank = [], 0
    for col in range(count):
        pivot = next((r for r in range(rank, len(rows)) if rows[r][col] != 0), None)
        if pivot is None:
            continue
        rows[rank], rows[pivot] = rows[pivot], rows[rank]
        lead = rows[rank][col]
        rows[rank] = [value / lead for value in rows[rank]]
        for r in range(len(rows)):
            if r != rank and rows[r][col] != 0:
                factor = rows[r][col]
                rows[r] = [a - factor * b if b else a for a, b in zip(rows[r], rows[rank])]
        pivots.append(col)
        rank += 1
    for row in rows[rank:]:
        if any(value != 0 for value in row[count:]):
            raise TopologyError(f"{label}: no charge path to the output")
    if rank < count:
        free = [unknowns[col] for col in range(count) if col not in pivots]
        names = ", ".join(f"the charge of {name}" if kind == "capacitor" else f"the {name} port"
                          for kind, name in free)
        raise TopologyError(f"{label}: charge conservation leaves {names} undetermined")
    solutions = []
    for case in range(count, len(rows[0]) if rows else count):
        values = [Fraction(0)] * count
        for r, col in enumerate(pivots):
            values[col] = rows[r][case]
        solutions.append(values)
    return solutions


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def sum_matches_ratio(sum_of_squares, ratio, tolerance=TOLERANCE):
    """Whether the sum of squares equals the ratio within a relative tolerance."""
    return abs(Fraction(sum_of_squares) - Fraction(ratio)) <= Fraction(tolerance) * abs(Fraction(ratio))


def configuration_row(topology, configuration):
    """Multipliers of one pump configuration, its ratio checked against charge conservation."""
    network = pump_network(topology, configuration)
    solution = solve(network)
    computed = solution.ratios[configuration.pump]
    if computed != configuration.ratio:
        raise TopologyError(f"{configuration.label}: the settings add up to {configuration.ratio}, "
                            f"but charge conservation gives {computed}")
    pump = topology.pump(configuration.pump)
    capacitors = tuple(c for stage in pump.stages for c in stage.capacitors if solution.multipliers.get(c, 0) != 0)
    multipliers = tuple(solution.multipliers[c] for c in capacitors)
    total = sum((m * m for m in multipliers), Fraction(0))
    return Row(configuration.label, configuration.pump, configuration.ratio, capacitors, multipliers,
               total, sum_matches_ratio(total, configuration.ratio))


def table(topology):
    """One row for each configuration of each pump."""
    rows = []
    for pump in topology.pumps:
        for configuration in pump.configurations():
            try:
                rows.append(configuration_row(topology, configuration))
            except TopologyError as error:
                raise TopologyError(f"{topology.path}: configuration refused: {error}") from None
    return rows
