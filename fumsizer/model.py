# ----------------------------------------------------------------------------
# model.py    Pseudo-static model of the dual-input harvester
# ----------------------------------------------------------------------------
"""Pseudo-static model of the stacked charge pumps, as published.

Equations are numbered as in "A Switched Capacitor Multiple Input Single
Output Energy Harvester (Solar + Piezo) Achieving 74.6% Efficiency With
Simultaneous MPPT", Section II (eq. 1 to 21) and Section V (eq. 22 to 24).
Only charge redistribution loss is modelled. Ports are numbered from 1 in
messages, as CR_1 and CR_2 are in the paper. Units are volts, ohms, amperes,
watts, farads and hertz throughout.
"""

import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

import numpy as np


class ModelError(ValueError):
    """The input lies outside what the model describes."""


class PullDownError(ModelError):
    """A pump pulls its stack down, its port load resistance being negative."""

    def __init__(self, port, detail):
        super().__init__(f"port {port}: {detail}")
        self.port = port
        self.detail = detail


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ModelError(f"{name} must be positive, got {value!r}")
    return number


def _ports(name, values, count=None):
    try:
        values = tuple(values)
    except TypeError:
        raise ModelError(f"{name} is not a sequence: {values!r}")
    if not values:
        raise ModelError(f"{name} is empty")
    if count is not None and len(values) != count:
        raise ModelError(f"{name} holds {len(values)} entries for {count} ports")
    return values


def _sources(sources):
    sources = _ports("sources", sources)
    for port, source in enumerate(sources, start=1):
        if not isinstance(source, Source):
            raise ModelError(f"port {port}: not a Source: {source!r}")
    return sources


# ----------------------------------------------------------------------------
# Sources and pump resistance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Source:
    """Thevenin source of one port."""

    open_circuit: float
    resistance: float

    def __post_init__(self):
        _positive("open-circuit voltage", self.open_circuit)
        _positive("source resistance", self.resistance)

    @property
    def available_power(self):
        """Power into a matched load, V^2 / (4 R)."""
        return float(self.open_circuit) ** 2 / (4 * float(self.resistance))


def pump_resistance_from_multipliers(multipliers, capacitance, frequency):
    """R_CP of eq. 3, the sum of a_i^2 / (C f_SW) over the charge multipliers.

    The result is exact when every argument is a Fraction or an integer.
    """
    if isinstance(multipliers, (str, bytes)):
        raise ModelError(f"charge multipliers are not a sequence of numbers: {multipliers!r}")
    multipliers = _ports("charge multipliers", multipliers)
    for index, value in enumerate(multipliers, start=1):
        _number(f"charge multiplier {index}", value)
    squares = sum(value * value for value in multipliers)
    if squares == 0:
        raise ModelError("charge multipliers are all zero")
    return pump_resistance_from_ratio(squares, capacitance, frequency)


def pump_resistance_from_ratio(ratio, capacitance, frequency):
    """R_CP of eq. 9, CR / (C f_SW).

    This holds for the series-parallel pump only, whose sum of squared charge
    multipliers equals its conversion ratio (eq. 4).
    """
    _positive("conversion ratio", ratio)
    _positive("capacitance", capacitance)
    _positive("frequency", frequency)
    return ratio / (capacitance * frequency)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def _thevenin_current(ratio, v_in, r_source, r_cp, r_load):
    # Eq. 10 to 15 rearranged, each pump being CR V_IN behind R_CP + CR^2 R_SOURCE
    voltage = sum(ratio[k] * v_in[k] for k in range(len(ratio)))
    resistance = sum(r_cp[k] + ratio[k] ** 2 * r_source[k] for k in range(len(ratio)))
    return voltage / (r_load + resistance)


@dataclass(frozen=True)
class OperatingPoint:
    """Figures at one set of ratios, with one tuple entry a port."""

    ratios:                 tuple
    pump_resistances:       tuple
    load_resistance:        float
    load_current:           float
    output_voltage:         float
    port_output_voltages:   tuple
    port_load_resistances:  tuple
    input_resistances:      tuple
    output_power:           float
    summed_output_voltage:  float
    input_powers:           tuple
    available_powers:       tuple
    quiescent_power:        float
    conversion_efficiency:  float
    end_to_end_efficiency:  float


