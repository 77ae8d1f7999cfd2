# ----------------------------------------------------------------------------
# test_periodic.py    Periodic steady state against hand calculations
# ----------------------------------------------------------------------------

import math
from fractions import Fraction as F
from pathlib import Path

import numpy as np
import pytest

from fumsizer import losses, model, periodic, topology

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def network_of(path, ratios):
    description = topology.read(path)
    found = [{c.ratio: c for c in pump.configurations()} for pump in description.pumps]
    network = topology.block_network(description, [f[F(r)] for f, r in zip(found, ratios)])
    return description, network, losses.NetworkModel(network, [pump.name for pump in description.pumps])


# Capacitance of each terminal over C in the hand cases. It moves their
# figures by up to 2e-5, at the slowest phases, where the terminals float
# through each dead time far from their settled voltage.
NODE_SHARE = 1e-6
HAND = 5e-5


def stiff(linear, capacitance, frequency, resistance, ports, output, alpha=0.0, dead_share=0.0):
    switches = len(linear.circuit.switches)
    values = periodic.Values(np.array([capacitance]), np.array([frequency]), np.array([alpha]),
                             np.full((1, switches), resistance), port_voltages=np.array([ports]),
                             output_voltage=np.array([output]), dead_share=dead_share, node_share=NODE_SHARE)
    return periodic.steady(linear.circuit, values)


# ----------------------------------------------------------------------------
# One capacitor, port to output
# ----------------------------------------------------------------------------

# The capacitor charges across the port through two switches of R, so
# tau = 2 R C in both phases, for t = T/2 - d. With e = exp(-t / tau) its
# voltage ends the charge phase at a = V_IN + (b - V_IN) e and the discharge
# phase at b = V_OUT + (a - V_OUT) e, so the charge a cycle is
# C (a - b) = C (V_IN - V_OUT) (1 - e)^2 / (1 - e^2) and
# R_OUT = (1 + e) / ((1 - e) f C). It is 1 / (f C) when the phases settle
# and 2 R / (T/2) x T = 8 R for slow ones, where the root sum of squares
# of the two limits would give sqrt(1 / (f C)^2 + (8 R)^2).
CAPACITANCE, FREQUENCY = 100e-12, 1e6


def one_capacitor_resistance(resistance, dead_share):
    t = (0.5 - dead_share) / FREQUENCY
    e = math.exp(-t / (2 * resistance * CAPACITANCE))
    return (1 + e) / ((1 - e) * FREQUENCY * CAPACITANCE)


@pytest.mark.parametrize("resistance, dead_share", [(10.0, 0.0), (500.0, 0.0), (2.5e3, 0.005), (50e3, 0.005)])
def test_one_capacitor_output_resistance_by_hand(resistance, dead_share):
    _, _, linear = network_of(CASES / "topology_one_capacitor.toml", ["1"])
    found = losses.output_resistances(linear, [CAPACITANCE], [FREQUENCY], [[resistance] * 4], [[0.5]], dead_share,
                                      NODE_SHARE)
    assert found[0] == pytest.approx(one_capacitor_resistance(resistance, dead_share), rel=HAND)


def test_one_capacitor_current_by_hand():
    _, _, linear = network_of(CASES / "topology_one_capacitor.toml", ["1"])
    state = stiff(linear, CAPACITANCE, FREQUENCY, 2.5e3, [0.5], 0.4)
    expected = 0.1 / one_capacitor_resistance(2.5e3, 0.0)
    assert state.output_current[0] == pytest.approx(expected, rel=HAND)
    assert state.port_currents[0, 0] == pytest.approx(expected, rel=HAND)


# Where 8 R, the slow-phase limit, is 0.4 / (f C), R C = T/20 and
# e = exp(-5), so the switches add 1.35 percent to R_OUT. The root sum of
# squares of the two limits adds 7.7 percent, nearly six times as much.
def test_root_sum_of_squares_overstates_the_switches():
    _, _, linear = network_of(CASES / "topology_one_capacitor.toml", ["1"])
    resistance = 0.05 / (FREQUENCY * CAPACITANCE)
    found = losses.output_resistances(linear, [CAPACITANCE], [FREQUENCY], [[resistance] * 4], [[0.5]], 0.0,
                                      NODE_SHARE)[0]
    slow = 1 / (FREQUENCY * CAPACITANCE)
    assert found / slow - 1 == pytest.approx(2 * math.exp(-5) / (1 - math.exp(-5)), rel=1e-4)
    assert math.hypot(slow, 8 * resistance) / slow - 1 == pytest.approx(0.0770, abs=1e-4)


# ----------------------------------------------------------------------------
# Plate charge of one chain, with ripple
# ----------------------------------------------------------------------------

