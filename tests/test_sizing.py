# ----------------------------------------------------------------------------
# test_sizing.py    Capacitors, switches, pairs and the size command
# ----------------------------------------------------------------------------

import dataclasses
import functools
import json
import os
from fractions import Fraction as F
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from fumsizer import devices, losses, sizing, topology
from fumsizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PROOF = ROOT / "topologies" / "solar_piezo.toml"
LIMITS = ROOT / "signoff" / "harvester.limits.toml"
TABLES = ROOT / "fumsizer" / "data" / "devices_sky130.tsv"


@pytest.fixture(scope="module")
def designer():
    corners, rows = sizing.read_specification(LIMITS)
    choices = dataclasses.replace(sizing.Choices(), capacitances=(100e-12,), frequencies=(1e6,))
    return sizing.Designer(topology.read(PROOF), devices.DeviceTables.load(TABLES), corners, rows, choices)


# ----------------------------------------------------------------------------
# Ripple by hand
# ----------------------------------------------------------------------------

# I_L = 6.4 uA, T = 1 us, C = 100 pF at the pair (2, 4/3): the chain is
# 100 pF / (10/3) = 30 pF, and with C_OUT = 320 pF the ripple is
# 3.2 pC x (1 / 320 pF + 1 / 350 pF) = 19.143 mV.
def test_ripple_by_hand():
    value = sizing.ripple(6.4e-6, 1e-6, 100e-12, 320e-12, (F(2), F(4, 3)))
    assert value == pytest.approx(19.143e-3, rel=1e-4)


def test_output_capacitance_inverts_the_ripple():
    c_out = sizing.output_capacitance(6.4e-6, 1e-6, 100e-12, (F(2), F(4, 3)), 19.143e-3)
    assert c_out == pytest.approx(320e-12, rel=1e-3)


def test_output_capacitance_out_of_reach_fails():
    with pytest.raises(sizing.SizingError, match="no C_OUT"):
        sizing.output_capacitance(1.0, 1e-6, 100e-12, (F(2),), 1e-6)


# ----------------------------------------------------------------------------
# Judges just past their limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, expected", [(1.15, True), (1.1501, False), (0.85, True), (0.8499, False)])
def test_window(factor, expected):
    assert sizing.within_window(22e3 * factor, 22e3, 0.15) is expected


@pytest.mark.parametrize("value, expected", [(348e-15, True), (348.001e-15, False)])
def test_budget(value, expected):
    assert sizing.within_budget(value, 348e-15) is expected


# ----------------------------------------------------------------------------
# Least and greatest in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_least_and_greatest_in_both_orders(items):
    assert sizing.least(items, key=lambda item: item[1])[0] == "a"
    assert sizing.greatest(items, key=lambda item: item[1])[0] == "b"


def test_tie_is_undecided():
    with pytest.raises(sizing.SizingError, match="tie"):
        sizing.least([("a", 1.0), ("b", 1.0)], key=lambda item: item[1])


def test_empty_choice_fails():
    with pytest.raises(sizing.SizingError):
        sizing.least([], key=lambda item: item)


# ----------------------------------------------------------------------------
# Switch devices and widths
# ----------------------------------------------------------------------------

def switch_at(potential):
    return losses.Switch("charge", "n", "c", F(1), potential)


def test_device_choice_across_the_band(designer):
    low = sizing.choose_device(designer.tables, switch_at(0.1), designer.choices, designer.corners, 1e6, designer.lengths)
    high = sizing.choose_device(designer.tables, switch_at(1.6), designer.choices, designer.corners, 1e6, designer.lengths)
    middle = sizing.choose_device(designer.tables, switch_at(0.9), designer.choices, designer.corners, 1e6, designer.lengths)
    assert low[0] == "nfet_01v8" and not low[2]
    assert high[0] == "pfet_01v8" and high[1] >= 0.25 and not high[2]
    assert middle[2], "a switch at 0.9 V needs a bootstrapped gate at ss_cold"