def operating_point(ratios, sources, load_resistance, pump_resistances,
                    quiescent_power=0.0):
    """Steady state of the stacked pumps at the given conversion ratios.

    output_power is eq. 16 and summed_output_voltage is eq. 19, both
    evaluated term by term. Efficiencies are in percent. A port whose R_L of
    eq. 14 or 15 is negative raises PullDownError.
    """
    sources = _sources(sources)
    ratios = _ports("ratios", ratios, len(sources))
    pump_resistances = _ports("pump resistances", pump_resistances, len(sources))
    ratio = [_positive(f"port {k}: conversion ratio", r) for k, r in enumerate(ratios, 1)]
    r_cp = [_positive(f"port {k}: pump resistance", r)
            for k, r in enumerate(pump_resistances, 1)]
    r_load = _positive("load resistance", load_resistance)
    p_q = _number("quiescent power", quiescent_power)
    if p_q < 0:
        raise ModelError(f"quiescent power must not be negative, got {quiescent_power!r}")
    v_in = [float(s.open_circuit) for s in sources]
    r_source = [float(s.resistance) for s in sources]
    ports = range(len(sources))

    # Load current
    thevenin_voltage = [ratio[k] * v_in[k] for k in ports]
    thevenin_resistance = [r_cp[k] + ratio[k] ** 2 * r_source[k] for k in ports]
    current = _thevenin_current(ratio, v_in, r_source, r_cp, r_load)

    # Port load resistance, eq. 14 and 15
    port_load = [v_in[k] * ratio[k] / current - r_cp[k] - ratio[k] ** 2 * r_source[k]
                 for k in ports]
    for k in ports:
        if port_load[k] < 0:
            raise PullDownError(
                k + 1,
                f"R_L = {port_load[k]:.6g} ohm is negative, the pump pulls its "
                f"stack down (CR V_IN = {thevenin_voltage[k]:.6g} V cannot drive "
                f"{current:.6g} A through {thevenin_resistance[k]:.6g} ohm)")

    # Input resistance, eq. 12 and 13
    input_resistance = [(r_cp[k] + port_load[k]) / ratio[k] ** 2 for k in ports]

    # Output power and voltage, eq. 16 and 19
    denominator = [r_cp[k] + port_load[k] + ratio[k] ** 2 * r_source[k] for k in ports]
    output_power = sum(port_load[k] * thevenin_voltage[k] ** 2 / denominator[k] ** 2
                       for k in ports)
    summed_voltage = sum(port_load[k] * thevenin_voltage[k] / denominator[k] for k in ports)

    # Port powers
    port_current = [ratio[k] * current for k in ports]
    port_voltage = [v_in[k] - port_current[k] * r_source[k] for k in ports]
    input_power = [port_voltage[k] * port_current[k] for k in ports]
    available = [s.available_power for s in sources]

    # Efficiency, eq. 22 and 24
    conversion = 100 * output_power / (sum(input_power) + p_q)
    end_to_end = 100 * output_power / (sum(available) + p_q)

    return OperatingPoint(
        ratios=ratios,
        pump_resistances=tuple(r_cp),
        load_resistance=r_load,
        load_current=current,
        output_voltage=current * r_load,
        port_output_voltages=tuple(current * r for r in port_load),
        port_load_resistances=tuple(port_load),
        input_resistances=tuple(input_resistance),
        output_power=output_power,
        summed_output_voltage=summed_voltage,
        input_powers=tuple(input_power),
        available_powers=tuple(available),
        quiescent_power=p_q,
        conversion_efficiency=conversion,
        end_to_end_efficiency=end_to_end,
    )


def series_parallel_point(ratios, sources, load_resistance, capacitance, frequency,
                          quiescent_power=0.0):
    """Operating point with R_CP of each port from eq. 9."""
    ratios = _ports("ratios", ratios)
    r_cp = [pump_resistance_from_ratio(r, capacitance, frequency) for r in ratios]
    return operating_point(ratios, sources, load_resistance, r_cp, quiescent_power)


# ----------------------------------------------------------------------------
# Continuous optimum
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Optimum:
    """Continuous optimum of eq. 17 and 18 and the load current there."""

    ratios:        tuple
    load_current:  float
    iterations:    int


def optimal_ratios(sources, load_resistance, capacitance, frequency,
                   tolerance=1e-12, iterations=200):
    """Iterate eq. 17 and 18 on I_L from CR = 1 at every port.

    One iteration takes I_L at the present ratios, with R_CP from eq. 9, and
    gives the next ratios. The iteration converges when every ratio changes
    by less than tolerance relative to its new value.
    """
    sources = _sources(sources)
    r_load = _positive("load resistance", load_resistance)
    conductance = _positive("capacitance", capacitance) * _positive("frequency", frequency)
    _positive("tolerance", tolerance)
    if isinstance(iterations, bool) or not isinstance(iterations, numbers.Integral):
        raise ModelError(f"iterations is not an integer: {iterations!r}")
    if iterations < 1:
        raise ModelError(f"iterations must be at least 1, got {iterations!r}")

    v_in = [float(s.open_circuit) for s in sources]
    r_source = [float(s.resistance) for s in sources]

    # I_L alone, since a pump may pull its stack down at a pair on the way
    def load_current(ratio):
        return _thevenin_current(ratio, v_in, r_source,
                                 [r / conductance for r in ratio], r_load)

    ratio = [1.0] * len(sources)
    for count in range(1, iterations + 1):
        current = load_current(ratio)

        # Eq. 17 and 18
        update = []
        for k in range(len(sources)):
            value = (v_in[k] - current / conductance) / (2 * current * r_source[k])

            # The iterated I_L never exceeds the optimum's, so a ratio that is not
            # positive here means the optimum lies at CR = 0 for this port.
            if value <= 0:
                raise ModelError(
                    f"port {k + 1}: optimal ratio {value:.6g} is not positive, the "
                    f"source of {v_in[k]:.6g} V cannot feed I_L = {current:.6g} A through "
                    f"1/(C f) = {1 / conductance:.6g} ohm")
            update.append(value)

        settled = all(abs(new - old) < tolerance * new for new, old in zip(update, ratio))
        ratio = update
        if settled:
            return Optimum(ratios=tuple(ratio), load_current=load_current(ratio),
                           iterations=count)

    raise ModelError(f"eq. 17 and 18 did not converge to {tolerance:g} "
                     f"in {iterations} iterations, last ratios {ratio}")


