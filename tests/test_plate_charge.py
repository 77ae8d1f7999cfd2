# ----------------------------------------------------------------------------
# test_plate_charge.py    Plate charge against an ideal-switch simulation
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from fractions import Fraction as F
from pathlib import Path

import numpy as np
import pytest

from fumsizer import losses, topology
from fumsizer.multipliers import charge_flow
from fumsizer.topology import CHARGE, DISCHARGE, GROUND, OUTPUT, Network, Phase

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PROOF = ROOT / "topologies" / "solar_piezo.toml"

PORTS         = ("solar", "piezo")
PORT_VOLTAGES = (0.30, 0.90)
CAPACITANCE   = 100e-12
FREQUENCY     = 1e6
PERIOD        = 1 / FREQUENCY
DEAD_TIME     = 0.01 * PERIOD
EDGE          = 1e-9
CLOCK_HIGH    = 1.8
ALPHA         = 0.008
CYCLES        = 40
AVERAGED      = 10
METER         = 1e-9       # farads of each charge meter, 1 mV per pC
PAIRS         = [(F(2), F(4, 3)), (F(8, 3), F(4, 3))]

# A load of 0.3 uA moves 0.3 pC through a capacitor of multiplier 1 each
# cycle, 3 mV or 1 percent of a 0.3 V capacitor. At alpha = 0.008 the plate
# charge adds its own ripple on top, about ten times larger.
LOAD_CURRENT = 0.3e-6

# Relative floor of every comparison, five times the larger residual
# below. With alpha = 0 the simulation meets the charge ratios to 2e-11.
# With plates the charge maps fed with the simulated steps meet it to 2e-7,
# near the resolution of the seven digits that meas keeps of each plate
# voltage. At roff = 1e12 the leakage of the open switches alone would
# cost 2e-5.
FLOOR = 1e-6

# Each bottom plate reaches its node through a path of capacitors from
# ground or a port in each phase, and every capacitor on those paths moves
# by its swing over the cycle. A step may therefore miss the ideal step by
# the swings of both phases' paths, at most twice the swings of all
# capacitors summed.
RIPPLE_PATHS = 2


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def legal(name):
    return re.sub(r"[^A-Za-z0-9]", "_", name)


def phase_node(phase_name, node):
    if node == GROUND:
        return "0"
    return f"{'n1' if phase_name == CHARGE else 'n2'}_{legal(node)}"


def capacitor_names(network):
    capacitors = sorted(set(network.charge.capacitors) | set(network.discharge.capacitors))
    names = {capacitor: legal(capacitor) for capacitor in capacitors}
    if len(set(names.values())) < len(names):
        raise ValueError(f"{network.label}: two capacitors share the deck name of {sorted(names)}")
    return names


def check_node_names(network):
    for phase_name, phase in network.phases():
        nodes = {node for pair in phase.capacitors.values() for node in pair} | set(phase.ports.values())
        nodes |= {phase.output} - {""}
        names = {phase_node(phase_name, node) for node in nodes}
        if len(names) < len(nodes):
            raise ValueError(f"{network.label}: two {phase_name} nodes share a deck name in {sorted(nodes)}")


def sample_times():
    """Meter and plate sample times of the measured cycles.

    The meters are read in the dead time after each discharge phase, where
    no switch conducts. Plates and capacitors are read half a dead time
    before their phase's clock starts to fall.
    """
    last = CYCLES * PERIOD
    return {
        "start":      last - AVERAGED * PERIOD + DEAD_TIME / 2,
        "end":        last + DEAD_TIME / 2,
        "charged":    last - PERIOD / 2 - DEAD_TIME / 2,
        "discharged": last - DEAD_TIME / 2,
    }