def candidate_merits(designer, potential, lengths):
    """Merit of each plain candidate under the band limit, worked from the tables."""
    choices, tables = designer.choices, designer.tables
    hot = designer.corners[choices.energy_corner]
    found = {}
    for device in sizing.DEVICES:
        for length in lengths:
            if device.startswith("pfet") and length < 0.25:
                continue
            resistivity = tables.resistance(device, length, choices.resistance_corner, potential)
            if resistivity <= choices.band_limit:
                energy = (tables.gate_capacitance(device, length, choices.energy_corner) * hot.vdd ** 2 * 1e6
                          + tables.leakage(device, length, choices.energy_corner) * hot.vdd)
                found[device, length] = resistivity ** 0.5 * energy
    return found


@pytest.mark.parametrize("lengths", [(0.15, 0.25, 0.35), (0.35, 0.25, 0.15)])
@pytest.mark.parametrize("potential, device", [(0.1, "nfet_01v8"), (1.6, "pfet_01v8")])
def test_device_choice_takes_the_least_merit(designer, lengths, potential, device):
    chosen = sizing.choose_device(designer.tables, switch_at(potential), designer.choices, designer.corners, 1e6,
                                  lengths)
    merits = candidate_merits(designer, potential, lengths)
    assert len(merits) >= 2
    least_candidate = min(merits, key=merits.get)
    assert chosen[:2] == least_candidate and chosen[0] == device
    assert all(merits[least_candidate] < merit for key, merit in merits.items() if key != least_candidate)


class EvenTables:
    """Device tables in which every candidate has one resistance per width."""

    def __init__(self, tables, resistivity):
        self.tables, self.resistivity = tables, resistivity

    def resistances(self, devices, corner, node_voltages):
        return np.full((len(node_voltages), len(devices)), self.resistivity)

    def gate_capacitance(self, device, length, corner):
        return self.tables.gate_capacitance(device, length, corner)

    def leakage(self, device, length, corner):
        return self.tables.leakage(device, length, corner)


# With one resistance for all, nfet_01v8 at one length merits the same in
# both places where a length is listed twice, and the choice is undecided.
def test_device_choice_tie_is_undecided(designer):
    tables = EvenTables(designer.tables, 1e3)
    with pytest.raises(sizing.SizingError, match="two choices tie"):
        sizing.choose_devices(tables, [0.1], designer.choices, designer.corners, 1e6, (0.15, 0.15))
    chosen = sizing.choose_devices(tables, [0.1, 1.6], designer.choices, designer.corners, 1e6, (0.15, 0.25))
    assert [choice[:3] for choice in chosen] == [("nfet_01v8", 0.15, False)] * 2


def test_widths_meet_the_fsl_target(designer):
    network = designer.network((F(2), F(4, 3)), tuple(designer.topology.chain))[0]
    nodes, _ = losses.potentials(network, {"solar": 0.28, "piezo": 0.88})
    found = losses.switches(network, nodes)
    targets = {"solar": 8e3, "piezo": 5e3}
    choices = dataclasses.replace(designer.choices, least_width=0.0)
    sized = sizing.size_switches(found, designer.pump_of, targets, designer.tables, choices, designer.corners, 1e6,
                                 designer.lengths)
    for name, target in targets.items():
        assert losses.fsl_resistance([item for item in sized if item.pump == name]) == pytest.approx(target, rel=1e-9)


# ----------------------------------------------------------------------------
# Whole sizing on a one-point grid
# ----------------------------------------------------------------------------

def test_size_on_one_point(designer):
    result = sizing.size(designer)
    assert result.design.pair == (F(2), F(4, 3))
    assert result.optimal_pair == (F(2), F(4, 3))
    assert result.capacitance == 100e-12 and result.frequency == 1e6
    assert 300e-12 < result.output_capacitance < 400e-12
    assert result.ripple <= result.ripple_limit
    assert designer.in_limits(result.design)


# ----------------------------------------------------------------------------
# Choices on grids of two points and more
# ----------------------------------------------------------------------------

