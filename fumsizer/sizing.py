# ----------------------------------------------------------------------------
# sizing.py    Capacitors, switches, frequency and ratio pairs
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from fumsizer import losses, model
from fumsizer.cells import LEAST_PMOS_LENGTH
from fumsizer.devices import DeviceError, file_corners
from fumsizer.topology import block_network

DEVICES = ("nfet_01v8", "pfet_01v8")


class SizingError(ValueError):
    """Inputs or a design space in which no size can be chosen."""


class NoPairError(SizingError):
    """No ratio pair of one capacitance and frequency meets the specification's impedance rows."""


def failures(errors, count, what):
    """One line on the points that failed, with the first one's reason in full."""
    return f"{len(errors)} of {count} {what} fail, the first with: {errors[0]}"


# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Choices:
    """Choices of the sizing that no limit fixes, each with its reason in the report."""

    alpha: float = 0.008                      # plate and wiring capacitance over C
    fsl_share: float = 0.4                    # R_FSL over R_SSL at the operating point
    design_window: float = 0.15               # design pair: each R_IN within this share of its source at tt
    input_loss_share: float = 0.03            # input-capacitor loss over the port's power
    band_limit: float = 50e3                  # ohm um above which a plain switch counts as off
    bootstrap_overhead: float = 1.0           # boost capacitor energy over the gate energy it drives
    least_width: float = 0.42                 # um
    ripple_share: float = 2 / 3               # designed ripple over the limit
    slow_code: float = 1.05                   # period of a code 5 percent slow
    current_margin: float = 1.10              # load current above the typical one
    efficiency_slack: float = 1.0             # percentage points given up for a smaller C
    impedance_rule: float = 9.0               # C f >= rule * I_L / V_OC keeps R_IN within 25 percent
    capacitances: tuple = (50e-12, 75e-12, 100e-12, 125e-12, 150e-12)
    frequencies: tuple = tuple(float(f) for f in np.geomspace(0.5e6, 2.3e6, 12))
    resistance_corner: str = "ss_cold"
    energy_corner: str = "ff_hot"
    typical_corner: str = "tt"
    mim_density: float = 2e-15                # F per um2 of cap_mim_m3_1
    mim_edge: float = 0.15                    # um added to each side by the model
    budget_lines: tuple = (                   # switched capacitance at ff_hot, F
        ("drivers", 50e-15),
        ("phase spine and decoder multiplexers", 50e-15),
        ("ring oscillator and output buffer", 80e-15),
        ("phase generator", 20e-15),
        ("margin", 20e-15),
    )
    switch_budget: float = 150e-15            # switch gates with bootstrap overhead, F at ff_hot
    leakage_budget: float = 0.1e-6            # W at ff_hot


# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

# Rows that sizing reads, with the bounds it needs and the unit it assumes
SIZING_ROWS = {
    "ripple": (("max",), "mV"),
    "p_q":    (("max",), "uW"),
}
IMPEDANCE_ROW = (("min", "max"), "kOhm")


