# ----------------------------------------------------------------------------
# test_losses.py    Plate charge, switches and the full operating point
# ----------------------------------------------------------------------------

from fractions import Fraction as F
from pathlib import Path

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

def operating_point(pair, alpha, capacitance=100e-12, frequency=1e6, inputs=(1e-8, 1e-8)):
    description, network = proof_network(pair)
    linear = losses.NetworkModel(network, ["solar", "piezo"])
    return losses.full_point(network, description.pumps, tuple(F(r) for r in pair), 250e3, capacitance, frequency,
                             alpha, inputs, losses.ideal_resistances(linear, [capacitance], [frequency])[0], 1e-8,
                             linear=linear)


def test_plate_charge_raises_the_lower_port_current():
    clean = operating_point(("2", "4/3"), 0.0)
    plated = operating_point(("2", "4/3"), 0.008)
    assert plated.charge_ratios[0] > clean.charge_ratios[0] + 0.1
    assert plated.input_resistances[0] < clean.input_resistances[0]
    assert plated.losses["bottom plate"] > 0 and clean.losses["bottom plate"] == 0


# Without plates, with settled phases and input capacitors of a hundred C,
# nearly all of the loss is charge redistribution at I_L^2 R_SSL
@pytest.mark.parametrize("pair", [("2", "4/3"), ("10/3", "5/3"), ("1/3", "1/3")])
def test_loss_without_plates_is_redistribution(pair):
    point = operating_point(pair, 0.0)
    drawn = sum(point.input_powers) - point.output_power
    assert sum(point.losses.values()) == pytest.approx(drawn, rel=1e-12)
    assert point.losses["charge redistribution"] == pytest.approx(drawn, rel=0.05)
    assert abs(point.losses["switch resistance"]) < 1e-3 * drawn


def test_missing_port_voltage_fails():
    _, network = singles()
    with pytest.raises(losses.LossError, match="no voltage given"):
        losses.potentials(network, {"solar": VS})
