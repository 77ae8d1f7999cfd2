# ----------------------------------------------------------------------------
# report.py    Sizing report, data file and plots
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import os
import shutil
import tempfile
from fractions import Fraction
from pathlib import Path

from fumsizer.sizing import within_budget
from fumsizer.units import format_value

# Port voltage under which an NMOS gate is depleted, so that the input
# capacitor needs an accumulation-mode MOS capacitor or MIM
DEPLETION_LIMIT = 0.6


# ----------------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------------

def ratio_text(ratio):
    return str(Fraction(ratio))


def pair_text(pair):
    return f"({', '.join(ratio_text(r) for r in pair)})"


def point_data(evaluation, names):
    point = evaluation.point
    return {
        "pair": [ratio_text(r) for r in evaluation.pair],
        "load_current_a": point.load_current,
        "output_voltage_v": point.output_voltage,
        "output_power_w": point.output_power,
        "ports": {name: {
            "voltage_v": point.port_voltages[k],
            "current_a": point.port_currents[k],
            "charge_ratio": point.charge_ratios[k],
            "input_resistance_ohm": point.input_resistances[k],
            "input_power_w": point.input_powers[k],
            "ssl_resistance_ohm": point.ssl_resistances[k],
            "fsl_resistance_ohm": point.fsl_resistances[k],
            "input_capacitance_f": evaluation.input_capacitances[k],
        } for k, name in enumerate(names)},
        "output_resistance_ohm": point.output_resistance,
        "output_capacitance_f": evaluation.output_capacitance,
        "switch_rise_at_resistance_corner": evaluation.switch_rise,
        "losses_w": dict(point.losses),
        "quiescent_power_w": point.quiescent_power,
        "conversion_efficiency_pct": point.conversion_efficiency,
        "end_to_end_efficiency_pct": point.end_to_end_efficiency,
    }


def sizing_data(result, designer, inputs):
    names = designer.names
    design = result.design
    return {
        "generator": "fumsizer size",
        "topology": str(inputs["topology"]),
        "specification": str(inputs["specification"]),
        "device_tables": str(inputs["device tables"]),
        "choices": {key: value for key, value in dataclasses.asdict(designer.choices).items()},
        "reference_point": {"capacitance_f": result.reference[0], "frequency_hz": result.reference[1]},
        "chain": list(result.chain),
        "capacitance_f": result.capacitance,
        "frequency_hz": result.frequency,
        "mim_side_um": result.mim_side,
        "plate_alpha_solid": result.plate_alpha,
        "optimal_pair": point_data(result.optimal, names),
        "design_pair": point_data(design, names) | {"within_design_window": result.design_margin},
        "output_capacitance_f": result.output_capacitance,
        "ripple_v": result.ripple,
        "ripple_limit_v": result.ripple_limit,
        "switches": [{
            "phase": item.switch.phase, "node": item.switch.node, "capacitor": item.switch.capacitor,
            "pump": item.pump, "multiplier": ratio_text(item.switch.multiplier), "node_voltage_v": item.switch.potential,
            "device": item.device, "length_um": item.length, "width_um": item.width,
            "bootstrapped": item.bootstrapped, "resistance_ohm_um": item.resistivity,
            "resistance_typical_ohm": resistance,
        } for item, resistance in zip(design.switches, design.resistances)],
        "quiescent_budget": {
            "corner": designer.choices.energy_corner,
            "frequency_hz": designer.choices.quiescent_frequency,
            "lines": [{"line": line, "budget_f": allowed, "estimate_f": estimate, "source": source}
                      for line, allowed, estimate, source in result.budget],
            "budget_f": sum(allowed for _, allowed, _, _ in result.budget),
            "estimate_f": sum(estimate for _, _, estimate, _ in result.budget),
            "power_w": result.budget_power,
        },
        "predictions": [{
            "corner": prediction.corner, "capacitance_f": prediction.capacitance, "alpha": prediction.alpha,
            "reached": not isinstance(prediction.point, Exception),
            "rows": {row: {"figure": figure, "min": low, "max": high, "met": met}
                     for row, (figure, low, high, met) in prediction.rows.items()},
        } for prediction in result.predictions],
        "grid": [{"capacitance_f": c, "frequency_hz": f, "design_pair": pair and [ratio_text(r) for r in pair],
                  "end_to_end_efficiency_pct": eta, "within_design_window": margin}
                 for c, f, pair, eta, margin in result.grid],
    }