def deck(network, alpha, output_voltage):
    """ngspice deck of the network with ideal switches, stiff sources and charge meters."""
    check_node_names(network)
    names = capacitor_names(network)
    times = sample_times()
    width = PERIOD / 2 - DEAD_TIME - EDGE
    lines = [f"* Plate charge of {network.label}",
             ".model switch sw vt=0.9 vh=0 ron=1 roff=1e14",
             "",
             "* Use Gear integration. Under the trapezoidal rule the time step of",
             "* some networks without plates collapses.",
             ".options method=gear",
             "",
             "* Clocks",
             f"Vclock_charge    clock_charge    0 PULSE(0 {CLOCK_HIGH} {DEAD_TIME:.6e} {EDGE} {EDGE} {width:.6e} {PERIOD})",
             f"Vclock_discharge clock_discharge 0 PULSE(0 {CLOCK_HIGH} {PERIOD / 2 + DEAD_TIME:.6e} {EDGE} {EDGE} "
             f"{width:.6e} {PERIOD})",
             "",
             "* Flying capacitors and their bottom plates"]
    for capacitor, name in names.items():
        lines.append(f"Cfly_{name} c_{name}_plus c_{name}_minus {CAPACITANCE}")
        if alpha:
            lines.append(f"Cplate_{name} c_{name}_minus 0 {alpha * CAPACITANCE:.6e}")

    lines += ["", "* Switches"]
    count = 0
    for phase_name, phase in network.phases():
        clock = f"clock_{phase_name}"
        for capacitor, pair in sorted(phase.capacitors.items()):
            for terminal, node in zip(("plus", "minus"), pair):
                count += 1
                lines.append(f"S{count} c_{names[capacitor]}_{terminal} {phase_node(phase_name, node)} {clock} 0 switch")

    lines += ["", "* Ports, output and charge meters"]
    sources = {}
    for port, voltage in zip(PORTS, PORT_VOLTAGES):
        sources[port] = f"Vport_{port}"
        lines.append(f"Vport_{port} {phase_node(CHARGE, network.charge.ports[port])} 0 {voltage}")
    sources[OUTPUT] = "Voutput"
    lines.append(f"Voutput {phase_node(DISCHARGE, network.discharge.output)} 0 {output_voltage:.9f}")

    # The meters are held at zero until the dead time before the measured
    # cycles, because meas keeps only seven digits of what it finds
    release = times["start"] - DEAD_TIME / 4
    lines.append(f"Vmeter_hold meter_hold 0 PWL(0 {CLOCK_HIGH} {release:.9e} {CLOCK_HIGH} {release + EDGE:.9e} 0)")
    for meter, source in sources.items():
        lines.append(f"Fmeter_{meter} 0 meter_{meter} {source} 1")
        lines.append(f"Cmeter_{meter} meter_{meter} 0 {METER}")
        lines.append(f"Smeter_{meter} meter_{meter} 0 meter_hold 0 switch")

    lines += ["", ".control", "set num_threads=1", "set numdgt=15",
              f"tran 0.5n {CYCLES * PERIOD + DEAD_TIME:.6e} 0 2n uic"]
    printed = []
    for meter in sources:
        for point in ("start", "end"):
            printed.append(f"{point}_{meter}")
            lines.append(f"meas tran {point}_{meter} find v(meter_{meter}) at={times[point]:.9e}")
    for name in names.values():
        for point in ("charged", "discharged"):
            for terminal in ("plus", "minus"):
                printed.append(f"{point}_{terminal}_{name}")
                lines.append(f"meas tran {point}_{terminal}_{name} find v(c_{name}_{terminal}) at={times[point]:.9e}")
    lines.append("echo plate_charge_results")
    lines += [f"print {vector}" for vector in printed]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

class ResultError(ValueError):
    """An ngspice output that lacks or garbles a measured value."""