# ----------------------------------------------------------------------------
# Available ratios
# ----------------------------------------------------------------------------

def _exact(value):
    if isinstance(value, numbers.Rational):
        return Fraction(value)
    return Fraction(float(value))


def round_to_available(value, available):
    """The available ratio nearest to value; a value midway takes the lower.

    The order of available does not matter.
    """
    _positive("ratio", value)
    target = _exact(value)
    available = _ports("available ratios", available)
    for ratio in available:
        _positive("available ratio", ratio)
    return min(available, key=lambda ratio: (abs(_exact(ratio) - target), _exact(ratio)))


def power_table(sources, load_resistance, capacitance, frequency, available_per_port):
    """P_OUT of eq. 16, with R_CP of eq. 9, at every pair of available ratios.

    Returns (table, rows, columns): rows are the ratios of port 1, columns
    those of port 2. The table is a masked array, marked at each pair where
    a pump pulls its stack down. A marked entry holds NaN and the mask is
    kept whole even when no pair is marked. A table with every pair marked
    raises ModelError.
    """
    sources = _sources(sources)
    if len(sources) != 2:
        raise ModelError(f"a power table needs two ports, got {len(sources)}")
    available_per_port = _ports("available ratios per port", available_per_port, 2)
    rows = _ports("available ratios of port 1", available_per_port[0])
    columns = _ports("available ratios of port 2", available_per_port[1])
    values = np.full((len(rows), len(columns)), np.nan)
    marked = np.zeros(values.shape, dtype=bool)
    for i, row in enumerate(rows):
        for j, column in enumerate(columns):
            try:
                values[i, j] = series_parallel_point((row, column), sources, load_resistance,
                                                     capacitance, frequency).output_power
            except PullDownError:
                marked[i, j] = True
    if marked.all():
        raise ModelError(f"no pair of the power table has a value, a pump pulls its "
                         f"stack down at all {marked.size} pairs")
    return np.ma.masked_array(values, mask=marked, shrink=False), rows, columns


def peak(table, rows, columns):
    """The (row ratio, column ratio) at which the table is greatest.

    Masked entries are marked pairs and are passed over. An entry that is
    not masked must be finite, and at least one entry must be unmasked.
    """
    try:
        values = np.asarray(np.ma.getdata(table), dtype=float)
        marked = np.asarray(np.ma.getmaskarray(table), dtype=bool)
    except (TypeError, ValueError) as error:
        raise ModelError(f"table is not an array of numbers: {error}")
    rows = tuple(rows)
    columns = tuple(columns)
    if values.ndim != 2:
        raise ModelError(f"table has {values.ndim} dimensions, two are needed")
    if values.size == 0:
        raise ModelError("table is empty")
    if values.shape != (len(rows), len(columns)):
        raise ModelError(f"table of shape {values.shape} does not match "
                         f"{len(rows)} row and {len(columns)} column ratios")
    valued = ~marked
    garbled = valued & ~np.isfinite(values)
    if garbled.any():
        i, j = np.argwhere(garbled)[0]
        raise ModelError(f"table holds a value that is NaN or not finite at "
                         f"({rows[i]}, {columns[j]}): {values[i, j]}")
    if not valued.any():
        raise ModelError(f"every pair of the table is marked, none of the "
                         f"{values.size} has a value")
    greatest = values[valued].max()
    places = np.argwhere(valued & (values == greatest))
    if len(places) > 1:
        pairs = ", ".join(f"({rows[i]}, {columns[j]})" for i, j in places)
        raise ModelError(f"peak is not decided, {len(places)} pairs share the "
                         f"greatest value {greatest:.6g}: {pairs}")
    i, j = places[0]
    return rows[i], columns[j]


def optimal_pair(sources, load_resistance, capacitance, frequency, available_per_port,
                 tolerance=1e-12, iterations=200):
    """The continuous optimum rounded to the available ratios of each port.

    Rounding each port alone need not give the peak of power_table.
    """
    sources = _sources(sources)
    available_per_port = _ports("available ratios per port", available_per_port,
                                len(sources))
    optimum = optimal_ratios(sources, load_resistance, capacitance, frequency,
                             tolerance, iterations)
    return tuple(round_to_available(value, available)
                 for value, available in zip(optimum.ratios, available_per_port))
