# ----------------------------------------------------------------------------
# test_losses.py    Plate charge, switches and the full operating point
# ----------------------------------------------------------------------------

import math
from fractions import Fraction as F
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fumsizer import losses, model, topology

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def singles():
    description = topology.read(CASES / "topology_two_singles.toml")
    configurations = [description.pump(name).configurations()[0] for name in ("solar", "piezo")]
    return description, topology.block_network(description, configurations)


def proof_network(pair):
    description = topology.read(ROOT / "topologies" / "solar_piezo.toml")
    found = [{c.ratio: c for c in description.pump(name).configurations()} for name in ("solar", "piezo")]
    return description, topology.block_network(description, [found[0][F(pair[0])], found[1][F(pair[1])]])


# ----------------------------------------------------------------------------
# One chain worked by hand
# ----------------------------------------------------------------------------

# s1 charges across the solar port and p1 across the piezo port; in the
# discharge phase p1 sits on top of s1. The bottom plate of s1 stays at
# ground. The bottom plate of p1 rises from ground to the solar voltage Vs,
# so its substrate capacitance aC takes aC Vs up through s1, which the solar
# port refills once (ratio 1). The piezo port gives only the load charge.
# With Vs = 0.3 V, Vp = 0.9 V, aC = 0.8 pF, q_L = 6 pC and f = 1 MHz:
#   solar charge = 6 pC + 0.8 pF x 0.3 V = 6.24 pC, piezo charge = 6 pC,
#   plate loss = 0.8 pF x (0.3 V)^2 x 1 MHz = 72 nW.
VS, VP, PLATE, LOAD_CHARGE, FREQUENCY = 0.3, 0.9, 0.8e-12, 6e-12, 1e6


@pytest.mark.parametrize("bottom", ["minus", "plus"])
def test_plate_charge_of_one_chain(bottom):
    _, network = singles()
    nodes, voltages = losses.potentials(network, {"solar": VS, "piezo": VP})
    assert voltages == pytest.approx({"s1": VS, "p1": VP})
    steps = losses.plate_steps(network, nodes, bottom)
    assert steps == pytest.approx({"s1": 0.0, "p1": VS})
    flow = losses.plate_flow(network, LOAD_CHARGE, steps, PLATE, bottom)
    assert float(flow.ports["solar"]) == pytest.approx(6.24e-12, rel=1e-9)
    assert float(flow.ports["piezo"]) == pytest.approx(6e-12, rel=1e-9)
    assert losses.plate_loss(steps, PLATE, FREQUENCY) == pytest.approx(72e-9, rel=1e-9)


def test_turning_a_capacitor_over_keeps_the_plate_loss():
    _, network = proof_network(("8/3", "4/3"))
    nodes, _ = losses.potentials(network, {"solar": 0.3, "piezo": 0.9})
    under = losses.plate_steps(network, nodes, "minus")
    over = losses.plate_steps(network, nodes, "plus")
    assert under == pytest.approx(over)
    assert losses.plate_loss(under, PLATE, FREQUENCY) == pytest.approx(losses.plate_loss(over, PLATE, FREQUENCY))


def test_linear_model_matches_direct_solution():
    _, network = proof_network(("2", "4/3"))
    linear = losses.NetworkModel(network, ["solar", "piezo"])
    voltages = {"solar": 0.27, "piezo": 0.86}
    nodes, _ = losses.potentials(network, voltages)
    steps = losses.plate_steps(network, nodes)
    flow = losses.plate_flow(network, LOAD_CHARGE, steps, PLATE)
    charges = linear.port_charges(LOAD_CHARGE, [voltages["solar"], voltages["piezo"]], PLATE)
    assert charges == pytest.approx([float(flow.ports["solar"]), float(flow.ports["piezo"])], rel=1e-9)


# ----------------------------------------------------------------------------
# Switches and R_FSL of one stage
# ----------------------------------------------------------------------------

def test_switches_and_fsl_of_a_single_capacitor():
    # One capacitor charged across its port and discharged between two rails
    # has four switches carrying a = 1, so R_FSL = 2 x 4 x R = 8 R.
    description = topology.read(CASES / "topology_two_singles.toml")
    network = topology.pump_network(description, description.pump("solar").configurations()[0])
    nodes, _ = losses.potentials(network, {"solar": VS})
    found = losses.switches(network, nodes)
    assert sorted((s.phase, s.node) for s in found) == [
        ("charge", "gnd"), ("charge", "port.solar"), ("discharge", "gnd"), ("discharge", "out")]

    class Sized:
        def __init__(self, switch):
            self.switch, self.resistance = switch, 1e3

    assert losses.fsl_resistance([Sized(s) for s in found]) == pytest.approx(8e3)


# ----------------------------------------------------------------------------
# Full operating point
# ----------------------------------------------------------------------------