# ----------------------------------------------------------------------------
# Markdown report
# ----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report_text(result, designer, inputs):
    choices = designer.choices
    names = designer.names
    design, optimal = result.design, result.optimal
    hot = designer.corners[choices.energy_corner]
    lines = [
        "# Sizing of the harvester",
        "",
        f"Generated by `fumsizer size {inputs['topology']}`. Every figure below comes from the tool's full model at "
        f"the typical corner unless its row names another corner; none of them is a simulation result.",
        "",
        f"The specification was read from `{inputs['specification']}` and the device tables from "
        f"`{inputs['device tables']}`.",
        "",
        "## 1 Design point",
        "",
        "The chosen values and where each came from are listed below.",
        "",
        table(["Quantity", "Value", "From"], [
            ["Reference C f", f"{format_value(result.reference[0], 'F')} at {format_value(result.reference[1], 'Hz')}",
             f"x = I_L / (C f) at most V_OC / {choices.impedance_rule:g} on the weaker port, eq 17 and 18"],
            ["Unit flying capacitance C", format_value(result.capacitance, "F"),
             f"smallest C of the grid within {choices.efficiency_slack:g} point of the best end-to-end efficiency"],
            ["cap_mim_m3_1 plate", f"{result.mim_side:.1f} um square",
             f"{choices.mim_density * 1e15:g} fF/um2 on each side plus {choices.mim_edge:g} um"],
            ["Switching frequency f", format_value(result.frequency, "Hz"), "best end-to-end efficiency at that C"],
            ["Chain order", " / ".join(result.chain), "least plate loss and switch gate power at the design pair"],
            ["alpha used", f"{choices.alpha * 100:.2f} %",
             f"a solid plate alone gives {result.plate_alpha * 100:.2f} % by Magic's metal3 substrate rules; the rest is wiring"],
            ["Optimal pair", pair_text(result.optimal_pair), "eq 17 and 18 iterated on I_L, rounded"],
            ["Design pair", pair_text(design.pair),
             f"highest power with both ports within {choices.design_window:.0%} at tt" if result.design_margin else
             f"highest power with both ports within the specification's rows; no pair reaches the "
             f"{choices.design_window:.0%} design window, so the margin for the corners is not there"],
            ["C_OUT", format_value(result.output_capacitance, "F"),
             f"ripple expression with the chain's share, {choices.current_margin:.2f} x I_L and a code "
             f"{(choices.slow_code - 1) * 100:.0f} % slow, to {choices.ripple_share:.2f} of the limit"],
            ["Ripple at tt", format_value(result.ripple, "V"),
             f"periodic steady state, against a limit of {format_value(result.ripple_limit, 'V')}; the expression "
             f"that sizes C_OUT reads higher"],
        ]),
        "",
        "## 2 Ratio pairs",
        "",
        "The optimal pair and the design pair are compared below under the full model.",
        "",
    ]
    rows = []
    for label, evaluation in (("optimal", optimal), ("design", design)):
        point = evaluation.point
        for k, name in enumerate(names):
            source = designer.pumps[k].resistance
            rows.append([label, pair_text(evaluation.pair), name, format_value(point.input_resistances[k], "Ohm"),
                         f"{(point.input_resistances[k] / source - 1) * 100:+.1f} %", f"{point.charge_ratios[k]:.3f}",
                         format_value(point.port_currents[k], "A"), format_value(point.output_power, "W"),
                         f"{point.end_to_end_efficiency:.1f} %"])
    lines += [table(["Pair", "Ratios", "Port", "R_IN", "Against source", "Port current over I_L", "Port current",
                     "P_OUT", "End-to-end"], rows), ""]
    lines += ["The output power of every pair at the chosen C and f is listed below; a star marks the pairs whose "
              "ports lie within the design window.", ""]
    pair_rows = [[pair_text(pair), format_value(power, "W") if power else "no operating point",
                  " / ".join(format_value(r, "Ohm") for r in resistances) if resistances else "",
                  "*" if window else ""] for pair, power, resistances, window in result.pair_table]
    lines += [table(["Pair", "P_OUT", "R_IN", "Window"], pair_rows), "", "![Output power over ratio pairs](power_pairs.png)", ""]

    point = design.point
    lines += ["## 3 Losses at the design pair", "",
              "The power lost at the design pair is given below. The whole is the ports' power less P_OUT in the "
              "periodic steady state. Of it, charge redistribution is I_L^2 R_SSL, switch resistance is I_L^2 times "
              "the output impedance above R_SSL, and bottom plate is alpha C f dV^2 over the plates, dV taken between "
              "the ends of the phases. The last line is the rest, chiefly the plate charge drawn through the "
              "capacitors below each plate.", ""]
    loss_rows = [[name, format_value(value, "W")] for name, value in point.losses.items()]
    loss_rows.append(["quiescent power at tt", format_value(point.quiescent_power, "W")])
    lines += [table(["Loss", "Power"], loss_rows), "",
              f"PCE is {point.conversion_efficiency:.1f} % (eq 22) and end-to-end efficiency {point.end_to_end_efficiency:.1f} % (eq 24).",
              "", "![Loss against frequency](loss_frequency.png)", ""]

    lines += ["## 4 Input capacitors", "",
              "Each port's input capacitor is sized so that I^2 / (2 C_IN f), its loss when the charge phase settles "
              f"fully, is {choices.input_loss_share:.0%} of the port's power. The model solves the capacitor within "
              "the charge-phase network, where its loss is smaller.", ""]
    cin_rows = []
    for k, name in enumerate(names):
        voltage = point.port_voltages[k]
        kind = ("accumulation-mode MOS or MIM, since an NMOS gate is depleted at this voltage"
                if voltage < DEPLETION_LIMIT else "nfet_01v8 gate")
        cin_rows.append([name, format_value(voltage, "V"), format_value(design.input_capacitances[k], "F"), kind])
    lines += [table(["Port", "Port voltage", "C_IN", "Kind"], cin_rows), ""]

    lines += ["## 5 Switches", "",
              f"Each switch of the design pair is listed below. The widths go as the charge multiplier times the "
              f"square root of the resistance per width, and one scale for all is set at "
              f"{choices.resistance_corner} so that the switches raise the output impedance by "
              f"{choices.switch_rise:.1%} over its value with every phase settled, in the periodic steady state "
              f"with stiff ports and no plates. "
              f"A bootstrapped gate serves where no plain device is under "
              f"{format_value(choices.band_limit, 'Ohm um')} at {choices.resistance_corner}. R is the resistance "
              f"at {choices.typical_corner}.", ""]
    switch_rows = [[item.switch.phase, item.switch.capacitor, item.switch.node, f"{item.switch.potential:.3f} V",
                    ratio_text(item.switch.multiplier), item.device + (" bootstrapped" if item.bootstrapped else ""),
                    f"{item.length:g}", f"{item.width:.2f}", format_value(resistance, "Ohm")]
                   for item, resistance in zip(design.switches, design.resistances)]
    lines += [table(["Phase", "Capacitor", "Node", "Node voltage", "a", "Device", "L (um)", "W (um)", "R"], switch_rows), ""]
    fsl = ", ".join(f"{name} {format_value(r, 'Ohm')}" for name, r in zip(names, point.fsl_resistances))
    ssl = ", ".join(f"{name} {format_value(r, 'Ohm')}" for name, r in zip(names, point.ssl_resistances))
    lines += [f"R_SSL is {ssl}, {format_value(sum(point.ssl_resistances), 'Ohm')} in all, and the output impedance "
              f"with every phase settled is {format_value(point.settled_resistance, 'Ohm')}. With the switches at "
              f"{choices.typical_corner} it is {format_value(point.output_resistance, 'Ohm')}, and at "
              f"{choices.resistance_corner} {design.switch_rise:.1%} above the settled figure. For comparison, "
              f"2 sum(R a^2) at {choices.typical_corner} is {fsl}.", ""]

    allowed = sum(value for _, value, _, _ in result.budget)
    estimate = sum(value for _, _, value, _ in result.budget)
    limit = designer.limits["p_q"][1]
    lines += ["## 6 Quiescent budget", "",
              f"The switched capacitance at {choices.energy_corner} ({hot.vdd:g} V) is given line by line below, "
              "against the budget. The switch gates are sized here, the phase generator is taken at its measured "
              "figure as drawn, and the other lines stand at their budget until their parts are sized.", ""]
    budget_rows = [[line, f"{value * 1e15:.1f} fF", f"{guess * 1e15:.1f} fF", source]
                   for line, value, guess, source in result.budget]
    budget_rows.append(["total", f"{allowed * 1e15:.1f} fF", f"{estimate * 1e15:.1f} fF", ""])
    verdict = "within" if within_budget(estimate, allowed) else "over"
    lines += [table(["Line", "Budget", "Estimate", "Source"], budget_rows), "",
              f"The estimate is {verdict} the budget. With {format_value(choices.leakage_budget, 'W')} of leakage it "
              f"gives a P_Q of {format_value(result.budget_power, 'W')} at "
              f"{format_value(choices.quiescent_frequency, 'Hz')}, the specification's condition, against a limit "
              f"of {limit:g} uW. The switches alone leak about {format_value(design.leakage_hot, 'W')} at "
              f"{choices.energy_corner} with VDD across each.", ""]

    lines += ["## 7 Predicted rows at each corner", "",
              "The design is solved again at each corner of the specification, with C at the corner's capacitor "
              "corner, alpha C held, the switches at the corner's device tables and P_Q at the corner's VDD and "
              f"{format_value(choices.quiescent_frequency, 'Hz')}. Each predicted row is listed below with its "
              "figure and its limit.", ""]
    header = ["Row", "Limit"] + [prediction.corner for prediction in result.predictions]
    names_of_rows = list(dict.fromkeys(row for prediction in result.predictions for row in prediction.rows))
    prediction_rows = []
    for row in names_of_rows:
        low, high = next(prediction.rows[row][1:3] for prediction in result.predictions if row in prediction.rows)
        bound = " to ".join(f"{value:g}" for value in (low, high) if value is not None) if low and high else (
            f"min {low:g}" if low is not None else f"max {high:g}" if high is not None else "no row")
        cells = []
        for prediction in result.predictions:
            if row not in prediction.rows:
                cells.append("no operating point")
                continue
            figure, _, _, met = prediction.rows[row]
            cells.append(f"{figure:.4g}" + ("" if met is None else " met" if met else " MISSED"))
        prediction_rows.append([row, bound] + cells)
    lines += [table(header, prediction_rows), ""]
    missed = [(prediction.corner, row, values) for prediction in result.predictions
              for row, values in prediction.rows.items() if values[3] is False]
    if missed:
        for corner, row, (figure, low, high, _) in missed:
            over = figure - high if high is not None and figure > high else low - figure
            lines.append(f"Row {row} is predicted to miss at {corner} by {over:.3g}.")
    else:
        lines.append("Every predicted row is met at every corner.")
    lines += ["", "C and alpha at each corner are "
              + ", ".join(f"{prediction.corner} {format_value(prediction.capacitance, 'F')} and "
                          f"{prediction.alpha * 100:.3f} %" for prediction in result.predictions) + ".", ""]

    lines += ["## 8 Chain order", "", "The five orders that fall least short of the sources' available power, "
              "switch gate power added, at the reference point are listed below. Orders of equal cost differ only in "
              "where a stage that the pair bypasses sits, and the first of them in name order is taken.", ""]
    best = sorted(result.chain_scores)[:5]
    lines += [table(["Order", "Shortfall and gate power"],
                    [[" / ".join(order), format_value(cost, "W")] for cost, order in best]), ""]

    lines += ["## 9 Capacitance and frequency", "",
              "The design pair and end-to-end efficiency at each point of the grid are listed below; a dash marks a "
              "point with no pair inside the specification's impedance rows.", ""]
    grid_rows = [[format_value(c, "F"), format_value(f, "Hz"), pair_text(pair) if pair else "-",
                  f"{eta:.1f} %" if eta is not None else "-", ("yes" if margin else "no") if pair else "-"]
                 for c, f, pair, eta, margin in result.grid]
    lines += [table(["C", "f", "Design pair", "End-to-end", "Within design window"], grid_rows), ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_pairs(result, names, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = sorted({pair[0] for pair, *_ in result.pair_table})
    columns = sorted({pair[1] for pair, *_ in result.pair_table})
    values = [[float("nan")] * len(columns) for _ in rows]
    for pair, power, _, _ in result.pair_table:
        if power:
            values[rows.index(pair[0])][columns.index(pair[1])] = power * 1e6
    figure, axes = plt.subplots(figsize=(6, 6))
    image = axes.imshow(values, origin="lower", aspect="auto", cmap="viridis")
    axes.set_xticks(range(len(columns)), [str(c) for c in columns])
    axes.set_yticks(range(len(rows)), [str(r) for r in rows])
    axes.set_xlabel(f"{names[1]} ratio")
    axes.set_ylabel(f"{names[0]} ratio")
    axes.set_title(f"P_OUT (uW) at {result.capacitance * 1e12:.0f} pF, {result.frequency / 1e6:.3g} MHz")
    for pair, power, _, window in result.pair_table:
        if window:
            axes.plot(columns.index(pair[1]), rows.index(pair[0]), "w*", markersize=12)
    axes.plot(columns.index(result.design.pair[1]), rows.index(result.design.pair[0]), "rs", fillstyle="none", markersize=16)
    figure.colorbar(image, ax=axes)
    figure.subplots_adjust(left=0.11, right=0.98, bottom=0.09, top=0.94)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_losses(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = [f / 1e6 for f, *_ in result.frequency_sweep]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    names = list(result.frequency_sweep[0][1]) if result.frequency_sweep else []
    for name in names:
        top.plot(frequencies, [losses[name] * 1e6 for _, losses, _, _ in result.frequency_sweep], label=name)
    top.plot(frequencies, [q * 1e6 for _, _, q, _ in result.frequency_sweep], label="quiescent power")
    top.set_ylabel("power (uW)")
    top.legend()
    top.set_title(f"Design pair {pair_text(result.design.pair)} at {result.capacitance * 1e12:.0f} pF")
    bottom.plot(frequencies, [eta for *_, eta in result.frequency_sweep])
    bottom.axvline(result.frequency / 1e6, color="grey", linestyle=":")
    bottom.set_xlabel("switching frequency (MHz)")
    bottom.set_ylabel("end-to-end efficiency (%)")
    for axes in (top, bottom):
        axes.set_xscale("log")
        axes.grid(True, which="both", alpha=0.3)
    figure.subplots_adjust(left=0.1, right=0.97, bottom=0.08, top=0.95, hspace=0.08)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

OUTPUTS = ("sizing.json", "report.md", "power_pairs.png", "loss_frequency.png")
MANIFEST = OUTPUTS[0]


class OutputError(ValueError):
    """An output folder that a sizing can't write or must not replace."""


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def earlier_sizing(output):
    """Refuse a folder unless it is empty or holds only files that one sizing wrote, unchanged.

    The data file of a sizing records a digest of each other file it wrote,
    so a hand-written report.md, or a folder of that name, is told apart from
    the sizing's own.
    """
    entries = {entry.name: entry for entry in output.iterdir()}
    if not entries:
        return
    foreign = sorted(set(entries) - set(OUTPUTS))
    if foreign:
        raise OutputError(f"{output} holds {', '.join(foreign)}, which no sizing wrote; give an empty or new folder")
    for name, entry in entries.items():
        if entry.is_symlink() or not entry.is_file():
            raise OutputError(f"{entry} is not a file that a sizing wrote; give an empty or new folder")
    try:
        recorded = json.loads((output / MANIFEST).read_text())
        if recorded.get("generator") != "fumsizer size" or not isinstance(recorded.get("outputs"), dict):
            raise ValueError
    except (OSError, ValueError, AttributeError):
        raise OutputError(f"{output} holds no data file of a sizing that records its outputs, so its files may be "
                          "another's; give an empty or new folder") from None
    for name in sorted(set(entries) - {MANIFEST}):
        if recorded["outputs"].get(name) != digest(entries[name]):
            raise OutputError(f"{entries[name]} is not the file that the sizing of {output / MANIFEST} wrote; "
                              "give an empty or new folder")


def check_output(output):
    """Refuse, before any sizing, an output folder that can't be written or must not be replaced."""
    output = Path(output)
    if output.is_symlink():
        raise OutputError(f"{output} is a symbolic link; give the folder itself")
    place = output.resolve()
    here = Path.cwd().resolve()
    if place == here or place in here.parents:
        raise OutputError(f"{output} is the working folder or holds it; give a folder of the results' own")
    for ancestor in place.parents:
        if ancestor.exists():
            if not ancestor.is_dir():
                raise OutputError(f"{output} lies under {ancestor}, which is a file")
            if not os.access(ancestor, os.W_OK | os.X_OK):
                raise OutputError(f"{output} lies under {ancestor}, which can't be written")
            break
    if output.exists() and not output.is_dir():
        raise OutputError(f"{output} exists and is not a folder")
    if output.is_dir():
        earlier_sizing(output)


def umask():
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def write(result, designer, inputs, output):
    """Write sizing.json, report.md and the plots into output, whole or not at all.

    inputs names the topology, specification and device tables that the
    sizing read. Parent folders are made as needed and removed again if the
    writing fails, and an earlier sizing's folder is replaced only after its
    files are shown to be that sizing's.
    """
    output = Path(output)
    check_output(output)

    # Parent folders
    made = []
    for ancestor in reversed(output.resolve().parents):
        if not ancestor.exists():
            ancestor.mkdir(mode=0o777)
            made.append(ancestor)

    staging = earlier = None
    try:
        staging = Path(tempfile.mkdtemp(prefix=f".{output.name}.", dir=output.parent))
        staging.chmod(0o777 & ~umask())
        (staging / "report.md").write_text(report_text(result, designer, inputs) + "\n")
        plot_pairs(result, designer.names, staging / "power_pairs.png")
        plot_losses(result, staging / "loss_frequency.png")
        data = sizing_data(result, designer, inputs)
        data["outputs"] = {name: digest(staging / name) for name in OUTPUTS if name != MANIFEST}
        (staging / MANIFEST).write_text(json.dumps(data, indent=2) + "\n")

        # Replacing an earlier sizing
        if output.exists():
            earlier = Path(tempfile.mkdtemp(prefix=f".{output.name}.earlier.", dir=output.parent))
            os.replace(output, earlier / "folder")
        os.replace(staging, output)
        staging = None
    except BaseException:
        if staging is not None:
            shutil.rmtree(staging, ignore_errors=True)
        if earlier is not None and not output.exists():
            os.replace(earlier / "folder", output)
            earlier.rmdir()
            earlier = None
        for folder in reversed(made):
            try:
                folder.rmdir()
            except OSError:
                break
        raise
    if earlier is not None:
        for name in OUTPUTS:
            (earlier / "folder" / name).unlink(missing_ok=True)
        try:
            (earlier / "folder").rmdir()
            earlier.rmdir()
        except OSError:
            raise OutputError(f"the results are in {output}, but the earlier folder, moved to {earlier}, "
                              "gained files that no sizing wrote and is left there") from None
