..
   ----------------------------------------------------------------------------
   phase_gen.rst    Datasheet of the two-phase generator
   ----------------------------------------------------------------------------

=========================================
phase_gen, non-overlapping two-phase clock
=========================================

1 Design
========

phase_gen turns the oscillator clock CLK into the two non-overlapping phases
of the charge pumps, each with its complement. Two cross-coupled NOR gates
form the loop. The NOR of path A takes CLKB, PH2 and ENB, and the NOR of
path B takes CLK, PH1 and ENB. Each NOR drives two phase drivers, the first
making the complement and the second the phase, and the feedback to the
other NOR is taken from the second driver, so that a phase turns on only
after the other phase has turned off at the driver outputs.

The delay stage of each path sits between its NOR and its first driver. The
NOR's pull-up output and pull-down output are two separate nodes, joined by
a res_xhigh_po_0p35 resistor of two 30 um segments in series. The first
driver takes its PMOS gate from the pull-up output and its NMOS gate from
the pull-down output. When the NOR turns on, the PMOS stack raises the
pull-up output at once, which turns the driver's PMOS off, and the driver's
NMOS pulls the complement down only once the pull-down output, charged
through the resistor, passes its threshold. When the NOR turns off, its
NMOS gates pull the pull-down output down at once and the pull-up output
follows through the resistor. The first driver therefore never conducts
through both devices on the slow ramps, and its output is held by its load
while both devices are off.

The first PMOS of each NOR's pull-up stack is gated by ENB, which is static
while the clock runs, and is 3 um long. It limits the current that charges
the resistor and the capacitance along it, which lengthens the non-overlap
at almost no switched charge: its gate does not move, and the charge that
its channel lends at each turn-on is charge that the nodes below would
have drawn from VDD anyway. The resistor keeps the pull-down output clear
of that charge, so the loan does not cut the delay short.

Every PMOS has VDD across it when off and is 0.25 um long or more, which
holds its leakage at 85 C to a few picoamperes per micrometre.

2 Ports
=======

The ports are listed below in the order of the schematic and the layout.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Clock from the ring oscillator; PH1 follows its high half
   * - EN
     - input
     - Enable; low holds PH1 and PH2 low, so every switch is open
   * - PH1, PH1B
     - output
     - Phase 1 and its complement
   * - PH2, PH2B
     - output
     - Phase 2 and its complement
   * - VDD, VSS
     - supply
     - Controller supply and ground

3 Devices
=========

The sizes below are those of ``cells/phase_gen/phase_gen.params.tcl``, which
both the schematic and the layout script read. The cell holds 24
transistors and two resistors.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - Input inverters (CLK, EN)
     - 0.42 / 0.15
     - 0.42 / 0.25
   * - NOR, three inputs
     - 0.42 / 0.15, three in parallel
     - 0.42 / 3.0 (ENB), 0.42 / 0.25 (other phase), 0.42 / 0.25 (clock), in series from VDD
   * - First driver, gates split across the resistor
     - 0.42 / 0.15
     - 0.42 / 0.25
   * - Second driver
     - 0.42 / 0.15
     - 0.42 / 0.25

Each path also holds two res_xhigh_po_0p35 segments of 30 um in series,
about 440 kOhm in all at tt and 27 C, 510 kOhm at ss_cold and 380 kOhm at
ff_hot. The schematic draws each path's resistor as one device of the total
length; the layout folds it in two segments, and LVS merges them.

``fumsizer clock`` writes the parameter file. Every transistor is at the
least width, and the long ENB PMOS at 3 um, because each extra micrometre of
gate adds switched charge. The tool chooses the segment length from the
phase table ``fumsizer/data/phase_sky130.tsv``, which ``fumsizer
calibrate-clock`` writes from the phases testbench run on the schematic
netlist at 22, 26, 30, 34 and 38 um and at each corner. The schematic has no
junction areas and no wiring, so the tool scales the table's non-overlap by
1.556 and its switched capacitance by 1.629, the ratios of the extracted
cell to the schematic at ff_hot with 30 um segments. It takes the shortest
segment whose scaled non-overlap at ff_hot reaches 2.35 ns, which keeps 30
mismatch samples above 2 ns, and whose scaled switched capacitance stays
within the 40 fF line at every corner. That is 30 um, predicted at 2.41 ns
and 35.2 fF at ff_hot, 3.16 ns and 31.0 fF at tt, and 5.19 ns and 26.6 fF
at ss_cold. The two ratios come from this cell as drawn, so the prediction
at ff_hot equals the measurement there by construction; at tt and ss_cold
it lies 0.5 ns and 1.5 ns below the measured non-overlap.

