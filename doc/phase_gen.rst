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
a res_xhigh_po_0p35 resistor of two 22 um segments in series. The first
driver takes its PMOS gate from the pull-up output and its NMOS gate from
the pull-down output. When the NOR turns on, the PMOS stack raises the
pull-up output at once, which turns the driver's PMOS off, and the driver's
NMOS pulls the complement down only once the pull-down output, charged
through the resistor, passes its threshold. When the NOR turns off, its
NMOS gates pull the pull-down output down at once and the pull-up output
follows through the resistor. The first driver therefore never conducts
through both devices on the slow ramps, and its output is held by its load
while both devices are off.

A fourth NMOS in each NOR, the hold device, pulls the pull-down output to
VSS while the other path's pull-up output is high. That output rises as soon
as the other NOR turns on and falls through its resistor after it turns off,
and the other path's complement starts to rise back to VDD only as it falls.
A path's delay stage therefore starts only once the other path's complement
is on its way back up, and the delay stage outlasts that rise. The feedback from the true net alone does not see a phase
that the clock ended after its complement fell and before its true net rose,
which ring_osc's start-up burst does (section 5). While the hold device waits
on a NOR that is already on, a current of at most VDD over the resistor,
7.1 uA at ff_hot, flows through it from the pull-up stack. The first driver has both devices off meanwhile, and
its complement holds its level on its load.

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
both the schematic and the layout script read. The cell holds 26
transistors and two resistors.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - Input inverters (CLK, EN)
     - 0.42 / 0.15
     - 0.42 / 0.25
   * - NOR, three inputs, and the hold device
     - 0.42 / 0.15, four in parallel
     - 0.42 / 3.0 (ENB), 0.42 / 0.25 (other phase), 0.42 / 0.25 (clock), in series from VDD
   * - First driver, gates split across the resistor
     - 0.42 / 0.15
     - 0.42 / 0.25
   * - Second driver
     - 0.42 / 0.15
     - 0.42 / 0.25

Each path also holds two res_xhigh_po_0p35 segments of 22 um in series,
324 kOhm in all at tt, 373 kOhm at ss_cold and 275 kOhm at ff_hot, by an
ngspice operating point of the pair at each corner. The schematic draws
each path's resistor as one device of the total length; the layout folds it
in two segments, and LVS merges them.

``fumsizer clock`` writes the parameter file. Every transistor is at the
least width, and the long ENB PMOS at 3 um, because each extra micrometre of
gate adds switched charge. The tool chooses the segment length from the
phase table ``fumsizer/data/phase_sky130.tsv``, which ``fumsizer
calibrate-clock`` writes from the phases testbench run on the schematic
netlist at 22, 26, 30, 34 and 38 um and at each corner. The schematic has no
junction areas and no wiring, so the tool scales the table's non-overlap by
1.734 and its switched capacitance by 1.498. These are the ratios of the
extracted cell to the schematic at ff_hot, both with the hold devices and
30 um segments, from ``signoff sim signoff/harvester.toml phases --corner
tt,ss_cold,ff_hot --samples 0`` on that cell, 2.982 ns and 39.27 fF, over
the table's 1.719 ns and 26.21 fF at 30 um. The
tool takes the shortest segment whose scaled non-overlap at ff_hot reaches
2.35 ns, which keeps 30 mismatch samples above 2 ns, and whose scaled
switched capacitance stays within the 40 fF line at every corner. That is
22 um, predicted at 2.39 ns and 33.6 fF at ff_hot, 3.25 ns and 26.2 fF at
tt, and 5.43 ns and 24.6 fF at ss_cold.

The prediction of non-overlap lies within 0.2 ns of the measurement at
ff_hot (section 5), but the prediction of switched capacitance lies 4.4 fF
below it. The table's switched capacitance carries the testbench's error of
up to 3 fF from integrating the supply charge on a 0.5 ns step, and its
30 um row, from which the ratio is taken, reads 26.2 fF between 22.4 fF at
26 um and 20.1 fF at 34 um. This stands on ``fumsizer:clock_model``.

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