def proof_designer(**changes):
    corners, rows = sizing.read_specification(LIMITS, ["solar", "piezo"])
    choices = dataclasses.replace(sizing.Choices(), **changes)
    return sizing.Designer(topology.read(PROOF), devices.DeviceTables.load(TABLES), corners, rows, choices)


# End-to-end efficiency at the design pair: 73.21 % at 100 pF and 1 MHz,
# 74.41 % at 125 pF and 758 kHz and 73.60 % at 125 pF and 1 MHz; at 100 pF
# and 758 kHz no pair keeps both ports within the specification. With 1.5
# points of slack the least C, 100 pF, is taken at the one frequency where
# it has a pair, 1 MHz.
@pytest.mark.parametrize("capacitances", [(100e-12, 125e-12), (125e-12, 100e-12)])
@pytest.mark.parametrize("frequencies", [(758e3, 1e6), (1e6, 758e3)])
def test_grid_takes_the_least_capacitance_within_slack(capacitances, frequencies):
    designer = proof_designer(capacitances=capacitances, frequencies=frequencies, efficiency_slack=1.5)
    result = sizing.size(designer)
    assert (result.capacitance, result.frequency) == (100e-12, 1e6)
    efficiencies = {(c, f): eta for c, f, _, eta, _ in result.grid}
    assert efficiencies[125e-12, 758e3] > efficiencies[125e-12, 1e6] > efficiencies[100e-12, 1e6]
    assert efficiencies[100e-12, 758e3] is None


# At 125 pF and 758 kHz the design pair (2, 4/3) sits at -4.3 and +11.6
# percent and (2, 5/3) at -5.6 and -28.2 percent.
@pytest.mark.parametrize("window, inside", [(0.12, True), (0.11, False)])
def test_design_pair_flags_the_window(window, inside):
    designer = proof_designer(design_window=window)
    chain = ("solar.integer", "piezo.thirds", "piezo.integer", "solar.thirds")
    evaluation, margin = designer.design_pair(125e-12, 758e3, chain)
    assert evaluation.pair == (F(2), F(4, 3))
    assert margin is inside
    assert designer.in_window(evaluation) is inside
    outside = designer.evaluate((F(2), F(5, 3)), 125e-12, 758e3, chain)
    assert not designer.in_window(outside) and not designer.in_limits(outside)


@pytest.mark.parametrize("field, values", [("capacitances", (100e-12, 125e-12, 100e-12)), ("frequencies", ())])
def test_grid_with_repeated_or_no_values_fails(field, values):
    with pytest.raises(sizing.SizingError, match="repeats 1e-10" if values else "is empty"):
        proof_designer(**{field: values})


# ----------------------------------------------------------------------------
# Design point of the sizing datasheet
# ----------------------------------------------------------------------------