def read_specification(path, pumps=()):
    """Corners and limits of a locked limits file, as ({name: Corner}, {row: (min, max)}).

    Every row's bounds must be numbers, and the rows that sizing reads, the
    impedance row of each pump named in pumps among them, must hold the
    bounds and the unit that sizing takes them in.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: can't be read: {getattr(error, 'strerror', None) or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: garbled TOML: {error}") from None
    try:
        corners = {corner.name: corner for corner in file_corners(path)}
    except DeviceError as error:
        raise SizingError(str(error)) from None

    entries = data.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"{path}: key spec: {entries!r} is not a list of [[spec]] tables")
    rows, units = {}, {}
    for index, entry in enumerate(entries, start=1):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SizingError(f"{path}: spec {index}: key name: {name!r} is not a row name")
        if name in rows:
            raise SizingError(f"{path}: row {name}: named twice")
        bounds = []
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise SizingError(f"{path}: row {name}: key {key}: {value!r} is not a number")
            bounds.append(value)
        if None not in bounds and bounds[0] > bounds[1]:
            raise SizingError(f"{path}: row {name}: min {bounds[0]:g} is above max {bounds[1]:g}")
        rows[name] = tuple(bounds)
        units[name] = entry.get("unit")

    needed = dict(SIZING_ROWS) | {f"r_in_{pump}": IMPEDANCE_ROW for pump in pumps}
    for name, (keys, unit) in needed.items():
        if name not in rows:
            raise SizingError(f"{path}: no row {name}, which sizing reads")
        for key in keys:
            if rows[name][("min", "max").index(key)] is None:
                held = ", ".join(k for k, v in zip(("min", "max"), rows[name]) if v is not None) or "no bound"
                raise SizingError(f"{path}: row {name}: key {key} missing, which sizing reads (the row has {held})")
        if units[name] != unit:
            raise SizingError(f"{path}: row {name}: key unit: {units[name]!r}, where sizing takes the row in {unit}")
        if any(rows[name][("min", "max").index(key)] <= 0 for key in keys):
            raise SizingError(f"{path}: row {name}: a bound that sizing reads is not above zero")
    return corners, rows


# ----------------------------------------------------------------------------
# Judges and pickers
# ----------------------------------------------------------------------------

def within_window(input_resistance, source_resistance, share):
    """Whether a looking-in impedance lies within share of its source."""
    return abs(input_resistance - source_resistance) <= share * source_resistance


def within_budget(value, budget):
    return value <= budget


def least(items, key):
    """The item of least key; two equal least keys are refused as undecided."""
    ordered = sorted(items, key=key)
    if not ordered:
        raise SizingError("nothing to choose from")
    if len(ordered) > 1 and key(ordered[0]) == key(ordered[1]):
        value = key(ordered[0])
        shown = ", ".join(f"{part:.6g}" if isinstance(part, (int, float)) else str(part)
                          for part in (value if isinstance(value, tuple) else (value,)))
        raise SizingError(f"two choices tie at {shown}")
    return ordered[0]


def greatest(items, key):
    return least(items, key=lambda item: -key(item))


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def ripple(load_current, period, capacitance, output_capacitance, ratios):
    """Peak-to-peak output ripple with the chain's capacitance sharing the discharge phase."""
    chain = capacitance / float(sum(ratios))
    return (load_current * period / 2) * (1 / output_capacitance + 1 / (output_capacitance + chain))


def output_capacitance(load_current, period, capacitance, ratios, target):
    """Least C_OUT whose ripple is at most target, found by bisection."""
    low, high = 1e-15, 1e-6
    if ripple(load_current, period, capacitance, high, ratios) > target:
        raise SizingError(f"no C_OUT below 1 uF holds the ripple to {target * 1e3:.3g} mV")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ripple(load_current, period, capacitance, middle, ratios) > target:
            low = middle
        else:
            high = middle
    return high


def input_capacitance(port_current, port_power, frequency, share):
    """C_IN that holds the input-capacitor loss to share of the port's power."""
    return port_current ** 2 / (2 * frequency * share * port_power)


def mim_side(capacitance, choices):
    """Side in um of a square cap_mim_m3_1 plate of the given capacitance."""
    return math.sqrt(capacitance / choices.mim_density) - choices.mim_edge


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

class SizedSwitch(NamedTuple):
    switch: losses.Switch
    pump: str
    device: str
    length: float
    bootstrapped: bool
    resistivity: float      # ohm um at the resistance corner
    width: float = 0.0      # um

    @property
    def resistance(self):
        return self.resistivity / self.width


def device_merits(tables, choices, corners, frequency, lengths):
    """Gate energy and leakage a cycle of each device, length and gate drive, per ohm um to the half.

    A candidate's merit is this figure times the square root of its
    resistance per width, which is its gate and leakage power at a fixed
    resistance.
    """
    hot = corners[choices.energy_corner]
    merits = {}
    for device in DEVICES:
        for length in lengths:
            for bootstrapped in (False, True):
                gate = (tables.gate_capacitance(device, length, choices.energy_corner)
                        * (1 + choices.bootstrap_overhead * bootstrapped))
                leakage = tables.leakage(device, length, choices.energy_corner)
                merits[device, length, bootstrapped] = gate * hot.vdd ** 2 * frequency + leakage * hot.vdd
    return merits


