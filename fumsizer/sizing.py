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

from fumsizer import losses, model, periodic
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
    switch_rise: float = 0.077                # output impedance that the switches add, over its settled value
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
    mim_corners: tuple = (                    # cap corner, F per um2 and F per um of cap_mim_m3_1
        ("typical", 2.000e-15, 0.19e-15),
        ("high",    2.231e-15, 0.35e-15),
        ("low",     1.778e-15, 0.03e-15),
    )
    budget_lines: tuple = (                   # line, budget and estimate of switched capacitance at ff_hot, F
        ("drivers",                              45e-15,  45e-15, "budget"),
        ("phase spine and decoder multiplexers", 40e-15,  40e-15, "budget"),
        ("ring oscillator and output buffer",    78e-15,  78e-15, "budget"),
        ("phase generator",                      40e-15, 101e-15, "measured as drawn"),
        ("margin",                               20e-15,  20e-15, "budget"),
    )
    switch_budget: float = 125e-15            # switch gates with bootstrap overhead, F at ff_hot
    leakage_budget: float = 0.1e-6            # W at ff_hot
    quiescent_frequency: float = 1e6          # Hz at which the p_q row is specified
    stiff_share: float = 100                  # input capacitance over C that stands for a held port
    dead_share: float = periodic.DEAD_SHARE   # non-overlap time over the period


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
    """Least C_OUT whose ripple is at most target, the positive root of the ripple expression."""
    if not target > 0:
        raise SizingError(f"a ripple target of {target * 1e3:.3g} mV can't be held")
    chain = capacitance / float(sum(ratios))
    charge = load_current * period / 2 / target
    found = ((2 * charge - chain) + math.sqrt((chain - 2 * charge) ** 2 + 4 * charge * chain)) / 2
    if found > 1e-6:
        raise SizingError(f"no C_OUT below 1 uF holds the ripple to {target * 1e3:.3g} mV")
    return found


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


def switch_weights(rows, tables, choices, corners, frequencies, lengths, merits=None):
    """Device of each switch of each row, and its width weight a sqrt(rho).

    rows are lists of switches of the same places, one a point, and
    frequencies holds the frequency of each row. Returns the choices of
    choose_devices, a row each, and an array of weights.
    """
    count = len(rows[0])
    potentials = [switch.potential for row in rows for switch in row]
    chosen = choose_devices(tables, potentials, choices, corners, np.repeat(frequencies, count), lengths, merits)
    charges = np.array([float(switch.multiplier) for switch in rows[0]])
    resistivities = np.array([choice[3] for choice in chosen]).reshape(len(rows), count)
    return [chosen[r * count:(r + 1) * count] for r in range(len(rows))], charges[None, :] * np.sqrt(resistivities)


def switch_widths(weights, owners, targets, least_width):
    """Widths W_i = lambda a_i sqrt(rho_i), lambda = 2 sum(a_i sqrt(rho_i)) / R_FSL over each pump.

    owners is a (pumps, switches) array of ones where a switch belongs to a
    pump and targets a (rows, pumps) array of R_FSL targets.
    """
    sums = weights @ owners.T
    scales = (2 * sums / targets) @ owners
    return np.maximum(least_width, scales * weights)


def size_switch_rows(rows, pump_of, targets, tables, choices, corners, frequencies, lengths, merits=None):
    """size_switches at several points, a row of switches of the same places at each.

    targets holds the targets of each row and frequencies its frequency.
    """
    if not rows:
        return []
    chosen, weights = switch_weights(rows, tables, choices, corners, frequencies, lengths, merits)
    names = list(dict.fromkeys(pump_of[switch.capacitor] for switch in rows[0]))
    owners = np.array([[pump_of[switch.capacitor] == name for switch in rows[0]] for name in names], dtype=float)
    goals = np.array([[row_targets.get(name, np.inf) for name in names] for row_targets in targets])
    widths = switch_widths(weights, owners, goals, choices.least_width)
    return [[SizedSwitch(switch, pump_of[switch.capacitor], *chosen[r][k], float(widths[r, k]))
             for k, switch in enumerate(row)] for r, row in enumerate(rows)]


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
    output_capacitance: float
    resistances: tuple                  # ohms of each switch at the typical corner, in circuit order
    switch_rise: float                  # output impedance added by the switches at the resistance corner
    gate_capacitance_typical: float
    gate_capacitance_hot: float
    leakage_hot: float
    quiescent_power: float