The figures below come from run I of ``doc/cost.rst``, ``signoff run -j 8
signoff/harvester.toml`` on the extracted layout of the working tree on top
of commit 1c37255, whose phase_gen sources the commit after it holds
unchanged. The phases testbench drives CLK at 1 MHz, loads each of the four
phase nets with 20 fF, skips three clock periods after EN rises and
measures six. Non-overlap is given over 30 mismatch samples at each corner,
and energy and switched capacitance at the corner without mismatch. The
start figures come from the phases_start testbench described below; its
runs without mismatch come from ``signoff sim signoff/harvester.toml
phases_start --corner tt,ss_cold,ff_hot --samples 0`` on the same sources.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_nov, least of 30 (ns)
     - t_nov, greatest of 30 (ns)
     - t_nov without mismatch (ns)
     - Start from EN, least of 30 (ns)
     - Start from EN without mismatch (ns)
     - Energy per cycle (fJ)
     - Switched capacitance beyond the load (fF)
   * - tt
     - 3.46
     - 3.96
     - 3.88
     - not run
     - 2.61
     - 377
     - 36.4
   * - ss_cold
     - 6.58
     - 7.50
     - 7.34
     - not run
     - 7.31
     - 299
     - 36.7
   * - ff_hot
     - 2.28
     - 2.60
     - 2.58
     - 1.74
     - 1.93
     - 449
     - 38.0

The locked row t_nov of at least 1 ns is met at every corner and sample at
1 MHz, and the target of 2 to 4 ns at ff_hot is met in every sample. The
project row phase_gen_line holds the switched capacitance to the cell's
40 fF line of the quiescent budget and is met at every corner, with 2.0 fF
to spare at ff_hot. The stretch row phase_gen_switched, at 20 fF, is missed.

The testbench integrates the supply current over the points of a 0.5 ns
output step, which errs on this cell by up to 3 fF either way. The same
decks of run I, run by hand in ngspice with a 20 ps step, give 36.9 fF at
tt, 36.5 fF at ss_cold and 39.8 fF at ff_hot. By that figure the cell sits
0.2 fF below its line at ff_hot. The cell as drawn before the hold
devices, with 30 um segments, gave 36.0 fF at ff_hot by the same hand run,
so the hold devices and their two lines between the rows cost about 3.8 fF.

The project row t_nov_loaded runs the same testbench with 62.5 fF on each
phase net at each corner without mismatch. Non-overlap read 4.76 ns at tt,
8.72 ns at ss_cold and 3.22 ns at ff_hot, so a heavier load lengthens the
gap rather than closing it.

The phases_start testbench joins the extracted ring_osc and phase_gen as
the block joins them, raises EN through a minimum inverter with a 2 ns
edge while VDD is present, holds the ring at code 29 and loads each phase
net with 20 fF. It records 2 us from the EN edge with steps of 0.1 ns or
less. Its figure is the least gap over that record, by the definition of
section 4, with a pulse that the clock ended after its complement fell and
before its true net rose counted as on while its complement was low. The
record must end with a CLK period of 50 ns or more, so that the start-up
burst is over. The project row t_nov_start holds the figure at 1 ns or more
over 30 mismatch samples at ff_hot, where the burst runs fastest against the
cell's own delay. In run I the shortest CLK half period of the burst was
4.44 to 5.25 ns over the samples at ff_hot, and up to 5 pulses were cut
short in a sample. Without mismatch the shortest half period was 6.81 ns at
tt and 13.5 ns at ss_cold. At code 31, the fastest code, the testbench
without mismatch gave 1.93 ns at ff_hot with a shortest half period of
4.12 ns, by the same command with every code bit high.

The row t_nov_start is met. Before the hold devices the same testbench, with
a 3 us record on the cells of commit 8c8e4f1, gave 0.74 ns at ff_hot, least
of 30 samples, 1.16 ns without mismatch at ff_hot and 2.14 ns at tt. A
cut-short pulse still lasts as long as its complement dips, which the
switches that the phases drive will see as a short conduction, but the
other phase now waits for it.