def choose_devices(tables, potentials, choices, corners, frequencies, lengths, merits=None):
    """Device, length, gate drive and resistance per width of a switch at each node potential.

    Each switch takes the candidate of least gate energy and leakage at its
    resistance. A plain NMOS or PMOS serves where its resistance at the
    resistance corner is under the band limit. Elsewhere the switch gets a
    bootstrapped NMOS gate, whose resistance is taken as that of an NMOS with
    its source at 0 V, the body effect of a raised source not modelled.
    frequencies is one frequency or one a potential. merits maps a frequency
    to its device_merits and is filled here where one is missing. Two
    candidates of equal least merit are refused as undecided.
    """
    potentials = np.asarray(potentials, dtype=float)
    frequencies = np.broadcast_to(np.asarray(frequencies, dtype=float), potentials.shape)
    merits = {} if merits is None else merits
    for frequency in set(frequencies.tolist()):
        if frequency not in merits:
            merits[frequency] = device_merits(tables, choices, corners, frequency, lengths)

    # Plain candidates, then bootstrapped ones, each costed where it may serve
    plain = [(device, length, False) for device in DEVICES for length in lengths
             if not (device.startswith("pfet") and length < LEAST_PMOS_LENGTH)]
    boosted = [("nfet_01v8", length, True) for length in lengths]
    candidates = plain + boosted
    corner = choices.resistance_corner
    resistivities = np.hstack([
        tables.resistances([candidate[:2] for candidate in plain], corner, potentials),
        np.broadcast_to(tables.resistances([candidate[:2] for candidate in boosted], corner, [0.0]),
                        (len(potentials), len(boosted)))])
    factors = np.array([[merits[frequency][candidate] for candidate in candidates]
                        for frequency in frequencies.tolist()]).reshape(len(potentials), len(candidates))
    usable = np.zeros(resistivities.shape, dtype=bool)
    usable[:, :len(plain)] = resistivities[:, :len(plain)] <= choices.band_limit
    usable[:, len(plain):] = ~usable[:, :len(plain)].any(axis=1)[:, None]
    costs = np.where(usable, np.sqrt(resistivities) * factors, np.inf)

    # Least cost, refused where two candidates share it
    best = np.argmin(costs, axis=1)
    if len(candidates) > 1 and len(potentials):
        two = np.partition(costs, 1, axis=1)[:, :2]
        tied = np.nonzero(two[:, 0] == two[:, 1])[0]
        if len(tied):
            row = tied[0]
            raise SizingError(f"two choices tie at {two[row, 0]:.6g} for a switch at {potentials[row]:.4g} V")
    chosen = resistivities[np.arange(len(potentials)), best].tolist()
    return [(*candidates[index], resistivity) for index, resistivity in zip(best.tolist(), chosen)]


def choose_device(tables, switch, choices, corners, frequency, lengths, merits=None):
    """choose_devices for one switch."""
    return choose_devices(tables, [switch.potential], choices, corners, frequency, lengths, merits)[0]


def size_switch_rows(rows, pump_of, targets, tables, choices, corners, frequencies, lengths, merits=None):
    """size_switches at several points, a row of switches of the same places at each.

    targets holds the targets of each row and frequencies its frequency.
    """
    if not rows:
        return []
    places = rows[0]
    count = len(places)
    potentials = [switch.potential for row in rows for switch in row]
    chosen = choose_devices(tables, potentials, choices, corners, np.repeat(frequencies, count), lengths, merits)

    # Widths W_i = lambda a_i sqrt(rho_i), one lambda for each pump of each row
    charges = np.array([float(switch.multiplier) for switch in places])
    resistivities = np.array([choice[3] for choice in chosen]).reshape(len(rows), count)
    weights = charges[None, :] * np.sqrt(resistivities)
    pumps = [pump_of[switch.capacitor] for switch in places]
    sized_rows = []
    for r, row in enumerate(rows):
        sized = []
        for pump, target in targets[r].items():
            members = [k for k in range(count) if pumps[k] == pump]
            if not members:
                continue
            scale = 2 * float(weights[r, members].sum()) / target
            for k in members:
                sized.append(SizedSwitch(row[k], pump, *chosen[r * count + k],
                                         max(choices.least_width, scale * float(weights[r, k]))))
        sized_rows.append(sized)
    return sized_rows


def size_switches(switches, pump_of, targets, tables, choices, corners, frequency, lengths, merits=None):
    """Widths for least gate energy at each pump's R_FSL target.

    For a fixed R_FSL = 2 sum(rho_i a_i^2 / W_i) the sum of widths is least
    with W_i = lambda a_i sqrt(rho_i), lambda = 2 sum(a_i sqrt(rho_i)) / R_FSL.
    merits maps a frequency to its device_merits, as choose_devices takes it.
    """
    return size_switch_rows([switches], pump_of, [targets], tables, choices, corners, [frequency], lengths,
                            merits)[0]