def test_full_point_without_losses_is_the_published_model():
    description, network = proof_network(("2", "4/3"))
    point = losses.full_point(network, description.pumps, (F(2), F(4, 3)), 250e3, 50e-12, 1e6, 0.0,
                              (float("inf"),) * 2, (0.0, 0.0))
    sources = [model.Source(p.open_circuit, p.resistance) for p in description.pumps]
    published = model.series_parallel_point((F(2), F(4, 3)), sources, 250e3, 50e-12, 1e6)
    assert point.load_current == pytest.approx(published.load_current, rel=1e-8)
    assert point.output_voltage == pytest.approx(1.599, rel=1e-3)
    assert point.input_resistances == pytest.approx((28.03e3, 115.1e3), rel=1e-3)
    assert point.charge_ratios == pytest.approx((2, 4 / 3), rel=1e-8)


def test_plate_charge_raises_the_lower_port_current():
    description, network = proof_network(("2", "4/3"))
    args = (network, description.pumps, (F(2), F(4, 3)), 250e3, 100e-12, 1e6)
    clean = losses.full_point(*args, 0.0, (float("inf"),) * 2, (0.0, 0.0))
    plated = losses.full_point(*args, 0.008, (float("inf"),) * 2, (0.0, 0.0))
    assert plated.charge_ratios[0] > clean.charge_ratios[0] + 0.1
    assert plated.input_resistances[0] < clean.input_resistances[0]
    assert plated.losses["bottom plate"] > 0


# ----------------------------------------------------------------------------
# Power balance
# ----------------------------------------------------------------------------

def one_port(ratio, coupling=0.0, squares=0.0):
    """A network model of one port, its plate maps given as numbers."""
    return SimpleNamespace(ratios=[ratio], coupling=[[coupling]], step_squares=[[squares]],
                           network=SimpleNamespace(label="one port"))


# Without plates and input capacitors one port of ratio 2 behind 22 kOhm at
# 0.64 V, into 250 kOhm with 10 kOhm of output resistance, carries
# I = 2 x 0.64 V / (4 x 22 kOhm + 260 kOhm) = 3.678 uA, and its port sits at
# 0.64 V - 2 x 3.678 uA x 22 kOhm = 0.4782 V.
def test_balance_of_one_port_by_hand():
    current, voltages, currents, plate, inputs, reasons = losses.balance(
        one_port(2), [0.64], [22e3], [[math.inf]], 250e3, [1e6], [0.0], [10e3])
    assert reasons == [None]
    assert current[0] == pytest.approx(3.67816e-6, rel=1e-5)
    assert voltages[0] == pytest.approx([0.47816], rel=1e-5)
    assert currents[0] == pytest.approx([2 * 3.67816e-6], rel=1e-5)
    assert plate[0] == 0 and inputs[0] == 0


def test_balance_keeps_points_apart():
    current, _, _, _, _, reasons = losses.balance(
        one_port(2), [0.64], [22e3], [[math.inf], [math.inf]], 250e3, [1e6, 1e6], [0.0, 0.0], [10e3, 20e3])
    assert reasons == [None, None]
    assert current.tolist() == pytest.approx([1.28 / 348e3, 1.28 / 358e3], rel=1e-12)


# A plate of 50 pF stepping by the whole port voltage takes 20 uW at no load,
# more than the port can give at any current. The last case is synthetic: a
# negative sum of squared steps, which no network has, is the only way found
# to reach a root whose port voltage is positive and whose port current is not.
@pytest.mark.parametrize("model, plate, reason", [
    (one_port(1, 0.0, 1.0), 50e-12, "the losses exceed the power drawn at every load current"),
    (one_port(0.5, -1.5, -2.0), 1e-12, "a port delivers no current"),
])
def test_balance_without_an_operating_point_fails(model, plate, reason):
    current, _, _, _, _, reasons = losses.balance(model, [0.64], [22e3], [[math.inf]], 250e3, [1e6], [plate], [0.0])
    assert reasons[0].startswith(reason)
    assert math.isnan(current[0])


# A plate current at no load, drawn through a 1 pF input capacitor, costs
# more than the port gives at every load current, and both roots of the
# balance lie at or below zero. A coupling of -1 / (22 kOhm x 1 uS) makes
# the port's linear system singular.
@pytest.mark.parametrize("model, input_capacitance, reason", [
    (one_port(0.5, 1.0, 0.5), 1e-12, "no load current above zero balances the power"),
    (one_port(1, -1 / (22e3 * 1e-6)), math.inf, "the plate charge leaves the port voltages undetermined"),
])
def test_balance_without_a_positive_root_fails(model, input_capacitance, reason):
    current, _, _, _, _, reasons = losses.balance(model, [0.64], [22e3], [[input_capacitance]], 250e3, [1e6],
                                                  [1e-12], [0.0])
    assert reasons == [reason]
    assert math.isnan(current[0])