# The figures of doc/sizing.rst, section 3, as make size gave them with the
# default grid, held to their fourth significant figure.
def test_design_point_of_the_datasheet():
    corners, rows = sizing.read_specification(LIMITS)
    designer = sizing.Designer(topology.read(PROOF), devices.DeviceTables.load(TABLES), corners, rows)
    result = sizing.size(designer)
    design = result.design.point
    figure = functools.partial(pytest.approx, rel=5e-4)
    assert result.capacitance == 125e-12 and result.frequency == figure(758.1e3)
    assert result.chain == ("solar.integer", "piezo.thirds", "piezo.integer", "solar.thirds")
    assert result.design.pair == result.optimal_pair == (F(2), F(4, 3))
    assert result.design_margin
    assert design.input_resistances == figure((21.06e3, 107.2e3))
    assert design.charge_ratios == figure((2.299, 1.371))
    assert design.output_voltage == figure(1.616) and design.output_power == figure(10.44e-6)
    assert design.end_to_end_efficiency == figure(74.41) and design.conversion_efficiency == figure(74.56)
    assert result.design.input_capacitances == figure((1.054e-9, 206.7e-12))
    assert result.output_capacitance == figure(476.3e-12) and result.ripple == figure(13.21e-3)
    assert result.design.gate_capacitance_hot == figure(62.33e-15)
    assert sum(estimate for _, _, estimate, _ in result.budget) == figure(346.3e-15)
    assert result.budget_power == figure(1.417e-6)
    predicted = {prediction.corner: prediction.rows for prediction in result.predictions}
    assert [predicted[corner]["r_in_solar"][0] for corner in ("tt", "ss_cold", "ff_hot")] == figure(
        [21.06, 20.95, 21.49])
    assert all(met for rows in predicted.values() for _, _, _, met in rows.values())


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["[[corner]]\nname = \"tt\"\n", "not toml ["])
def test_bad_specification_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_specification(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.read_specification(tmp_path / "missing.toml")


def run_size(arguments):
    runner = CliRunner()
    with runner.isolated_filesystem():
        result = runner.invoke(main, ["size"] + arguments)
        left = sorted(os.listdir("."))
        files = sorted(os.listdir("out")) if os.path.isdir("out") else []
        data = json.loads(Path("out/sizing.json").read_text()) if "sizing.json" in files else None
        text = Path("out/report.md").read_text() if "report.md" in files else ""
    return result, left, files, data, text


def test_size_command_writes_the_report():
    result, left, files, data, report_text = run_size([str(PROOF), "-o", "out", "--limits", str(LIMITS),
                                          "--capacitances", "100p", "--frequencies", "1meg"])
    assert result.exit_code == 0, result.output
    assert left == ["out"]
    assert files == ["loss_frequency.png", "power_pairs.png", "report.md", "sizing.json"]
    assert data["design_pair"]["pair"] == ["2", "4/3"]
    headings = [line for line in report_text.splitlines() if line.startswith("## ")]
    assert [heading.split()[1] for heading in headings] == [str(k) for k in range(1, 10)]


@pytest.mark.parametrize("arguments, words", [
    ([str(CASES / "topology_garbled.toml"), "-o", "out"], "garbled TOML"),
    ([str(PROOF), "-o", "out", "--limits", "missing.toml"], "missing.toml"),
    ([str(PROOF), "-o", "out", "--frequencies", "1x"], "'1x' is not a number"),
    ([str(PROOF), "-o", "out", "--limits", str(LIMITS), "--tables", str(CASES / "no_such_table.tsv")],
     "no_such_table.tsv"),
])
def test_size_command_bad_input_writes_nothing(arguments, words):
    result, left, files, _, _ = run_size(arguments)
    assert result.exit_code != 0
    assert words in result.output
    assert left == [] and files == []


# ----------------------------------------------------------------------------
# Figures worked by hand
# ----------------------------------------------------------------------------

def test_mim_side_and_plate_ratio_by_hand():
    # 100 pF at 2 fF/um2 with 0.15 um added to each side: sqrt(5e4) - 0.15 =
    # 223.457 um. Metal3 over substrate at 12.37 aF/um2 and 41 aF/um of edge:
    # (12.37e-18 x 223.457^2 + 41e-18 x 4 x 223.457) / 100 pF = 0.654 percent.
    choices = sizing.Choices()
    assert sizing.mim_side(100e-12, choices) == pytest.approx(223.457, abs=1e-3)
    assert sizing.plate_alpha(100e-12, choices) == pytest.approx(0.00654, rel=2e-3)


def test_input_capacitor_by_hand():
    # (15 uA)^2 / (2 x 1 MHz x 0.03 x 4.5 uW) = 833.3 pF, whose loss
    # (15 uA)^2 / (2 x 833.3 pF x 1 MHz) = 135 nW is 3 percent of 4.5 uW.
    c_in = sizing.input_capacitance(15e-6, 4.5e-6, 1e6, 0.03)
    assert c_in == pytest.approx(833.33e-12, rel=1e-4)
    assert losses.input_capacitor_loss(15e-6, c_in, 1e6) == pytest.approx(135e-9, rel=1e-6)


def test_gate_capacitance_and_leakage_by_hand(designer):
    tables = designer.tables
    plain = sizing.SizedSwitch(switch_at(0.1), "solar", "nfet_01v8", 0.15, False, 1e3, 2.0)
    boosted = sizing.SizedSwitch(switch_at(0.9), "piezo", "nfet_01v8", 0.15, True, 1e3, 3.0)
    unit = tables.gate_capacitance("nfet_01v8", 0.15, "ff_hot")
    # 2 um plain plus 3 um with a boost capacitor as large as its gate
    assert sizing.gate_capacitance([plain, boosted], tables, "ff_hot", designer.choices) == pytest.approx(8 * unit)
    leak = tables.leakage("nfet_01v8", 0.15, "ff_hot")
    assert sizing.switch_leakage([plain, boosted], tables, "ff_hot", 1.95) == pytest.approx(5 * leak * 1.95)


def test_reference_point(designer):
    # I_L near 6.4 uA at the optimum needs C f >= 9 x 6.4 uA / 0.64 V = 90 uS,
    # the least capacitance of the grid that reaches it at 1 MHz being 100 pF.
    assert sizing.reference_point(designer) == (100e-12, 1e6)


# The lines beside the switch gates hold 45 + 40 + 78 + 20 fF at their
# budget and 101 fF for the phase generator as drawn, 284 fF. P_Q is taken
# at ff_hot, 1.95 V, and at 1 MHz whatever the switching frequency, with
# 0.1 uW of leakage.
def test_budget_power_by_hand():
    result = sizing.size(proof_designer(capacitances=(125e-12,), frequencies=(758e3,)))
    gates = result.design.gate_capacitance_hot
    assert [estimate for _, _, estimate, _ in result.budget] == pytest.approx(
        [gates, 45e-15, 40e-15, 78e-15, 101e-15, 20e-15], rel=1e-12)
    assert sum(allowed for _, allowed, _, _ in result.budget) == pytest.approx(348e-15, rel=1e-12)
    assert result.budget_power == pytest.approx((gates + 284e-15) * 1.95 ** 2 * 1e6 + 0.1e-6, rel=1e-12)
    assert result.frequency == 758e3


@pytest.mark.parametrize("solar, expected", [(16.5e3, True), (16.49e3, False), (27.5e3, True), (27.51e3, False)])
def test_specification_rows_just_past(designer, solar, expected):
    point = dataclasses.make_dataclass("Point", ["input_resistances"])((solar, 96e3))
    evaluation = dataclasses.make_dataclass("Evaluation", ["point"])(point)
    assert designer.in_limits(evaluation) is expected


# ----------------------------------------------------------------------------
# Output folder
# ----------------------------------------------------------------------------

def test_size_refuses_a_foreign_folder():
    runner = CliRunner()
    with runner.isolated_filesystem():
        os.mkdir("out")
        Path("out/notes.txt").write_text("keep me\n")
        result = runner.invoke(main, ["size", str(PROOF), "-o", "out", "--limits", str(LIMITS)])
        assert result.exit_code != 0
        assert "notes.txt, which no sizing wrote" in result.output
        assert Path("out/notes.txt").read_text() == "keep me\n"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# A 100 um plate holds 2.231 fF/um2 x 1e4 um2 + 4 x 100 um x 0.35 fF/um =
# 22.45 pF at the high corner, 17.79 pF at the low one and 20.08 pF typical
@pytest.mark.parametrize("cap, expected", [("high", 22.45 / 20.076), ("low", 17.792 / 20.076), ("typical", 1.0)])
def test_mim_scale_by_hand(cap, expected):
    assert sizing.mim_scale(sizing.Choices(), 100.0, cap) == pytest.approx(expected, rel=1e-4)


def test_mim_scale_of_an_unknown_corner_fails():
    with pytest.raises(sizing.SizingError, match="no cap_mim_m3_1 densities for the nokit capacitor corner"):
        sizing.mim_scale(sizing.Choices(), 100.0, "nokit")


def test_corner_resistances_by_hand(designer):
    plain = sizing.SizedSwitch(switch_at(0.3), "solar", "nfet_01v8", 0.15, False, 1e3, 2.0)
    boosted = sizing.SizedSwitch(switch_at(0.9), "piezo", "nfet_01v8", 0.25, True, 1e3, 4.0)
    found = sizing.corner_resistances([plain, boosted], designer.tables, "ff_hot")
    tables = designer.tables
    assert found.tolist() == pytest.approx([tables.resistance("nfet_01v8", 0.15, "ff_hot", 0.3) / 2.0,
                                            tables.resistance("nfet_01v8", 0.25, "ff_hot", 0.0) / 4.0])


@pytest.fixture(scope="module")
def design_point():
    designer = proof_designer(capacitances=(125e-12,), frequencies=(758.1e3,))
    chain = ("solar.integer", "piezo.thirds", "piezo.integer", "solar.thirds")
    return designer, designer.evaluate((F(2), F(4, 3)), 125e-12, 758.1e3, chain)


# The piezo port reads 107.18 kOhm at tt, 106.79 at ss_cold and 108.38 at
# ff_hot; a maximum just under the highest of them is missed there alone
@pytest.mark.parametrize("high, missed", [(108.3, ["ff_hot"]), (108.4, []), (107.0, ["tt", "ff_hot"])])
def test_prediction_marks_the_corners_past_a_limit(design_point, high, missed):
    designer, design = design_point
    held = designer.limits
    try:
        designer.limits = dict(held) | {"r_in_piezo": (72.0, high)}
        found = sizing.predict(designer, design)
    finally:
        designer.limits = held
    assert [prediction.corner for prediction in found if prediction.rows["r_in_piezo"][3] is False] == missed


def test_prediction_of_a_row_without_a_limit_is_not_judged(design_point):
    designer, design = design_point
    held = designer.limits
    try:
        designer.limits = {name: bounds for name, bounds in held.items() if name != "pce"}
        found = sizing.predict(designer, design)
    finally:
        designer.limits = held
    assert all(prediction.rows["pce"][3] is None for prediction in found)
    assert all(prediction.rows["eta_e2e"][3] is True for prediction in found)


# ----------------------------------------------------------------------------
# Switch scale
# ----------------------------------------------------------------------------

# The widths' rise in output impedance, found again from the sized switches
# at ss_cold against the settled output impedance
def test_switch_rise_found_again(design_point):
    designer, design = design_point
    _, linear = designer.network(design.pair, design.chain)
    resistances = sizing.corner_resistances(design.switches, designer.tables, "ss_cold")
    arguments = ([design.capacitance], [design.frequency])
    slope = losses.output_resistances(linear, *arguments, [resistances])[0]
    settled = losses.output_resistances(linear, *arguments, losses.ideal_resistances(linear, *arguments))[0]
    assert slope / settled - 1 == pytest.approx(0.077, rel=1e-3)
    assert design.switch_rise == pytest.approx(slope / settled - 1, rel=1e-9)


# A rise of fifty times the settled impedance lies beyond even the least
# widths, which are then taken
def test_switch_rise_out_of_reach_takes_the_least_widths():
    designer = proof_designer(capacitances=(125e-12,), frequencies=(758.1e3,), switch_rise=50.0)
    chain = ("solar.integer", "piezo.thirds", "piezo.integer", "solar.thirds")
    design = designer.evaluate((F(2), F(4, 3)), 125e-12, 758.1e3, chain)
    assert all(item.width == designer.choices.least_width for item in design.switches)
    assert design.switch_rise < 50.0


@pytest.mark.parametrize("target", [0.0, -1e-3])
def test_output_capacitance_without_a_target_fails(target):
    with pytest.raises(sizing.SizingError, match="can't be held"):
        sizing.output_capacitance(6.4e-6, 1e-6, 100e-12, (F(2), F(4, 3)), target)
