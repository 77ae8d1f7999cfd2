# ----------------------------------------------------------------------------
# test_transient.py    ngspice transient of the converter against the model
# ----------------------------------------------------------------------------

import os
import re
import shutil
import stat
from fractions import Fraction as F
from pathlib import Path

import numpy as np
import pytest

from fumsizer import losses, periodic, topology, transient
from fumsizer.transient import TransientError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Typical point
CAPACITANCE_F = 125e-12
FREQUENCY_HZ  = 758e3
ALPHA         = 0.008
SWITCH_OHMS   = 1e3
INPUTS_F      = (1.18e-9, 203e-12)
OUTPUT_F      = 466e-12
CYCLES        = 100
WINDOW        = 20

# Stiff point, the output 0.1 V below its unloaded voltage
STIFF_PORTS_V = (0.3, 0.9)
STIFF_DROP_V  = 0.1
STIFF_CYCLES  = 20
STIFF_WINDOW  = 4

# Starts away from the model
OFF_START_SCALE  = 0.95
OFF_START_CYCLES = 400
SHORT_CYCLES     = 200

# Tolerances
# From the model's own start the transient differs from it only by the
# integration, a few parts per million. From a start 5 percent off, what
# the settle check lets through is added: 20-cycle windows against the
# slowest mode of this point, 52 cycles, leave up to 1e-4 / (1 - exp(-20/52)),
# 3.1e-4, of a mean.
MODEL_SHARE     = 1e-4
OFF_START_SHARE = 5e-4

# With the terminal capacitance at 1e-9 of C its charge moves the ratios by
# under a part per million and the integration adds a few more; at the
# default share it moves them by up to 0.8 percent.
RATIO_SHARE     = 1e-5
TINY_NODE_SHARE = 1e-9