4 Operation
===========

While EN is high, PH1 is high during the high half of CLK and PH2 during the
low half, with a gap between them. A phase turns off at the later of its true
net falling through VDD/2 and its complement rising through VDD/2, and turns
on at the earlier of its true net rising and its complement falling. At each
turn-on of one phase, the gap runs back to the turn-off that ends the latest
pulse of the other phase. If the other phase is still on at that turn-on, its
turn-off comes later and the gap is negative. Non-overlap is the least gap
over both transitions and every measured cycle.

``fumsizer.measure.phases`` computes it from the waveforms that the phases
testbench writes. It refuses a record in which the top of any phase net's
swing differs from the supply by more than 10 percent, in which the turn-ons
of the two phases do not alternate, or in which a turn-on inside the record
has no turn-off of the other phase to pair with.

The resistor delays the turn-off of a phase as well as its turn-on, so each
phase follows its clock edge by the NOR, the delay stage and both drivers.
Each complement net floats at its level for the length of the delay, held by
the load it drives.

While EN is low, ENB turns off the first PMOS of both stacks and holds both
pull-down outputs low, so PH1 and PH2 stay low and PH1B and PH2B stay high
whatever CLK does.

5 Results
=========

The figures below come from ``signoff run -j 4 signoff/harvester.toml`` and
``signoff sim signoff/harvester.toml phases --corner tt,ss_cold,ff_hot
--samples 0``, run on the extracted layout of the uncommitted working tree
on top of commit c882ccd. Commit d2ddc1f holds the phase_gen sources of
that run unchanged, with the parameter file as fumsizer clock writes it,
and the later runs named below used those sources. The phases testbench
drives CLK at 1 MHz, loads each of the four phase nets with 20 fF, skips
three clock periods after EN rises and measures six. Non-overlap is given
over 30 mismatch samples at each corner, and energy and switched
capacitance at the corner without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_nov, least of 30 (ns)
     - t_nov, greatest of 30 (ns)
     - t_nov without mismatch (ns)
     - Energy per cycle (fJ)
     - Switched capacitance beyond the load (fF)
   * - tt
     - 3.22
     - 4.04
     - 3.64
     - 368
     - 33.6
   * - ss_cold
     - 5.97
     - 7.39
     - 6.70
     - 288
     - 32.6
   * - ff_hot
     - 2.16
     - 2.63
     - 2.42
     - 438
     - 35.2

The locked row t_nov of at least 1 ns is met at every corner and sample,
and the target of 2 to 4 ns at ff_hot is met in every sample. The project
row phase_gen_line holds the switched capacitance to the cell's 40 fF line
of the quiescent budget and is met at every corner, with 4.8 fF to spare at
ff_hot. The stretch row phase_gen_switched, at 20 fF, is missed.

The testbench integrates the supply current over the points of a 0.5 ns
output step, which errs on this cell by up to 3 fF either way. The
testbench's decks, run by hand in ngspice on the same extraction with a
50 ps step and the supply charge integrated in a capacitor, give 36.0 fF at
ff_hot, 33.6 fF at tt and 33.4 fF at ss_cold. Five mismatch samples at
ff_hot, the two lowest and the three highest of the sign-off run at 33.7 to
39.0 fF, read 35.2 to 36.7 fF that way. The cell therefore sits about 4 fF
below its line at ff_hot, whichever figure is taken.

The project row t_nov_loaded runs the same testbench with 62.5 fF on each
phase net at each corner without mismatch. Non-overlap read 4.55 ns at tt,
8.11 ns at ss_cold and 3.09 ns at ff_hot, so a heavier load lengthens the
gap rather than closing it.

The margin of 1.2 ns over the 1 ns limit at ff_hot, least of 30, is what
the multiplexers, switch drivers and bootstrap cells of the switch matrix
may take before the switch gates. Non-overlap at the switch gates is
measured once those cells exist.