def read_results(text, wanted):
    """The printed values after the results marker, each one that is wanted."""
    marker = text.rfind("plate_charge_results")
    if marker < 0:
        raise ResultError("no results marker in the ngspice output")
    values = {}
    for line in text[marker:].splitlines()[1:]:
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found and found[1] in wanted:
            try:
                value = float(found[2])
            except ValueError:
                raise ResultError(f"{found[1]}: {found[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultError(f"{found[1]}: {found[2]!r} is not finite")
            values[found[1]] = value
    missing = sorted(set(wanted) - set(values))
    if missing:
        raise ResultError(f"no value for {', '.join(missing)}")
    return values


@dataclass(frozen=True)
class Run:
    port_currents: np.ndarray   # delivered by each port, in PORTS order
    output_current: float       # leaving the output
    steps: np.ndarray           # bottom-plate rise, in the model's capacitor order
    swings: np.ndarray          # voltage each capacitor loses in the discharge phase


def results(text, network, capacitors):
    names = capacitor_names(network)
    wanted = [f"{point}_{meter}" for meter in PORTS + (OUTPUT,) for point in ("start", "end")]
    wanted += [f"{point}_{terminal}_{names[c]}" for c in names
               for point in ("charged", "discharged") for terminal in ("plus", "minus")]
    values = read_results(text, wanted)
    window = AVERAGED * PERIOD

    def current(meter):
        return (values[f"end_{meter}"] - values[f"start_{meter}"]) * METER / window

    # A source that delivers charge carries negative current in ngspice
    port_currents = np.array([-current(port) for port in PORTS])

    def across(point, capacitor):
        return values[f"{point}_plus_{names[capacitor]}"] - values[f"{point}_minus_{names[capacitor]}"]

    steps = np.array([values[f"discharged_minus_{names[c]}"] - values[f"charged_minus_{names[c]}"]
                      for c in capacitors])
    swings = np.array([across("charged", c) - across("discharged", c) for c in names])
    return Run(port_currents, current(OUTPUT), steps, swings)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def ssl_resistance(network):
    """Slow-switching output resistance, sum(a^2) / (C f)."""
    flow = charge_flow(network)
    squares = sum(float(q) ** 2 for (phase, _), q in flow.charges.items() if phase == DISCHARGE)
    return squares / (CAPACITANCE * FREQUENCY)


def configuration(proof, pump, ratio):
    for found in proof.pump(pump).configurations():
        if found.ratio == ratio:
            return found
    raise AssertionError(f"no {pump} configuration of ratio {ratio}")


@dataclass(frozen=True)
class Case:
    model: losses.NetworkModel
    run: Run


def ngspice(folder, text):
    (folder / "plate.sp").write_text(text)
    finished = subprocess.run(["ngspice", "-b", "plate.sp"], cwd=folder, capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    return finished.stdout


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    """Runs of one pair and alpha, each drawing about LOAD_CURRENT.

    A first run sets the output source below the ideal stack by the
    slow-switching drop of the load. The plate charge pulls the stack lower
    still, at alpha = 0.008 far enough for the output to feed the ports. The
    second run moves the source by the measured shortfall of output current
    times the slow-switching resistance.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    proof = topology.read(PROOF)
    done = {}

    def run(pair, alpha):
        if (pair, alpha) not in done:
            network = topology.block_network(proof, [configuration(proof, "solar", pair[0]),
                                                     configuration(proof, "piezo", pair[1])])
            model = losses.NetworkModel(network, PORTS)
            resistance = ssl_resistance(network)
            label = f"plate_{pair[0]}_{pair[1]}_{alpha}".replace("/", "_")

            voltage = float(np.dot(model.ratios, PORT_VOLTAGES)) - resistance * LOAD_CURRENT
            text = ngspice(tmp_path_factory.mktemp(f"{label}_first"), deck(network, alpha, voltage))
            first = results(text, network, model.capacitors)

            voltage -= (LOAD_CURRENT - first.output_current) * resistance
            text = ngspice(tmp_path_factory.mktemp(f"{label}_second"), deck(network, alpha, voltage))
            done[(pair, alpha)] = Case(model, results(text, network, model.capacitors))
        return done[(pair, alpha)]

    return run


def pair_id(pair):
    return f"{pair[0]}+{pair[1]}".replace("/", "_")


# ----------------------------------------------------------------------------
# Tolerance
# ----------------------------------------------------------------------------

def ripple_allowance(model, run, alpha):
    """Port charge of plates whose steps are all off by the ripple bound."""
    bound = RIPPLE_PATHS * float(np.sum(np.abs(run.swings)))
    return FREQUENCY * alpha * CAPACITANCE * np.abs(model.gains).sum(axis=1) * bound


def outside(measured, predicted, allowance):
    """Which of the measured values lie further than the allowance from the prediction."""
    measured, predicted, allowance = (np.asarray(x, dtype=float) for x in (measured, predicted, allowance))
    return np.abs(measured - predicted) > allowance


def predicted_currents(model, run, alpha, plate_scale=1.0):
    """Model port currents at the measured output current, the plate term scaled."""
    plain = model.port_charges(run.output_current / FREQUENCY, PORT_VOLTAGES, 0.0)
    full = model.port_charges(run.output_current / FREQUENCY, PORT_VOLTAGES, alpha * CAPACITANCE)
    return (plain + plate_scale * (full - plain)) * FREQUENCY


# ----------------------------------------------------------------------------
# Without plates
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pair", PAIRS, ids=pair_id)
def test_charge_ratios_without_plates(simulate, pair):
    case = simulate(pair, 0.0)
    assert case.run.output_current > 0
    ratios = case.run.port_currents / case.run.output_current
    assert not outside(ratios, case.model.ratios, FLOOR * case.model.ratios).any(), (ratios, case.model.ratios)
    predicted = predicted_currents(case.model, case.run, 0.0)
    assert not outside(case.run.port_currents, predicted, FLOOR * np.abs(case.run.port_currents)).any()


# ----------------------------------------------------------------------------
# With plates
# ----------------------------------------------------------------------------

# Pair (2, 4/3) at 0.30 V and 0.90 V, alpha C = 0.8 pF, f = 1 MHz.
#
#   Ideal steps   s2 0.3 V onto s1, p1 0.6 V onto s1 + s2, and p2, p3, p4
#                 from 0.6, 0.3 and 0 V up to stack3 at 1.5 V
#                 = 0.9, 1.2 and 1.5 V
#   Solar         the plates above s2 draw their charge through s1 and s2,
#                 which the solar port refills, and s2's through s1 alone
#                 (0.6 + 0.9 + 1.2 + 1.5) x 2 x 0.8 pF + 0.3 x 0.8 pF  = 6.96 pC
#   Piezo         the plates of p2, p3 and p4 also draw through p1. p2 and
#                 p3 give their charge back at the inner nodes of the piezo
#                 string, which saves the port 2/3 and 1/3 of it
#                 (0.9 x 1/3 + 1.2 x 2/3 + 1.5) x 0.8 pF                = 2.08 pC
#
# At 1 MHz the plates add 6.96 uA at the solar port and 2.08 uA at the
# piezo port.

def test_plate_term_by_hand():
    proof = topology.read(PROOF)
    network = topology.block_network(proof, [configuration(proof, "solar", F(2)),
                                             configuration(proof, "piezo", F(4, 3))])
    model = losses.NetworkModel(network, PORTS)
    plate = model.port_charges(0, PORT_VOLTAGES, ALPHA * CAPACITANCE) * FREQUENCY
    assert plate == pytest.approx([6.96e-6, 2.08e-6], rel=1e-9)


@pytest.mark.parametrize("pair", PAIRS, ids=pair_id)
def test_port_currents_with_plates(simulate, pair):
    case = simulate(pair, ALPHA)
    assert case.run.output_current > 0
    predicted = predicted_currents(case.model, case.run, ALPHA)
    allowance = FLOOR * np.abs(case.run.port_currents) + ripple_allowance(case.model, case.run, ALPHA)
    assert not outside(case.run.port_currents, predicted, allowance).any(), \
        f"measured {case.run.port_currents}, predicted {predicted}, allowed {allowance}"


@pytest.mark.parametrize("pair", PAIRS, ids=pair_id)
def test_port_currents_with_simulated_steps(simulate, pair):
    # The model's charge maps fed with the steps the simulation reached
    case = simulate(pair, ALPHA)
    model, run = case.model, case.run
    predicted = (model.ratios * run.output_current
                 + model.gains @ (ALPHA * CAPACITANCE * run.steps) * FREQUENCY)
    assert not outside(run.port_currents, predicted, FLOOR * np.abs(run.port_currents)).any(), \
        f"measured {run.port_currents}, predicted {predicted}"


@pytest.mark.parametrize("pair", PAIRS, ids=pair_id)
def test_plate_steps_within_ripple(simulate, pair):
    case = simulate(pair, ALPHA)
    bound = RIPPLE_PATHS * float(np.sum(np.abs(case.run.swings)))
    ideal = case.model.plate_steps(PORT_VOLTAGES)
    assert not outside(case.run.steps, ideal, bound).any(), f"simulated {case.run.steps}, ideal {ideal}, bound {bound}"


@pytest.mark.parametrize("pair", PAIRS, ids=pair_id)
def test_plate_charge_moves_solar_port(simulate, pair):
    plain, plated = simulate(pair, 0.0), simulate(pair, ALPHA)
    measured = plated.run.port_currents[0] - plain.run.port_currents[0]
    predicted = (predicted_currents(plated.model, plated.run, ALPHA)[0]
                 - predicted_currents(plain.model, plain.run, 0.0)[0])
    allowance = (FLOOR * (abs(plated.run.port_currents[0]) + abs(plain.run.port_currents[0]))
                 + ripple_allowance(plated.model, plated.run, ALPHA)[0])
    assert measured > 0
    assert not outside(measured, predicted, allowance), f"measured {measured}, predicted {predicted}, allowed {allowance}"


@pytest.mark.parametrize("scale", [2.0, 0.0, -1.0], ids=["doubled", "dropped", "flipped"])
@pytest.mark.parametrize("pair", PAIRS, ids=pair_id)
def test_wrong_plate_term_is_refused(simulate, pair, scale):
    case = simulate(pair, ALPHA)
    wrong = predicted_currents(case.model, case.run, ALPHA, plate_scale=scale)
    allowance = FLOOR * np.abs(case.run.port_currents) + ripple_allowance(case.model, case.run, ALPHA)
    assert outside(case.run.port_currents, wrong, allowance).all(), \
        f"measured {case.run.port_currents}, wrong prediction {wrong}, allowed {allowance}"


# ----------------------------------------------------------------------------
# Comparison and reading
# ----------------------------------------------------------------------------

def test_allowance_edges():
    predicted = np.array([2.0e-6, 5.0e-6])
    allowance = np.array([1.0e-8, 3.0e-8])
    inside = predicted + np.array([0.999, -0.999]) * allowance
    past = predicted + np.array([-1.001, 1.001]) * allowance
    assert not outside(inside, predicted, allowance).any()
    assert outside(past, predicted, allowance).all()
    assert outside(predicted, past, allowance).all()
    assert outside([5.0e-6, 2.0e-6], predicted, allowance).all()


def test_ripple_allowance_takes_every_swing():
    class Model:
        gains = np.array([[2.0, -1.0], [0.0, 0.5]])

    run = Run(np.zeros(2), 0.0, np.zeros(2), np.array([0.010, -0.030]))
    expected = FREQUENCY * ALPHA * CAPACITANCE * np.array([3.0, 0.5]) * RIPPLE_PATHS * 0.040
    assert ripple_allowance(Model, run, ALPHA) == pytest.approx(expected, rel=1e-12)


def test_missing_value_fails():
    with pytest.raises(ResultError, match="end_out"):
        read_results((CASES / "plate_charge_missing.txt").read_text(), ["start_out", "end_out"])


def test_garbled_value_fails():
    with pytest.raises(ResultError, match="not a number"):
        read_results((CASES / "plate_charge_garbled.txt").read_text(), ["start_out", "end_out"])


def test_output_without_marker_fails():
    with pytest.raises(ResultError, match="marker"):
        read_results("start_out = 1.0\nend_out = 2.0\n", ["start_out", "end_out"])


def test_colliding_node_names_are_refused():
    charge = Phase({"c1": ("port.solar", "a.b"), "c2": ("a_b", GROUND)}, {"solar": "port.solar"}, "")
    discharge = Phase({"c1": (OUTPUT, "x"), "c2": ("x", GROUND)}, {}, OUTPUT)
    with pytest.raises(ValueError, match="share a deck name"):
        deck(Network("colliding", charge, discharge), ALPHA, 1.0)