def test_port_collapsing_fails():
    description, network = proof_network(("8/3", "4/3"))
    with pytest.raises(losses.LossError, match="a port collapses below 0 V"):
        losses.full_point(network, description.pumps, (F(8, 3), F(4, 3)), 250e3, 50e-12, 0.5e6, 0.2,
                          (math.inf,) * 2, (0.0, 0.0))


def damped_iteration(description, network, pair, capacitance, frequency, alpha, input_capacitances, fsl):
    """Output voltage and port voltages by the damped fixed-point iteration, a second computation."""
    linear = losses.NetworkModel(network, ["solar", "piezo"])
    pumps = description.pumps
    ssl = [sum(linear.multipliers.get(c, 0.0) ** 2 for stage in pump.stages for c in stage.capacitors)
           / (capacitance * frequency) for pump in pumps]
    output_resistance = sum(math.hypot(a, b) for a, b in zip(ssl, fsl))
    open_circuit = np.array([pump.open_circuit for pump in pumps])
    source = np.array([pump.resistance for pump in pumps])
    plate = alpha * capacitance
    port_voltages = open_circuit / 2
    output_voltage = float(np.dot(linear.ratios, port_voltages)) / 2
    for _ in range(400):
        load_current = output_voltage / 250e3
        currents = linear.port_charges(load_current / frequency, port_voltages, plate) * frequency
        steps = linear.plate_steps(port_voltages)
        drawn_down = open_circuit - currents * source
        assert np.all(currents > 0) and np.all(drawn_down > 0), "the iteration left the operating region"
        inputs = sum(i * i / (2 * c * frequency) for i, c in zip(currents, input_capacitances))
        net = float(np.dot(port_voltages, currents)) - plate * float(np.dot(steps, steps)) * frequency - inputs
        output_voltage = 0.5 * (output_voltage + net / load_current - load_current * output_resistance)
        port_voltages = 0.5 * (port_voltages + drawn_down)
    return output_voltage, port_voltages


@pytest.mark.parametrize("pair", [("2", "4/3"), ("8/3", "4/3"), ("1", "5/3")])
def test_full_point_agrees_with_a_damped_iteration(pair):
    description, network = proof_network(pair)
    arguments = (125e-12, 758e3, 0.008, (1.18e-9, 203e-12), (3e3, 20e3))
    point = losses.full_point(network, description.pumps, tuple(F(r) for r in pair), 250e3, *arguments)
    output_voltage, port_voltages = damped_iteration(description, network, pair, *arguments)
    assert point.output_voltage == pytest.approx(output_voltage, rel=1e-9)
    assert point.port_voltages == pytest.approx(tuple(port_voltages), rel=1e-9)


# At (10/3, 5/3) the damped iteration, started from half the open-circuit
# stack, drives the solar port below 0 V on its way, while the operating
# point exists; the balance finds it.
def test_full_point_where_the_damped_iteration_fails():
    description, network = proof_network(("10/3", "5/3"))
    arguments = (125e-12, 758e3, 0.008, (1.18e-9, 203e-12), (3e3, 20e3))
    with pytest.raises(AssertionError, match="left the operating region"):
        damped_iteration(description, network, ("10/3", "5/3"), *arguments)
    point = losses.full_point(network, description.pumps, (F(10, 3), F(5, 3)), 250e3, *arguments)
    assert min(point.port_voltages) > 0 and min(point.port_currents) > 0
    source = [pump.resistance for pump in description.pumps]
    for k, pump in enumerate(description.pumps):
        assert point.port_voltages[k] == pytest.approx(pump.open_circuit - point.port_currents[k] * source[k], rel=1e-9)


@pytest.mark.parametrize("pair", [("2", "4/3"), ("10/3", "5/3"), ("1/3", "1/3")])
def test_full_point_balances_its_power(pair):
    description, network = proof_network(pair)
    point = losses.full_point(network, description.pumps, tuple(F(r) for r in pair), 250e3, 125e-12, 758e3, 0.008,
                              (1.18e-9, 203e-12), (3e3, 20e3))
    output_resistance = sum(math.hypot(a, b) for a, b in zip(point.ssl_resistances, point.fsl_resistances))
    drawn = sum(point.input_powers)
    lost = point.losses["bottom plate"] + point.losses["input capacitors"]
    load = point.load_current
    assert drawn - lost == pytest.approx(point.output_power + load * load * output_resistance, rel=1e-9)


def test_missing_port_voltage_fails():
    _, network = singles()
    with pytest.raises(losses.LossError, match="no voltage given"):
        losses.potentials(network, {"solar": VS})