def corner_resistances(sized, tables, corner):
    """Resistance of each sized switch at a corner, at its node voltage.

    A bootstrapped switch is taken as an NMOS with its source at 0 V, as
    choose_devices takes it.
    """
    devices = sorted({(item.device, item.length) for item in sized})
    potentials = [0.0 if item.bootstrapped else item.switch.potential for item in sized]
    table = tables.resistances(devices, corner, potentials)
    return np.array([table[k, devices.index((item.device, item.length))] / item.width
                     for k, item in enumerate(sized)])


def ripple_capacitance(choices, load_current, frequency, capacitance, pair, limit):
    """C_OUT for the ripple limit with the margins of choices."""
    return output_capacitance(load_current * choices.current_margin, choices.slow_code / frequency, capacitance,
                              pair, choices.ripple_share * limit)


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
        """Switched capacitance at ff_hot of every line but the switch gates, at its estimate."""
        return sum(estimate for _, _, estimate, _ in self.choices.budget_lines)

    def quiescent_power(self, gate_capacitance, corner, frequency):
        """P_Q of the switch gates and the other lines at a corner's VDD, with the leakage budget."""
        return ((gate_capacitance + self.fixed_capacitance()) * self.corners[corner].vdd ** 2 * frequency
                + self.choices.leakage_budget)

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

    def switch_scales(self, linear, weights, owners, ssl, capacitances, frequencies, resistivities):
        """R_FSL over R_SSL at which the switches raise the output impedance by switch_rise, at each point.

        The rise is taken over the output impedance with every phase settled.

        The rise grows with the scale, so a secant on the logarithms of both,
        kept inside the bracket found so far, closes on it. Where even the
        least widths leave the rise under its target they are taken.
        """
        target = self.choices.switch_rise
        points = len(capacitances)
        totals = losses.output_resistances(linear, capacitances, frequencies,
                                           losses.ideal_resistances(linear, capacitances, frequencies),
                                           dead_share=self.choices.dead_share)

        def rise(scales):
            widths = switch_widths(weights, owners, scales[:, None] * ssl, self.choices.least_width)
            found = losses.output_resistances(linear, capacitances, frequencies, resistivities / widths,
                                              dead_share=self.choices.dead_share)
            return np.maximum(found / totals - 1, 1e-12), widths

        low, high = np.full(points, np.nan), np.full(points, np.nan)
        low_rise, high_rise = np.full(points, np.nan), np.full(points, np.nan)
        scales = np.full(points, 0.4)
        for _ in range(60):
            rises, widths = rise(scales)
            error = np.log(rises / target)
            if np.all(np.abs(error) < 1e-3):
                return scales, widths, rises
            under = rises < target
            low, low_rise = np.where(under, scales, low), np.where(under, rises, low_rise)
            high, high_rise = np.where(under, high, scales), np.where(under, high_rise, rises)
            bracketed = np.isfinite(low) & np.isfinite(high)
            with np.errstate(divide="ignore", invalid="ignore"):
                slope = (np.log(high_rise) - np.log(low_rise)) / (np.log(high) - np.log(low))
                secant = np.exp(np.log(low) + (np.log(target) - np.log(low_rise)) / slope)
            middle = np.sqrt(low * high)
            inside = bracketed & np.isfinite(secant) & (secant > low) & (secant < high)
            guess = np.where(inside, secant, middle)
            guess = np.where(bracketed, guess, np.where(under, scales * np.maximum(2.0, target / rises), scales / 4))
            floor = under & (scales > 1e6)
            scales = np.where(floor | (np.abs(error) < 1e-3), scales, guess)
            if np.all(floor | (np.abs(error) < 1e-3)):
                return scales, widths, rises
        raise SizingError(f"{linear.network.label}: the switch widths did not close on a rise of {target:.3g}")

    def sized_points(self, pair, chain, points):
        choices = self.choices
        network, linear = self.network(pair, chain)
        load = self.topology.load_resistance
        ports = len(self.pumps)
        capacitances = np.array([c for c, _ in points], dtype=float)
        frequencies = np.array([f for _, f in points], dtype=float)
        held = np.outer(capacitances * choices.stiff_share, np.ones(ports))
        limit = self.limits["ripple"][1] * 1e-3

        # Operating point with fully settled phases and the ports held by their sources
        firsts = losses.full_points(linear, self.pumps, pair, load, capacitances, frequencies, choices.alpha, held,
                                    losses.ideal_resistances(linear, capacitances, frequencies),
                                    10 * capacitances, np.zeros(len(points)), choices.dead_share)
        results, rows, reached = {}, [], []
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
            reached.append(k)
        if not reached:
            return [results[k] for k in range(len(points))]

        # Devices at the resistance corner, widths scaled to the rise in output impedance
        chosen, weights = switch_weights(rows, self.tables, choices, self.corners, frequencies[reached],
                                         self.lengths, self.merits)
        owners = np.array([[self.pump_of[switch.capacitor] == name for switch in rows[0]] for name in self.names],
                          dtype=float)
        ssl = np.array([firsts[k].ssl_resistances for k in reached])
        resistivities = np.array([[choice[3] for choice in row] for row in chosen])
        _, widths, rises = self.switch_scales(linear, weights, owners, ssl, capacitances[reached],
                                              frequencies[reached], resistivities)
        sized_of, typical = {}, {}
        for r, k in enumerate(reached):
            sized_of[k] = tuple(SizedSwitch(switch, self.pump_of[switch.capacitor], *chosen[r][i], float(widths[r, i]))
                                for i, switch in enumerate(rows[r]))
            typical[k] = corner_resistances(sized_of[k], self.tables, choices.typical_corner)

        # Input capacitors at the point with its switches, then the point with both capacitors
        live = reached
        gates_typical = {k: gate_capacitance(sized_of[k], self.tables, choices.typical_corner, choices) for k in live}
        quiescent = [self.quiescent_power(gates_typical[k], choices.typical_corner, frequencies[k]) for k in live]
        outputs = [ripple_capacitance(choices, firsts[k].load_current, frequencies[k], capacitances[k], pair, limit)
                   for k in live]
        arguments = (linear, self.pumps, pair, load, capacitances[live], frequencies[live], choices.alpha)
        seconds = losses.full_points(*arguments, held[live], [typical[k] for k in live], outputs, quiescent,
                                     choices.dead_share)
        inputs = {}
        for k, second in zip(live, seconds):
            if isinstance(second, losses.LossError):
                results[k] = second
                continue
            inputs[k] = tuple(input_capacitance(current, power, frequencies[k], choices.input_loss_share)
                              for current, power in zip(second.port_currents, second.input_powers))
        outputs = [ripple_capacitance(choices, second.load_current, frequencies[k], capacitances[k], pair, limit)
                   if k in inputs else 10 * capacitances[k] for k, second in zip(live, seconds)]
        finals = losses.full_points(*arguments, [inputs.get(k, held[k]) for k in live], [typical[k] for k in live],
                                    outputs, quiescent, choices.dead_share)
        for r, (k, point, power, c_out) in enumerate(zip(live, finals, quiescent, outputs)):
            if k in results:
                continue
            if isinstance(point, losses.LossError):
                results[k] = point
                continue
            sized = sized_of[k]
            results[k] = Evaluation(
                pair, chain, float(capacitances[k]), float(frequencies[k]), point, sized, inputs[k], float(c_out),
                tuple(typical[k].tolist()), float(rises[r]), gates_typical[k],
                gate_capacitance(sized, self.tables, choices.energy_corner, choices),
                switch_leakage(sized, self.tables, choices.energy_corner, self.corners[choices.energy_corner].vdd),
                power)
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
        """The stage order of least power short of the sources' available power, switch gate power added, at a pair."""
        scored, errors = [], []
        orders = list(itertools.permutations(self.topology.chain))
        for chain in orders:
            try:
                evaluation = self.evaluate(pair, capacitance, frequency, chain)
            except losses.LossError as error:
                errors.append(error)
                continue
            point = evaluation.point
            cost = (sum(point.available_powers) - point.output_power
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
# Predictions at the corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    corner: str
    capacitance: float
    alpha: float
    point: object                       # FullPoint, or the LossError where none is reached
    ripple: float
    quiescent_power: float              # at quiescent_frequency
    rows: dict                          # row: (figure in the row's unit, min, max, met or None without a row)


def mim_scale(choices, side, cap):
    """Capacitance of a square cap_mim_m3_1 plate at a capacitor corner, over its typical value."""
    densities = {name: (area, edge) for name, area, edge in choices.mim_corners}
    if cap not in densities:
        raise SizingError(f"no cap_mim_m3_1 densities for the {cap} capacitor corner")
    (area, edge), (typical_area, typical_edge) = densities[cap], densities["typical"]
    return (area * side * side + 4 * edge * side) / (typical_area * side * side + 4 * typical_edge * side)


def predict(designer, design):
    """The figure of every row that the tool predicts, at each corner of the specification.

    Each corner takes its capacitor corner for C, its device tables for the
    switches and its VDD for the quiescent power. The plate and wiring
    capacitance alpha C has no corner in the kit, so it is held and alpha
    moves inversely with C. C_IN, C_OUT, f and the switch node voltages are
    held at their typical values.
    """
    choices = designer.choices
    _, linear = designer.network(design.pair, design.chain)
    side = mim_side(design.capacitance, choices)
    limits = designer.limits
    found = []
    for name, corner in designer.corners.items():
        capacitance = design.capacitance * mim_scale(choices, side, corner.cap)
        alpha = choices.alpha * design.capacitance / capacitance
        gates = gate_capacitance(design.switches, designer.tables, name, choices)
        operating = designer.quiescent_power(gates, name, design.frequency)
        quiescent = designer.quiescent_power(gates, name, choices.quiescent_frequency)
        point, = losses.full_points(linear, designer.pumps, design.pair, designer.topology.load_resistance,
                                    [capacitance], [design.frequency], alpha, [design.input_capacitances],
                                    [corner_resistances(design.switches, designer.tables, name)],
                                    [design.output_capacitance], [operating], choices.dead_share)
        figures = {"p_q": quiescent * 1e6}
        ripple_figure = float("nan")
        if not isinstance(point, losses.LossError):
            ripple_figure = point.ripple
            figures |= {"eta_e2e": point.end_to_end_efficiency, "pce": point.conversion_efficiency,
                        "ripple": ripple_figure * 1e3}
            figures |= {f"r_in_{pump}": r / 1e3 for pump, r in zip(designer.names, point.input_resistances)}
        rows = {}
        for row, figure in figures.items():
            low, high = limits.get(row, (None, None))
            met = None if row not in limits else (low is None or figure >= low) and (high is None or figure <= high)
            rows[row] = (figure, low, high, met)
        found.append(Prediction(name, capacitance, alpha, point, ripple_figure, quiescent, rows))
    return found


# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------

@dataclass
class Sizing:
    reference: tuple                    # (C, f) of the impedance rule
    chain: tuple
    chain_scores: list                  # (power short of the available power with gate power, chain)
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
    budget: list                        # (line, budget, estimate at ff_hot in F, source)
    budget_power: float                 # P_Q estimate at ff_hot and quiescent_frequency
    mim_side: float
    plate_alpha: float
    pair_table: list                    # (pair, output power, input resistances, in window)
    frequency_sweep: list               # (f, losses, quiescent power, end-to-end efficiency) at the design pair
    predictions: list                   # Prediction at each corner of the specification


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
    c_out = design.output_capacitance
    designed_ripple = design.point.ripple

    # Quiescent estimate at ff_hot and the specification's frequency
    budget = [("switch gates with boost capacitors", choices.switch_budget, design.gate_capacitance_hot, "sized")]
    budget += [(line, allowed, estimate, source) for line, allowed, estimate, source in choices.budget_lines]
    budget_power = designer.quiescent_power(design.gate_capacitance_hot, choices.energy_corner,
                                            choices.quiescent_frequency)
    predictions = predict(designer, design)
    progress("rows predicted at " + ", ".join(prediction.corner for prediction in predictions))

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
                  mim_side(capacitance, choices), plate_alpha(capacitance, choices), pair_table, sweep, predictions)