The same testbench on the schematic netlist, which carries no wiring and no
junction areas, gives 21.3 fF and 1.32 ns at ff_hot, 19.1 fF at tt and
16.8 fF at ss_cold (``signoff sim -j 4 signoff/harvester.toml phases
--corner tt,ss_cold,ff_hot --schematic --samples 0`` on the same
sources). The layout therefore adds about 14 fF and 1.1 ns at ff_hot in wiring
and junctions. Each resistor head, 2.16 um of contacted poly, reads 0.36 fF
in the extraction, which is why the resistor is folded once only.

6 Crossing conditions
=====================

The phases testbench ran once at each crossing condition without mismatch,
with the phases line of ``make crossings``, ``signoff sim -j 4
signoff/crossings.toml phases`` at the nine crossings, on the same
sources; its output is kept in ``build/crossings/phases.txt``. Every crossing
meets the 1 ns limit and the 40 fF line, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, passives
     - t_nov (ns)
     - Switched capacitance (fF)
   * - ss_hot_low
     - ss, 1.60 V, 85 C, typical
     - 5.72
     - 34.9
   * - ff_cold_high
     - ff, 1.95 V, -40 C, typical
     - 2.71
     - 32.2
   * - ff_hot_low
     - ff, 1.60 V, 85 C, typical
     - 3.88
     - 33.7
   * - sf_typical
     - sf, 1.80 V, 27 C, typical
     - 3.51
     - 32.4
   * - fs_typical
     - fs, 1.80 V, 27 C, typical
     - 3.93
     - 35.4
   * - ss_cold_passives_low
     - ss, 1.60 V, -40 C, low
     - 5.76
     - 31.4
   * - ff_hot_passives_high
     - ff, 1.95 V, 85 C, high
     - 2.98
     - 37.4
   * - tt_passives_high
     - tt, 1.80 V, 27 C, high
     - 3.99
     - 34.8
   * - tt_passives_low
     - tt, 1.80 V, 27 C, low
     - 3.32
     - 32.6

7 Planted fault
===============

The fault ``nov_bypass`` removes the delay stage of both paths in schematic
and layout. It joins each NOR's two outputs, which shorts the resistor and
feeds both gates of the first driver from the NOR output, and it gives the
first PMOS of each pull-up stack the standard length of 0.25 um. In the
sign-off run of section 5, non-overlap fell below 1 ns in 34 of the 90
samples, least 0.64 ns at ff_hot, so spec:t_nov failed and the fault was
caught. The table below splits the same figures by corner; it comes from
``signoff sim -j 4 signoff/harvester.toml phases --corner tt,ss_cold,ff_hot
--samples 30`` on a copy of the same sources with the patch applied, which
gave the sign-off run's least value and count again.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_nov, least of 30 (ns)
     - t_nov, greatest of 30 (ns)
   * - tt
     - 0.96
     - 1.19
   * - ss_cold
     - 1.88
     - 2.34
   * - ff_hot
     - 0.64
     - 0.75

8 Layout
========

The layout is drawn by ``cells/phase_gen/phase_gen.layout.tcl`` in two rows,
one a path, that share the VDD rail and the N-well, with their VSS rails at
the outer edges. Path A's row is drawn upside down above path B's, and path
B's row runs right to left and is slid along, so that each row's second
driver sits directly over or under the other row's second NOR input and
each phase reaches the other NOR on one short metal2 line. In each row the
input inverter comes first, then the NOR, whose 3 um PMOS reaches back
towards the inverter, then the two drivers. Gates are contacted at two levels
between the diffusions, so that the first driver's two gates and the NOR's
staggered inputs fit one above the other, and the local connections are in
li, with the NOR's NMOS drains joined on metal1. The clock inverter reaches
its NOR input on metal1 over the PMOS stack.

ENB, which is static, and CLK, whose charge the clock's own driver
supplies, run on metal3 in a channel at each end of the rows and over the
outer VSS rails, where they cross no phase net. Each path's two resistor segments lie in two rows beyond its VSS
rail, joined at their right-hand heads, and both ends land at the left-hand
heads under the NOR outputs that they connect to. The pull-down output,
whose capacitance adds to the delay, takes the outer row. The cell is
41.4 um by 11.6 um, 478.5 um2. It is clean in the KLayout deck and in
Magic's full rules, and matches its schematic in LVS.