def gate_capacitance(sized, tables, corner, choices):
    """Switched gate capacitance of the switches, boost capacitors included."""
    return sum(item.width * tables.gate_capacitance(item.device, item.length, corner)
               * (1 + choices.bootstrap_overhead * item.bootstrapped) for item in sized)


def switch_leakage(sized, tables, corner, vdd):
    """Leakage power of the switches with VDD across each, an upper bound."""
    return sum(item.width * tables.leakage(item.device, item.length, corner) * vdd for item in sized)


# ----------------------------------------------------------------------------
# Design points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Evaluation:
    pair: tuple
    chain: tuple
    capacitance: float
    frequency: float
    point: losses.FullPoint
    switches: tuple
    input_capacitances: tuple
    gate_capacitance_typical: float
    gate_capacitance_hot: float
    leakage_hot: float
    quiescent_power: float


class Designer:
    """Evaluates design points of one topology, with each network's linear model kept."""

    def __init__(self, topology, tables, corners, limits, choices=Choices()):
        self.topology = topology
        self.tables = tables
        self.corners = corners
        self.limits = limits
        self.choices = choices
        for name in (choices.resistance_corner, choices.energy_corner, choices.typical_corner):
            if name not in corners:
                raise SizingError(f"no corner {name} in the specification")
        for pump in topology.pumps:
            low, high = limits.get(f"r_in_{pump.name}", (None, None))
            if low is None or high is None:
                raise SizingError(f"the specification has no r_in_{pump.name} row with min and max "
                                  f"for pump {pump.name} of {topology.path}")
        for name, values in (("capacitances", choices.capacitances), ("frequencies", choices.frequencies)):
            repeated = sorted({value for value in values if list(values).count(value) > 1})
            if not values or repeated:
                raise SizingError(f"the grid of {name} is empty" if not values else
                                  f"the grid of {name} repeats {', '.join(f'{value:g}' for value in repeated)}")
        self.pumps = topology.pumps
        self.names = [pump.name for pump in self.pumps]
        self.configurations = [{c.ratio: c for c in pump.configurations()} for pump in self.pumps]
        self.lengths = (0.15, 0.25, 0.35)
        self.pump_of = {c: pump.name for pump in self.pumps for stage in pump.stages for c in stage.capacitors}
        self.models = {}
        self.merits = {}
        self.evaluations = {}               # (pair, chain, C, f): Evaluation or LossError

    def pairs(self):
        return list(itertools.product(*(sorted(found) for found in self.configurations)))

    def network(self, pair, chain):
        key = (pair, chain)
        if key not in self.models:
            layout = dataclasses.replace(self.topology, chain=chain)
            network = block_network(layout, [found[ratio] for found, ratio in zip(self.configurations, pair)])
            self.models[key] = (network, losses.NetworkModel(network, self.names))
        return self.models[key]

    def fixed_capacitance(self):
        return sum(value for _, value in self.choices.budget_lines)

    def evaluate(self, pair, capacitance, frequency, chain=None):
        """The design point of a pair, sized for it."""
        found, = self.evaluate_points(pair, [(capacitance, frequency)], chain)
        if isinstance(found, losses.LossError):
            raise found
        return found

    def evaluate_points(self, pair, points, chain=None):
        """evaluate at each (C, f) of points, a LossError where a point is not reached.

        Points found before are given again, and the rest are sized together.
        """
        chain = tuple(chain or self.topology.chain)
        keys = [(tuple(pair), chain, float(c), float(f)) for c, f in points]
        missing = list(dict.fromkeys(key for key in keys if key not in self.evaluations))
        if missing:
            found = self.sized_points(tuple(pair), chain, [key[2:] for key in missing])
            self.evaluations.update(zip(missing, found))
        return [self.evaluations[key] for key in keys]

    def sized_points(self, pair, chain, points):
        choices = self.choices
        network, linear = self.network(pair, chain)
        load = self.topology.load_resistance
        typical = self.corners[choices.typical_corner]
        hot = self.corners[choices.energy_corner]
        ports = len(self.pumps)
        capacitances = [c for c, _ in points]
        frequencies = [f for _, f in points]
        unbounded = np.full((len(points), ports), np.inf)

        # Switches sized at the operating point without switch and input losses
        firsts = losses.full_points(linear, self.pumps, pair, load, capacitances, frequencies, choices.alpha,
                                    unbounded, np.zeros((len(points), ports)), np.zeros(len(points)))
        results, sized_of, fsl, gates_typical, gates_hot, leakage_hot = {}, {}, {}, {}, {}, {}
        rows, targets, reached = [], [], []
        for k, (first, (capacitance, frequency)) in enumerate(zip(firsts, points)):
            if isinstance(first, losses.LossError):
                results[k] = first
                continue
            switches = linear.switches(first.port_voltages)

            # A node outside the device tables fails its own point alone
            try:
                self.tables.resistances([("nfet_01v8", self.lengths[0])], choices.resistance_corner,
                                        [switch.potential for switch in switches])
            except DeviceError as error:
                results[k] = losses.LossError(f"{network.label}: a switch can't be sized at "
                                              f"{capacitance * 1e12:g} pF, {frequency / 1e6:.4g} MHz: {error}")
                continue
            rows.append(switches)
            targets.append({name: choices.fsl_share * ssl for name, ssl in zip(self.names, first.ssl_resistances)})
            reached.append(k)
        sized_rows = size_switch_rows(rows, self.pump_of, targets, self.tables, choices, self.corners,
                                      [frequencies[k] for k in reached], self.lengths, self.merits)
        for k, sized in zip(reached, sized_rows):
            sized_of[k] = tuple(sized)
            fsl[k] = [losses.fsl_resistance([item for item in sized if item.pump == name]) for name in self.names]
            gates_typical[k] = gate_capacitance(sized, self.tables, choices.typical_corner, choices)
            gates_hot[k] = gate_capacitance(sized, self.tables, choices.energy_corner, choices)
            leakage_hot[k] = switch_leakage(sized, self.tables, choices.energy_corner, hot.vdd)

        # Input capacitors at the point with switch losses, then the point with both
        live = sorted(sized_of)
        if live:
            quiescent = [(gates_typical[k] + self.fixed_capacitance()) * typical.vdd ** 2 * frequencies[k]
                         for k in live]
            arguments = (linear, self.pumps, pair, load, [capacitances[k] for k in live],
                         [frequencies[k] for k in live], choices.alpha)
            sizing_points = losses.full_points(*arguments, unbounded[:len(live)], [fsl[k] for k in live], quiescent)
            inputs = {}
            for k, sizing_point in zip(live, sizing_points):
                if isinstance(sizing_point, losses.LossError):
                    results[k] = sizing_point
                    continue
                inputs[k] = tuple(input_capacitance(current, power, frequencies[k], choices.input_loss_share)
                                  for current, power in zip(sizing_point.port_currents, sizing_point.input_powers))
            finals = losses.full_points(*arguments, [inputs.get(k, (np.inf,) * ports) for k in live],
                                        [fsl[k] for k in live], quiescent)
            for k, point, power in zip(live, finals, quiescent):
                if k in results:
                    continue
                results[k] = point if isinstance(point, losses.LossError) else Evaluation(
                    pair, chain, capacitances[k], frequencies[k], point, sized_of[k], inputs[k],
                    gates_typical[k], gates_hot[k], leakage_hot[k], power)
        return [results[k] for k in range(len(points))]

    def in_window(self, evaluation):
        return all(within_window(r, pump.resistance, self.choices.design_window)
                   for r, pump in zip(evaluation.point.input_resistances, self.pumps))

    def in_limits(self, evaluation):
        """Whether every port's impedance lies within its row of the specification."""
        for r, pump in zip(evaluation.point.input_resistances, self.pumps):
            low, high = self.limits[f"r_in_{pump.name}"]
            if not low * 1e3 <= r <= high * 1e3:
                return False
        return True

    def design_pair(self, capacitance, frequency, chain=None):
        """Highest output power whose ports lie within the design window at tt.

        Where no pair lies within the design window, the highest power within
        the specification's impedance rows is taken and marked, so the report
        shows the margin that is lost.
        """
        evaluations, errors = [], []
        pairs = self.pairs()
        for pair in pairs:
            try:
                evaluations.append(self.evaluate(pair, capacitance, frequency, chain))
            except losses.LossError as error:
                errors.append(error)
        where = f"C = {capacitance * 1e12:g} pF, f = {frequency / 1e6:.4g} MHz"
        if not evaluations:
            raise NoPairError(f"no ratio pair reaches an operating point at {where}: "
                              f"{failures(errors, len(pairs), 'pairs')}")
        for judge, margin in ((self.in_window, True), (self.in_limits, False)):
            candidates = [evaluation for evaluation in evaluations if judge(evaluation)]
            if candidates:
                return greatest(candidates, key=lambda evaluation: evaluation.point.output_power), margin
        raise NoPairError(f"no ratio pair keeps both ports within the specification at {where}")

    def optimal_pair(self, capacitance, frequency):
        """The pair of eq 17 and 18, rounded to the available ratios."""
        sources = [model.Source(pump.open_circuit, pump.resistance) for pump in self.pumps]
        available = [sorted(found) for found in self.configurations]
        return tuple(model.optimal_pair(sources, self.topology.load_resistance, capacitance, frequency, available))

    def chain_order(self, pair, capacitance, frequency):
        """The stage order of least plate loss and switch gate power at a pair."""
        scored, errors = [], []
        orders = list(itertools.permutations(self.topology.chain))
        for chain in orders:
            try:
                evaluation = self.evaluate(pair, capacitance, frequency, chain)
            except losses.LossError as error:
                errors.append(error)
                continue
            cost = (evaluation.point.losses["bottom plate"]
                    + evaluation.gate_capacitance_typical * self.corners[self.choices.typical_corner].vdd ** 2 * frequency)
            scored.append((cost, chain, evaluation))
        if not scored:
            shown = ", ".join(str(ratio) for ratio in pair)
            raise SizingError(f"no chain order reaches an operating point at ({shown}): "
                              f"{failures(errors, len(orders), 'orders')}")
        # Orders that differ only in where a bypassed stage sits cost the same
        # but for rounding, so costs are compared to nine digits and such
        # orders are taken in name order
        best = least(scored, key=lambda item: (float(f"{item[0]:.9e}"), item[1]))
        return best, [(cost, chain) for cost, chain, _ in scored]


# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------

@dataclass
class Sizing:
    reference: tuple                    # (C, f) of the impedance rule
    chain: tuple
    chain_scores: list                  # (plate and gate power, chain)
    grid: list                          # (C, f, design pair, end-to-end efficiency, within the design window)
    capacitance: float
    frequency: float
    optimal_pair: tuple
    optimal: Evaluation
    design: Evaluation
    design_margin: bool                 # ports within the design window, not only the specification
    output_capacitance: float
    ripple: float
    ripple_limit: float
    budget: list                        # (line, capacitance at ff_hot in F, source)
    budget_power: float
    mim_side: float
    plate_alpha: float
    pair_table: list                    # (pair, output power, input resistances, in window)
    frequency_sweep: list               # (f, losses, quiescent power, end-to-end efficiency) at the design pair


def reference_point(designer):
    """C f that holds x = I_L / (C f) to V_OC / rule on the weakest port, at 1 MHz."""
    choices = designer.choices
    sources = [model.Source(pump.open_circuit, pump.resistance) for pump in designer.pumps]
    load = designer.topology.load_resistance
    guess = 100e-12 * 1e6
    for _ in range(20):
        optimum = model.optimal_ratios(sources, load, guess / 1e6, 1e6)
        needed = choices.impedance_rule * optimum.load_current / min(pump.open_circuit for pump in designer.pumps)
        if abs(needed - guess) <= 1e-9 * guess:
            break
        guess = needed
    frequency = 1e6
    capacitance = min((c for c in choices.capacitances if c * frequency >= needed), default=max(choices.capacitances))
    return capacitance, frequency