# s1 charges across the solar port and p1 across the piezo port; in the
# discharge phase p1 sits on s1. With settled phases and the output held at
# V_OUT, p1 ends the discharge phase at y = V_P - q_L / C and s1 at
# x = V_S - (q_L + alpha C x) / C, since the plate of p1, lifted to x, draws
# alpha C x up through s1. With x + y = V_OUT,
#   x = (V_S - V_P + V_OUT) / (2 + alpha)
# For V_S = 0.3 V, V_P = 0.9 V, V_OUT = 1.08 V, C = 100 pF and alpha = 0.008:
#   x = 0.239044 V, q_L = 5.9044 pC, solar charge q_L + 0.8 pF x = 6.0956 pC.
# The plate step is x, a fifth under the 0.3 V that the port voltage alone gives.
def test_plate_charge_of_one_chain_with_ripple():
    _, _, linear = network_of(CASES / "topology_two_singles.toml", ["1", "1"])
    resistance = 1e-3 / (FREQUENCY * CAPACITANCE)
    state = stiff(linear, CAPACITANCE, FREQUENCY, resistance, [0.3, 0.9], 1.08, alpha=0.008)
    x = (0.3 - 0.9 + 1.08) / 2.008
    load = (x + 0.9 - 1.08) * CAPACITANCE
    assert state.output_current[0] / FREQUENCY == pytest.approx(load, rel=1e-4)
    assert state.port_currents[0, 0] / FREQUENCY == pytest.approx(load + 0.008 * CAPACITANCE * x, rel=1e-4)
    assert state.port_currents[0, 1] / FREQUENCY == pytest.approx(load, rel=1e-4)
    bottom = linear.circuit.index["p1.minus"]
    step = state.phase_ends["discharge"][0, bottom] - state.phase_ends["charge"][0, bottom]
    assert step == pytest.approx(x, rel=1e-4)


# ----------------------------------------------------------------------------
# Published model
# ----------------------------------------------------------------------------

# With no plates, settled phases and input and output capacitors a thousand
# times C, the ports and output hardly ripple and the full model is the
# published one. The terminals keep a millionth of C here; a smaller share
# loses digits in the slow modes of the sources and the load.
def test_full_point_without_losses_is_the_published_model():
    description, network, linear = network_of(ROOT / "topologies" / "solar_piezo.toml", ["2", "4/3"])
    capacitance, frequency = 50e-12, 1e6
    point, = losses.full_points(linear, description.pumps, (F(2), F(4, 3)), 250e3, [capacitance], [frequency], 0.0,
                                [[1e3 * capacitance] * 2], losses.ideal_resistances(linear, [capacitance], [frequency]),
                                [1e3 * capacitance], [0.0], dead_share=0.0, node_share=1e-6)
    sources = [model.Source(p.open_circuit, p.resistance) for p in description.pumps]
    published = model.series_parallel_point((F(2), F(4, 3)), sources, 250e3, capacitance, frequency)
    assert point.load_current == pytest.approx(published.load_current, rel=5e-4)
    assert point.input_resistances == pytest.approx(published.input_resistances, rel=5e-4)
    assert point.charge_ratios == pytest.approx((2, 4 / 3), rel=5e-4)
    assert point.output_resistance == pytest.approx(sum(point.ssl_resistances), rel=5e-4)


# ----------------------------------------------------------------------------
# Inputs that have no steady state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [0.0, -1.0, math.nan, math.inf])
def test_switch_resistance_not_positive_fails(resistance):
    _, _, linear = network_of(CASES / "topology_one_capacitor.toml", ["1"])
    with pytest.raises(periodic.PeriodicError, match="switch resistance is not a positive number"):
        stiff(linear, CAPACITANCE, FREQUENCY, resistance, [0.5], 0.4)


def test_port_without_capacitance_fails():
    description, network, linear = network_of(CASES / "topology_one_capacitor.toml", ["1"])
    found = losses.full_points(linear, description.pumps, (F(1),), 250e3, [CAPACITANCE], [FREQUENCY], 0.0, [[0.0]],
                               [[1e3] * 4], [1e-9], [0.0])
    assert isinstance(found[0], losses.LossError)
    assert "a node has no capacitance to hold it" in str(found[0])


# A terminal of capacitor "port" of pump "plus" and the port of pump "plus"
# would share the node port.plus
def test_terminal_and_port_of_one_name_fail():
    description = topology.read(CASES / "transient_port_clash.toml")
    found = [{c.ratio: c for c in pump.configurations()} for pump in description.pumps]
    network = topology.block_network(description, [f[F(1)] for f in found])
    with pytest.raises(periodic.PeriodicError, match="node port.plus stands for both a capacitor terminal and a port"):
        losses.NetworkModel(network, [pump.name for pump in description.pumps])


# Terminals of a hundred-millionth of C behind switches of a thousandth of
# 1 / (C f) make the fastest mode 1e11 times the rate of one a period
def test_too_stiff_a_circuit_fails():
    _, _, linear = network_of(CASES / "topology_two_singles.toml", ["1", "1"])
    values = periodic.Values(np.array([CAPACITANCE]), np.array([FREQUENCY]), np.array([0.0]),
                             np.full((1, len(linear.circuit.switches)), 1e-3 / (CAPACITANCE * FREQUENCY)),
                             port_voltages=np.array([[0.3, 0.9]]), output_voltage=np.array([1.1]), node_share=1e-8)
    with pytest.raises(periodic.PeriodicError, match="too stiff to solve"):
        periodic.steady(linear.circuit, values)


def test_port_outside_the_circuit_fails():
    _, network, linear = network_of(CASES / "topology_two_singles.toml", ["1", "1"])
    with pytest.raises(periodic.PeriodicError, match="port piezo is not among solar"):
        periodic.Circuit(network, linear.exact_multipliers, ["solar"])