@pytest.fixture
def ngspice():
    """Tests that run ngspice fail, rather than skip, where it is missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; these tests need it")


def build(path, ratios):
    description = topology.read(path)
    found = [{c.ratio: c for c in pump.configurations()} for pump in description.pumps]
    network = topology.block_network(description, [found[k][F(r)] for k, r in enumerate(ratios)])
    names = [pump.name for pump in description.pumps]
    linear = losses.NetworkModel(network, names)
    return description, linear, periodic.Circuit(network, linear.exact_multipliers, names)


@pytest.fixture(scope="module")
def proof():
    return build(ROOT / "topologies" / "solar_piezo.toml", ("2", "4/3"))


def typical(description, circuit, **changes):
    values = periodic.Values(
        capacitances=np.array([CAPACITANCE_F]),
        frequencies=np.array([FREQUENCY_HZ]),
        alpha=np.array([ALPHA]),
        resistances=np.full((1, len(circuit.switches)), SWITCH_OHMS),
        sources=[(pump.open_circuit, pump.resistance) for pump in description.pumps],
        input_capacitances=np.array([INPUTS_F]),
        load_resistance=description.load_resistance,
        output_capacitances=np.array([OUTPUT_F]))
    for name, value in changes.items():
        setattr(values, name, value)
    return values


def stiff(linear, circuit, **changes):
    unloaded = float(np.dot(linear.ratios, STIFF_PORTS_V))
    values = periodic.Values(
        capacitances=np.array([CAPACITANCE_F]),
        frequencies=np.array([FREQUENCY_HZ]),
        alpha=np.array([0.0]),
        resistances=np.full((1, len(circuit.switches)), 1e-3 / (CAPACITANCE_F * FREQUENCY_HZ)),
        port_voltages=np.array([STIFF_PORTS_V]),
        output_voltage=np.array([unloaded - STIFF_DROP_V]))
    for name, value in changes.items():
        setattr(values, name, value)
    return values


def model_figures(circuit, values, state):
    out = state.means[0, circuit.index["out"]]
    ports = np.array([state.means[0, circuit.index[periodic.port_node(p)]] for p in circuit.ports])
    currents = state.port_currents[0]
    return {"output voltage": out, "load current": state.output_current[0],
            "output power": out ** 2 / values.load_resistance, "port voltages": ports,
            "port currents": currents, "input resistances": ports / currents}


def transient_figures(figures):
    return {"output voltage": figures.output_voltage, "load current": figures.load_current,
            "output power": figures.output_power, "port voltages": figures.port_voltages,
            "port currents": figures.port_currents, "input resistances": figures.input_resistances}


def assert_near(found, expected, share):
    for name in expected:
        assert found[name] == pytest.approx(expected[name], rel=share, abs=0), name


# ----------------------------------------------------------------------------
# Transient against the model at the typical point
# ----------------------------------------------------------------------------

# With the spread of resistances, 143 of the 171 swaps of two switches move
# a figure of the model by more than MODEL_SHARE.
@pytest.mark.parametrize("spread", [False, True])
def test_typical_point_against_model(ngspice, proof, tmp_path, spread):
    description, linear, circuit = proof
    values = typical(description, circuit)
    if spread:
        values.resistances = np.geomspace(300, 3000, len(circuit.switches))[None, :]
    state = periodic.steady(circuit, values)
    figures = transient.run(circuit, values, state.starts[0, 0], tmp_path / "run", CYCLES, WINDOW)
    assert figures.settle_worst <= 1
    assert_near(transient_figures(figures), model_figures(circuit, values, state), MODEL_SHARE)
    assert figures.charge_ratios == pytest.approx(state.port_currents[0] / state.output_current[0],
                                                  rel=MODEL_SHARE, abs=0)
    assert 0 < figures.ripple < 0.1 * figures.output_voltage
    assert figures.seconds > 0
    assert (tmp_path / "run" / transient.DECK).is_file()


def test_start_off_settles_to_model(ngspice, proof, tmp_path):
    description, linear, circuit = proof
    values = typical(description, circuit)
    state = periodic.steady(circuit, values)
    figures = transient.run(circuit, values, OFF_START_SCALE * state.starts[0, 0], tmp_path / "run",
                            OFF_START_CYCLES, WINDOW)
    assert_near(transient_figures(figures), model_figures(circuit, values, state), OFF_START_SHARE)


def test_start_off_is_refused_when_short(ngspice, proof, tmp_path):
    description, linear, circuit = proof
    values = typical(description, circuit)
    state = periodic.steady(circuit, values)
    with pytest.raises(TransientError, match="not settled"):
        transient.run(circuit, values, OFF_START_SCALE * state.starts[0, 0], tmp_path / "run",
                      SHORT_CYCLES, WINDOW)


def test_far_start_with_few_cycles_is_refused(ngspice, proof, tmp_path):
    description, linear, circuit = proof
    values = typical(description, circuit)
    state = periodic.steady(circuit, values)
    with pytest.raises(TransientError, match="not settled"):
        transient.run(circuit, values, 0.5 * state.starts[0, 0], tmp_path / "run", 30, 10)


# ----------------------------------------------------------------------------
# Stiff ports and output with near-ideal switches
# ----------------------------------------------------------------------------

# Started from all nodes at ground, so the model takes no part
@pytest.mark.parametrize("pair", [("2", "4/3"), ("10/3", "5/3"), ("1/3", "1/3")])
def test_stiff_charge_ratios_are_exact(ngspice, pair, tmp_path):
    description, linear, circuit = build(ROOT / "topologies" / "solar_piezo.toml", pair)
    values = stiff(linear, circuit, node_share=TINY_NODE_SHARE)
    figures = transient.run(circuit, values, np.zeros(len(circuit.nodes)), tmp_path / "run",
                            STIFF_CYCLES, STIFF_WINDOW)
    assert figures.charge_ratios == pytest.approx(linear.ratios, rel=RATIO_SHARE, abs=0)
    assert figures.output_power == pytest.approx(values.output_voltage[0] * figures.load_current, rel=1e-12)


def test_stiff_point_against_model(ngspice, proof, tmp_path):
    description, linear, circuit = proof
    values = stiff(linear, circuit)
    state = periodic.steady(circuit, values)
    figures = transient.run(circuit, values, state.starts[0, 0], tmp_path / "run", STIFF_CYCLES, STIFF_WINDOW)
    assert figures.port_currents == pytest.approx(state.port_currents[0], rel=MODEL_SHARE, abs=0)
    assert figures.load_current == pytest.approx(state.output_current[0], rel=MODEL_SHARE, abs=0)
    assert figures.port_voltages == pytest.approx(STIFF_PORTS_V, rel=1e-9, abs=0)


# At a node share of 1e-9 the eigenproblem lost digits in the slow modes and
# gave port currents 0.25 and 0.34 percent from the transient's; the model
# now refuses such a circuit as too stiff
def test_stiff_model_at_tiny_node_share(proof):
    description, linear, circuit = proof
    with pytest.raises(periodic.PeriodicError, match="too stiff to solve"):
        periodic.steady(circuit, stiff(linear, circuit, node_share=TINY_NODE_SHARE))


# ----------------------------------------------------------------------------
# Runs that give no figures
# ----------------------------------------------------------------------------

def stand_in(folder, monkeypatch, replay, status=0):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    shutil.copy(CASES / "transient_replay.sh", script)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", os.pathsep.join([str(script.parent), "/usr/bin", "/bin"]))
    monkeypatch.setenv("TRANSIENT_REPLAY", str(CASES / replay))
    monkeypatch.setenv("TRANSIENT_STATUS", str(status))


def replay_run(proof, folder):
    description, linear, circuit = proof
    values = typical(description, circuit)
    return transient.run(circuit, values, np.zeros(len(circuit.nodes)), folder / "run", CYCLES, WINDOW)


def test_replayed_output_gives_its_figures(proof, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "transient_good.txt")
    figures = replay_run(proof, tmp_path)
    assert figures.output_voltage == 1.456687550571385
    assert figures.load_current == 5.826752253357270e-06
    assert figures.output_power == pytest.approx(1.456687550571385 ** 2 / 250e3, rel=1e-15)
    assert list(figures.port_voltages) == [2.808602494309953e-01, 9.119339780359070e-01]
    assert list(figures.port_currents) == [1.632453603828132e-05, 9.250689814610524e-06]
    assert figures.input_resistances == pytest.approx([2.808602494309953e-01 / 1.632453603828132e-05,
                                                      9.119339780359070e-01 / 9.250689814610524e-06], rel=1e-15)
    assert figures.charge_ratios == pytest.approx([1.632453603828132e-05 / 5.826752253357270e-06,
                                                  9.250689814610524e-06 / 5.826752253357270e-06], rel=1e-15)
    assert figures.ripple == 1.522160e-02
    assert set(figures.settle) == {"output voltage", "output current", "solar voltage", "solar current",
                                   "piezo voltage", "piezo current"}


@pytest.mark.parametrize("replay, reason", [
    ("transient_garbled.txt", "unparsed line"),
    ("transient_missing.txt", "no value of port1_current_before"),
    ("transient_not_number.txt", "port1_voltage_last = '9.11933978O359070e-01' is not a number"),
    ("transient_not_finite.txt", "output_current_last = nan is not finite"),
    ("transient_twice.txt", "port0_voltage_before is printed twice"),
    ("transient_no_end.txt", "1 begin and 0 end markers"),
    ("transient_stopped_short.txt", "ngspice stopped at 2.63852e-05 s"),
    ("transient_unsettled.txt", "not settled: the output voltage changed by 1.01 times"),
])
def test_replayed_output_is_refused(proof, tmp_path, monkeypatch, replay, reason):
    stand_in(tmp_path, monkeypatch, replay)
    with pytest.raises(TransientError, match=re.escape(reason)):
        replay_run(proof, tmp_path)


@pytest.mark.parametrize("share, accepted", [(0.9e-9, True), (1.1e-9, False), (-0.9e-9, True), (-1.1e-9, False)])
def test_stop_time_limit(proof, tmp_path, monkeypatch, share, accepted):
    stop = CYCLES / FREQUENCY_HZ
    text = (CASES / "transient_good.txt").read_text()
    assert "stop_time = 1.319261213720317e-04" in text
    replay = tmp_path / "replay.txt"
    replay.write_text(text.replace("stop_time = 1.319261213720317e-04", f"stop_time = {stop * (1 + share):.16e}"))
    stand_in(tmp_path, monkeypatch, replay)
    if accepted:
        replay_run(proof, tmp_path)
    else:
        with pytest.raises(TransientError, match="ngspice stopped at"):
            replay_run(proof, tmp_path)


def test_failed_ngspice_run(proof, tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "transient_good.txt", status=1)
    with pytest.raises(TransientError, match="ngspice exited 1"):
        replay_run(proof, tmp_path)


def test_ngspice_missing(proof, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TransientError, match="ngspice is not on PATH"):
        replay_run(proof, tmp_path)
    assert not (tmp_path / "run").exists()


# ----------------------------------------------------------------------------
# Settle check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("last, before, floor, settled", [
    (1.0, 1.0 - 0.999e-4, 1e-6, True),
    (1.0 - 0.999e-4, 1.0, 1e-6, True),
    (1.0, 1.0 - 1.001e-4, 1e-6, False),
    (1.0 - 1.001e-4, 1.0, 1e-6, False),
    (-1.0, -1.0 + 1.001e-4, 1e-6, False),
    (0.0, 0.999e-6, 1e-6, True),
    (1.001e-6, 0.0, 1e-6, False),
    (0.0, 0.0, 1e-12, True),
])
def test_settle_limit(last, before, floor, settled):
    changes = transient.settle_changes({"output voltage": (last, before, floor)})
    if settled:
        assert transient.check_settled(changes) == "output voltage"
    else:
        with pytest.raises(TransientError, match="not settled: the output voltage"):
            transient.check_settled(changes)


@pytest.mark.parametrize("order", [("solar current", "piezo voltage"), ("piezo voltage", "solar current")])
def test_settle_names_the_greatest_change(order):
    changes = {"solar current": 0.4, "piezo voltage": 0.9}
    assert transient.check_settled({label: changes[label] for label in order}) == "piezo voltage"
    changes = {"solar current": 1.3, "piezo voltage": 2.6}
    with pytest.raises(TransientError, match="the piezo voltage changed by 2.6 times"):
        transient.check_settled({label: changes[label] for label in order})


def test_settle_with_nothing_to_check():
    with pytest.raises(TransientError, match="no window means"):
        transient.check_settled({})


@pytest.mark.parametrize("order", [("solar current", "piezo voltage"), ("piezo voltage", "solar current")])
def test_settle_refuses_a_change_that_is_not_a_number(order):
    changes = {"solar current": 0.5, "piezo voltage": float("nan")}
    with pytest.raises(TransientError, match="the change of the piezo voltage is nan"):
        transient.check_settled({label: changes[label] for label in order})


def test_settle_refuses_a_floor_of_zero():
    with pytest.raises(TransientError, match="settle floor of the output voltage is 0.0"):
        transient.settle_changes({"output voltage": (0.0, 0.0, 0.0)})


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pulse(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    return [float(field) for field in re.search(r"PULSE\(([^)]*)\)", line)[1].split()]


def crossings(fields):
    low, high, delay, rise, fall, width, period = fields
    return delay + rise / 2, delay + rise + width + fall / 2, period


def test_clock_crossings_fall_on_the_interval_boundaries(proof):
    description, linear, circuit = proof
    text = transient.deck(circuit, typical(description, circuit), np.zeros(len(circuit.nodes)), CYCLES, WINDOW)
    period = 1 / FREQUENCY_HZ
    dead = periodic.DEAD_SHARE * period
    charge = pulse(text, "Vclock_charge")
    discharge = pulse(text, "Vclock_discharge")
    assert charge[:2] == [1, 0] and discharge[:2] == [0, 1]
    assert crossings(charge) == pytest.approx((period / 2 - dead, period, period), rel=1e-12, abs=0)
    assert crossings(discharge) == pytest.approx((period / 2, period - dead, period), rel=1e-12, abs=0)


def test_deck_elements(proof):
    description, linear, circuit = proof
    values = typical(description, circuit)
    values.resistances = np.arange(1, len(circuit.switches) + 1, dtype=float)[None, :] * 100
    state = periodic.steady(circuit, values)
    text = transient.deck(circuit, values, state.starts[0, 0], CYCLES, WINDOW)
    lines = text.splitlines()
    assert lines[1] == f"* Written by fumsizer from network {circuit.network.label}, point 0 of 1."
    assert "set num_threads=1" in lines
    assert re.search(r"^tran \S+ \S+ 0 \S+ uic$", text, re.M)
    switches = [line for line in lines if re.match(r"S\d+ ", line)]
    assert len(switches) == len(circuit.switches)
    for s, switch in enumerate(circuit.switches):
        clock = "clock_charge" if switch.phase == "charge" else "clock_discharge"
        assert switches[s] == f"S{s} {transient.spice_node(switch.first)} switch{s} {clock} 0 switch"
        assert f"R{s} switch{s} {transient.spice_node(switch.second)} {100 * (s + 1)}" in lines
    assert sum(line.startswith("Cflying_") for line in lines) == len(circuit.capacitors)
    assert sum(line.startswith("Cplate_") for line in lines) == len(circuit.capacitors)
    assert sum(line.startswith("Cnode_") for line in lines) == len(circuit.terminals)
    assert sum(line.startswith(".ic v(") and "mean_" not in line for line in lines) == len(circuit.nodes)
    assert "Rload load 0 250000" in lines


def test_stiff_deck_has_no_sources_or_plates(proof):
    description, linear, circuit = proof
    values = stiff(linear, circuit)
    text = transient.deck(circuit, values, np.zeros(len(circuit.nodes)), STIFF_CYCLES, STIFF_WINDOW)
    assert "Vport_port_solar port_solar 0 0.29999999999999999" in text
    assert "Voutput out 0" in text
    for absent in ("Cplate_", "Vsource_", "Rload", ".ic v(port_solar)", ".ic v(out)"):
        assert absent not in text


@pytest.mark.parametrize("path, message", [
    ("transient_case_clash.toml", "nodes 'S1.plus' and 's1.plus' both give the SPICE name 's1_plus'"),
])
def test_node_name_clash(path, message):
    description, linear, circuit = build(CASES / path, ("1", "1"))
    with pytest.raises(TransientError, match=re.escape(message)):
        transient.deck(circuit, typical(description, circuit), np.zeros(len(circuit.nodes)), CYCLES, WINDOW)


@pytest.mark.parametrize("names, message", [
    ([("a-b", "a-b")], "not a letter followed by"),
    ([("gnd", "GND")], "takes for ground"),
    ([("x", "clock_charge"), ("clock_charge", "clock_charge")], "both give the SPICE name"),
])
def test_check_names(names, message):
    with pytest.raises(TransientError, match=message):
        transient.check_names("node", names)


@pytest.mark.parametrize("cycles, window, accepted", [
    (41, 20, True), (40, 20, False), (3, 1, True), (2, 1, False), (10, 0, False),
    (40.0, 10, False), (True, 1, False), ("41", 20, False),
])
def test_cycle_counts(proof, cycles, window, accepted):
    description, linear, circuit = proof
    values = typical(description, circuit)
    start = np.zeros(len(circuit.nodes))
    if accepted:
        transient.deck(circuit, values, start, cycles, window)
    else:
        with pytest.raises(TransientError):
            transient.deck(circuit, values, start, cycles, window)


@pytest.mark.parametrize("share, accepted", [
    (2 * transient.EDGE_SHARE, True), (1.999 * transient.EDGE_SHARE, False),
    (0.5 - 1.001 * transient.EDGE_SHARE, True), (0.5 - transient.EDGE_SHARE, False), (float("nan"), False),
])
def test_dead_share_limits(proof, share, accepted):
    description, linear, circuit = proof
    values = typical(description, circuit, dead_share=share)
    start = np.zeros(len(circuit.nodes))
    if accepted:
        transient.deck(circuit, values, start, CYCLES, WINDOW)
    else:
        with pytest.raises(TransientError, match="dead share"):
            transient.deck(circuit, values, start, CYCLES, WINDOW)


@pytest.mark.parametrize("change, message", [
    ({"sources": [(0.64, 22e3)]}, "for each of the 2 ports"),
    ({"sources": [(0.64, 22e3), 1.8]}, "are not one pair a port"),
    ({"sources": [(0.64, 22e3), (1.8,)]}, "for each of the 2 ports"),
    ({"sources": [(0.64, 22e3), (1.8, 0.0)]}, "source resistance of piezo is 0.0"),
    ({"input_capacitances": None}, "input capacitances are not given"),
    ({"input_capacitances": np.array([1e-9, 2e-10, 3e-10])}, "input capacitances can't be read"),
    ({"output_capacitances": np.array([float("nan")])}, "output capacitance is nan"),
    ({"load_resistance": None}, "load resistance is None, not a number"),
    ({"load_resistance": "250k"}, "load resistance is '250k', not a number"),
    ({"alpha": np.array([-0.001])}, "below zero"),
    ({"capacitances": np.array([0.0])}, "capacitance is 0.0"),
    ({"frequencies": np.array([float("inf")])}, "frequency is inf"),
    ({"node_share": 0.0}, "node share is 0.0"),
])
def test_garbled_values(proof, change, message):
    description, linear, circuit = proof
    values = typical(description, circuit, **change)
    with pytest.raises(TransientError, match=re.escape(message)):
        transient.deck(circuit, values, np.zeros(len(circuit.nodes)), CYCLES, WINDOW)


def test_garbled_resistances(proof):
    description, linear, circuit = proof
    resistances = np.full((1, len(circuit.switches)), SWITCH_OHMS)
    resistances[0, 3] = -1.0
    values = typical(description, circuit, resistances=resistances)
    with pytest.raises(TransientError, match="resistance of switch 3 is -1.0"):
        transient.deck(circuit, values, np.zeros(len(circuit.nodes)), CYCLES, WINDOW)


@pytest.mark.parametrize("start, point, message", [
    (lambda n: np.zeros(n - 1), 0, "start has shape"),
    (lambda n: np.full(n, np.nan), 0, "start has shape"),
    (lambda n: np.zeros(n), 1, "point 1 is not one of the 1 points"),
    (lambda n: np.zeros(n), -1, "point -1"),
])
def test_garbled_start_or_point(proof, start, point, message):
    description, linear, circuit = proof
    values = typical(description, circuit)
    with pytest.raises(TransientError, match=re.escape(message)):
        transient.deck(circuit, values, start(len(circuit.nodes)), CYCLES, WINDOW, point)


def test_second_point_of_two(proof):
    description, linear, circuit = proof
    values = typical(description, circuit)
    values.capacitances = np.array([CAPACITANCE_F, 2 * CAPACITANCE_F])
    values.frequencies = np.array([FREQUENCY_HZ, FREQUENCY_HZ])
    values.alpha = np.array([ALPHA, ALPHA])
    values.resistances = np.full((2, len(circuit.switches)), SWITCH_OHMS)
    values.input_capacitances = np.array([INPUTS_F, INPUTS_F])
    values.output_capacitances = np.array([OUTPUT_F, OUTPUT_F])
    text = transient.deck(circuit, values, np.zeros(len(circuit.nodes)), CYCLES, WINDOW, point=1)
    assert "point 1 of 2" in text
    assert "Cflying_s1_plus s1_plus s1_minus 2.5000000000000002e-10" in text
