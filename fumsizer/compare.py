# ----------------------------------------------------------------------------
# compare.py    Full model beside its ngspice transient
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from fumsizer import losses, periodic, transient

# Cycles of each run and of each averaging window. The load's time
# constant, R_L C_OUT, is about 90 cycles at the design point, and a run
# starts from the model's operating point, so the last two windows of 20
# cycles show whether the transient has moved away from it.
CYCLES = 240
WINDOW = 20

# Held runs settle within a few cycles, having no slow mode
HELD_CYCLES = 60
HELD_WINDOW = 10

# Output voltages of the held runs, over the ideal stack of the port voltages
HELD_OUTPUTS = (1.0, 0.9)


@dataclass
class Row:
    name: str
    unit: str
    model: float
    transient: float

    @property
    def difference(self):
        return self.transient / self.model - 1


@dataclass
class Comparison:
    evaluation: object
    rows: list
    runs: list          # Figures of each run


def converter_values(designer, evaluation):
    """Values of the sized converter at its point, as the full model takes them."""
    choices = designer.choices
    return periodic.Values(
        np.array([evaluation.capacitance]), np.array([evaluation.frequency]), np.array([choices.alpha]),
        np.array([evaluation.resistances]),
        sources=[(float(pump.open_circuit), float(pump.resistance)) for pump in designer.pumps],
        input_capacitances=np.array([evaluation.input_capacitances]),
        load_resistance=float(designer.topology.load_resistance),
        output_capacitances=np.array([evaluation.output_capacitance]), dead_share=choices.dead_share)


def held_values(designer, evaluation, frequency):
    """Values with the ports and the output held and no plates, at two output voltages."""
    point = evaluation.point
    ideal = float(np.dot(point.port_voltages, [float(ratio) for ratio in evaluation.pair]))
    count = len(HELD_OUTPUTS)
    return periodic.Values(
        np.full(count, evaluation.capacitance), np.full(count, frequency), np.zeros(count),
        np.tile(evaluation.resistances, (count, 1)), port_voltages=np.tile(point.port_voltages, (count, 1)),
        output_voltage=np.array([share * ideal for share in HELD_OUTPUTS]), dead_share=designer.choices.dead_share)


def compare(designer, evaluation, folder, cycles=CYCLES, window=WINDOW, held_cycles=HELD_CYCLES,
            held_window=HELD_WINDOW, progress=lambda text: None):
    """Run the converter and its held output at f and f/2, and set each figure beside the model's."""
    _, linear = designer.network(evaluation.pair, evaluation.chain)
    circuit = linear.circuit
    point = evaluation.point
    names = designer.names

    values = converter_values(designer, evaluation)
    start = periodic.steady(circuit, values).starts[0, 0]
    progress(f"converter at {evaluation.frequency / 1e6:.4g} MHz, {cycles} cycles")
    found = transient.run(circuit, values, start, folder / "converter", cycles, window)
    runs = [found]
    rows = [Row("V_OUT", "V", point.output_voltage, found.output_voltage),
            Row("I_L", "A", point.load_current, found.load_current),
            Row("P_OUT", "W", point.output_power, found.output_power),
            Row("ripple", "V", point.ripple, found.ripple)]
    for k, name in enumerate(names):
        rows += [Row(f"V_{name}", "V", point.port_voltages[k], float(found.port_voltages[k])),
                 Row(f"I_{name}", "A", point.port_currents[k], float(found.port_currents[k])),
                 Row(f"R_IN {name}", "Ohm", point.input_resistances[k], float(found.input_resistances[k])),
                 Row(f"I_{name} / I_L", "", point.charge_ratios[k], float(found.charge_ratios[k]))]

    # Output slope with held ports and no plates
    for label, frequency in (("f", evaluation.frequency), ("f/2", evaluation.frequency / 2)):
        held = held_values(designer, evaluation, frequency)
        model_slope = losses.output_resistances(linear, held.capacitances[:1], held.frequencies[:1],
                                                held.resistances[:1], held.port_voltages[:1],
                                                designer.choices.dead_share)[0]
        starts = periodic.steady(circuit, held).starts[:, 0]
        currents = []
        for k in range(len(HELD_OUTPUTS)):
            progress(f"held output at {frequency / 1e6:.4g} MHz and {held.output_voltage[k]:.4g} V, {held_cycles} cycles")
            run = transient.run(circuit, held, starts[k], folder / f"held_{label.replace('/', '_')}_{k}",
                                held_cycles, held_window, point=k)
            runs.append(run)
            currents.append(run.load_current)
        slope = (held.output_voltage[0] - held.output_voltage[1]) / (currents[1] - currents[0])
        rows.append(Row(f"R_OUT at {label}", "Ohm", float(model_slope), float(slope)))
    return Comparison(evaluation, rows, runs)