def plate_alpha(capacitance, choices):
    """Bottom-plate ratio of one square plate from Magic's metal3 substrate capacitance."""
    side = mim_side(capacitance, choices)
    return (12.37e-18 * side * side + 41e-18 * 4 * side) / capacitance


def size(designer, progress=lambda text: None):
    choices = designer.choices
    corners = designer.corners
    capacitance, frequency = reference = reference_point(designer)
    progress(f"reference point C = {capacitance * 1e12:g} pF at {frequency / 1e6:g} MHz")

    # Chain order and design pair, each chosen at the other
    try:
        pair = designer.optimal_pair(capacitance, frequency)
    except model.ModelError as error:
        raise SizingError(f"the reference point C = {capacitance * 1e12:g} pF at {frequency / 1e6:g} MHz "
                          f"has no optimal pair: {error}") from None
    for _ in range(3):
        (_, chain, _), scores = designer.chain_order(pair, capacitance, frequency)
        try:
            found = designer.design_pair(capacitance, frequency, chain)[0].pair
        except NoPairError:
            found = pair
        if found == pair:
            break
        pair = found
    else:
        (_, chain, _), scores = designer.chain_order(pair, capacitance, frequency)
    progress(f"chain order {' '.join(chain)}")

    # Capacitance and frequency
    # Every pair at every grid point, a pair at a time, so that each network's
    # points are solved together
    points = list(itertools.product(choices.capacitances, choices.frequencies))
    pairs = designer.pairs()
    for index, pair in enumerate(pairs, start=1):
        designer.evaluate_points(pair, points, chain)
        if index % len(designer.configurations[-1]) == 0:
            progress(f"grid {index} of {len(pairs)} pairs at {len(points)} points")

    grid, errors = [], []
    total = len(points)
    for index, (c, f) in enumerate(points, start=1):
        try:
            evaluation, margin = designer.design_pair(c, f, chain)
            grid.append((c, f, evaluation.pair, evaluation.point.end_to_end_efficiency, margin))
        except NoPairError as error:
            grid.append((c, f, None, None, None))
            errors.append(error)
    reached = [entry for entry in grid if entry[3] is not None]
    if not reached:
        raise SizingError(f"no capacitance and frequency of the grid has a ratio pair within the specification: "
                          f"{failures(errors, total, 'points')}")
    best = max(entry[3] for entry in reached)
    enough = [entry for entry in reached if entry[3] >= best - choices.efficiency_slack]
    smallest = min(entry[0] for entry in enough)
    capacitance, frequency = greatest([entry for entry in enough if entry[0] == smallest], key=lambda entry: entry[3])[:2]
    progress(f"C = {capacitance * 1e12:g} pF at {frequency / 1e6:.3g} MHz")

    # Pairs at the chosen point
    design, design_margin = designer.design_pair(capacitance, frequency, chain)
    optimal_pair = designer.optimal_pair(capacitance, frequency)
    optimal = designer.evaluate(optimal_pair, capacitance, frequency, chain)
    pair_table = []
    for candidate in designer.pairs():
        try:
            evaluation = designer.evaluate(candidate, capacitance, frequency, chain)
        except losses.LossError:
            pair_table.append((candidate, None, None, False))
            continue
        pair_table.append((candidate, evaluation.point.output_power, evaluation.point.input_resistances,
                           designer.in_window(evaluation)))

    # Output capacitor
    ripple_limit = designer.limits["ripple"][1] * 1e-3
    load_current = design.point.load_current * choices.current_margin
    period = choices.slow_code / frequency
    c_out = output_capacitance(load_current, period, capacitance, design.pair, choices.ripple_share * ripple_limit)
    designed_ripple = ripple(design.point.load_current, 1 / frequency, capacitance, c_out, design.pair)

    # Quiescent budget at ff_hot
    budget = [("switch gates with boost capacitors", design.gate_capacitance_hot, "sized")]
    budget += [(line, value, "budget") for line, value in choices.budget_lines]
    hot = corners[choices.energy_corner]
    budget_power = sum(value for _, value, _ in budget) * hot.vdd ** 2 * frequency + choices.leakage_budget
    # Loss against frequency at the design pair
    sweep = []
    frequencies = [float(f) for f in np.geomspace(min(choices.frequencies), max(choices.frequencies), 40)]
    for f, evaluation in zip(frequencies, designer.evaluate_points(design.pair, [(capacitance, f) for f in frequencies],
                                                                  chain)):
        if isinstance(evaluation, losses.LossError):
            continue
        sweep.append((f, dict(evaluation.point.losses), evaluation.quiescent_power,
                      evaluation.point.end_to_end_efficiency))
    progress("frequency sweep at the design pair done")
    return Sizing(reference, chain, scores, grid, capacitance, frequency, optimal_pair, optimal,
                  design, design_margin, c_out, designed_ripple, ripple_limit, budget, budget_power,
                  mim_side(capacitance, choices), plate_alpha(capacitance, choices), pair_table, sweep)
