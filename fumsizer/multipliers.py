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
    injections = injections or {}
    capacitors = sorted(set(network.charge.capacitors) | set(network.discharge.capacitors))
    ports = sorted(network.charge.ports)
    unknowns = [("charge", c) for c in capacitors] + [("discharge", c) for c in capacitors] + [("port", p) for p in ports]
    column = {unknown: index for index, unknown in enumerate(unknowns)}
    rows = []

    def equation(terms, constant=Fraction(0)):
        row = [Fraction(0)] * (len(unknowns) + 1)
        for unknown, coefficient in terms:
            row[column[unknown]] += coefficient
        row[-1] = constant
        rows.append(row)

    for phase_name, phase in network.phases():
        nodes = {}
        for capacitor in capacitors:
            if capacitor not in phase.capacitors:
                equation([((phase_name, capacitor), 1)])
                continue
            plus, minus = phase.capacitors[capacitor]
            nodes.setdefault(plus, []).append(((phase_name, capacitor), -1))
            nodes.setdefault(minus, []).append(((phase_name, capacitor), 1))
        for port, node in phase.ports.items():
            nodes.setdefault(node, []).append((("port", port), 1))
        constants = {}
        if phase.output:
            nodes.setdefault(phase.output, [])
            constants[phase.output] = Fraction(output_charge)
        for (injected_phase, node), charge in injections.items():
            if injected_phase == phase_name:
                if node not in nodes:
                    raise TopologyError(f"{network.label}: no node {node} in the {phase_name} phase")
                constants[node] = constants.get(node, Fraction(0)) + Fraction(charge)
        for node, terms in nodes.items():
            if node != GROUND:
                equation(terms, constants.get(node, Fraction(0)))
    for capacitor in capacitors:
        equation([(("charge", capacitor), 1), (("discharge", capacitor), 1)])

    values = eliminate(rows, len(unknowns), network.label, unknowns)
    charges = {(phase, c): values[column[(phase, c)]] for phase in ("charge", "discharge") for c in capacitors}
    return Flow(charges, {p: values[column[("port", p)]] for p in ports})


def eliminate(rows, count, label, unknowns):
    """Gauss-Jordan elimination over fractions; refuses an inconsistent or open system."""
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
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[rank])]
        pivots.append(col)
        rank += 1
    for row in rows[rank:]:
        if row[-1] != 0:
            raise TopologyError(f"{label}: no charge path to the output")
    if rank < count:
        free = [unknowns[col] for col in range(count) if col not in pivots]
        names = ", ".join(f"{name} in the {phase} phase" if phase != "port" else f"the {name} port"
                          for phase, name in free)
        raise TopologyError(f"{label}: charge conservation leaves {names} undetermined")
    values = [Fraction(0)] * count
    for r, col in enumerate(pivots):
        values[col] = rows[r][-1]
    return values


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