The least non-overlap at ff_hot leaves 1.28 ns over the 1 ns limit at
1 MHz and 0.74 ns at start. That is what the multiplexers, switch drivers
and bootstrap cells of the switch matrix may take before the switch gates,
where non-overlap is measured once those cells exist.

6 Crossing conditions
=====================

The phases testbench ran once at each crossing condition without mismatch,
with the phases line of ``make crossings``, ``signoff sim -j 8
signoff/crossings.toml phases`` at the nine crossings, on the sources of
run I. Every crossing meets the 1 ns limit. The 40 fF line is met at every
crossing but ff_hot_passives_high, where the cell switches 40.1 fF against
37.4 fF before the hold devices. That miss stands on
``fumsizer:crossing_phase_gen_line``. The table below gives each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, passives
     - t_nov (ns)
     - Switched capacitance (fF)
   * - ss_hot_low
     - ss, 1.60 V, 85 C, typical
     - 6.29
     - 37.1
   * - ff_cold_high
     - ff, 1.95 V, -40 C, typical
     - 2.84
     - 35.2
   * - ff_hot_low
     - ff, 1.60 V, 85 C, typical
     - 4.23
     - 37.7
   * - sf_typical
     - sf, 1.80 V, 27 C, typical
     - 3.84
     - 34.9
   * - fs_typical
     - fs, 1.80 V, 27 C, typical
     - 4.11
     - 36.9
   * - ss_cold_passives_low
     - ss, 1.60 V, -40 C, low
     - 6.64
     - 34.5
   * - ff_hot_passives_high
     - ff, 1.95 V, 85 C, high
     - 3.02
     - 40.1
   * - tt_passives_high
     - tt, 1.80 V, 27 C, high
     - 4.17
     - 36.2
   * - tt_passives_low
     - tt, 1.80 V, 27 C, low
     - 3.64
     - 35.9

7 Planted fault
===============

The fault ``nov_bypass`` removes the delay stage of both paths in schematic
and layout. It joins each NOR's two outputs, which shorts the resistor and
feeds both gates of the first driver from the NOR output, and it gives the
first PMOS of each pull-up stack the standard length of 0.25 um. The hold
devices stay, since they are not part of the delay stage. In run I,
non-overlap fell below 1 ns in 30 of the 90 samples, least 0.74 ns at
ff_hot, so spec:t_nov failed and the fault was caught. The table below
splits the same figures by corner; it comes from ``signoff sim -j 6
signoff/harvester.toml phases --corner tt,ss_cold,ff_hot --samples 30`` on a
copy of the same sources with the patch applied, which gave run I's least
value and count again.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_nov, least of 30 (ns)
     - t_nov, greatest of 30 (ns)
   * - tt
     - 1.11
     - 1.31
   * - ss_cold
     - 2.11
     - 2.67
   * - ff_hot
     - 0.74
     - 0.85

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
li, with the NOR's NMOS drains joined on metal1. The hold device is a
fourth gate on the NOR's NMOS diffusion, beyond the clock input and
contacted at the low level, so that diffusion carries three drain contacts
and two source contacts, while the PMOS stack ends at the clock input. The
clock inverter reaches its NOR input on metal1 over the PMOS stack.

Each path's pull-up output reaches the other row's hold gate on one metal2
line, straight across the rows from the hold gate and then along to the
pull-up output's own contact.

ENB, which is static, and CLK, whose charge the clock's own driver
supplies, run on metal3 in a channel at each end of the rows and over the
outer VSS rails, where they cross no phase net. Each path's two resistor
segments lie in two rows beyond its VSS rail, joined at their right-hand heads, and both ends land at the left-hand
heads under the NOR outputs that they connect to. The pull-down output,
whose capacitance adds to the delay, takes the outer row. The cell is
33.4 um by 11.6 um, 386.1 um2 by the area figure of run I. It is clean in the KLayout deck and in
Magic's full rules, and matches its schematic in LVS.
