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
form the loop. The NOR of path A takes CLKB, PH2 and ENB and drives PH1. The
NOR of path B takes CLK, PH1 and ENB and drives PH2. Each path holds one delay
stage between its NOR and its drivers, and the feedback to the other NOR is
taken from the last driver output, so that a phase turns on only after the
other phase has turned off at the driver outputs.

The delay stage is an inverter, a res_xhigh_po_0p35 resistor of two 15 um
segments in series, and a receiver inverter of 1 um long devices whose gate
capacitance sets the time constant with the resistor. The resistor gives
several nanoseconds of delay with little switched capacitance, which a
current-starved inverter of this size does not, because the channel charge of
its long starving device is shared onto the switching node. The negative
temperature coefficient of the resistor partly offsets the slower devices at
ss_cold, so the spread of the delay over corners is about 2 to 1.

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
both the schematic and the layout script read.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - Input inverters (CLK, EN)
     - 0.42 / 0.15
     - 0.84 / 0.25
   * - NOR, three inputs
     - 0.42 / 0.15, three in parallel
     - 0.84 / 0.25, three in series
   * - Delay inverter
     - 0.42 / 0.15
     - 0.84 / 0.25
   * - Receiver
     - 0.42 / 1.0
     - 0.42 / 1.0
   * - Drivers, two in each path
     - 0.42 / 0.15
     - 0.84 / 0.25

Each path also holds two res_xhigh_po_0p35 segments of 15 um, about 86 kOhm
each at 27 C.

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

While EN is low, ENB holds both NOR outputs low, so PH1 and PH2 stay low and
PH1B and PH2B stay high whatever CLK does.

5 Results
=========

The figures below come from ``make views`` and ``signoff run -j 4
signoff/harvester.toml``, run on 2026-12-21 on the extracted layout, with
phase_gen and its testbench as in commit cbd7c1a and the non-overlap
measurement as committed in 66cc5d3. The old measurement, read on the same
waveforms, differs from it by less than 5e-5 ns. The phases testbench drives CLK at 1 MHz, loads each of the
four phase nets with 20 fF, skips three clock periods after EN rises and
measures six. Non-overlap is given over 30 mismatch samples at each corner,
and energy at the corner without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_nov, least of 30 (ns)
     - t_nov, greatest of 30 (ns)
     - Energy per cycle (fJ)
     - Switched capacitance beyond the load (fF)
   * - tt
     - 4.30
     - 4.65
     - 522
     - 81
   * - ss_cold
     - 6.81
     - 7.22
     - 414
     - 82
   * - ff_hot
     - 3.14
     - 3.41
     - 689
     - 101

The locked row t_nov of at least 1 ns is met at every corner and sample. The
target of 2 to 4 ns at ff_hot is met. The project's stretch row holds the
switched capacitance to 20 fF, the line that revision 2 of the plan's
quiescent budget gave the cell, and is missed by a factor of five. Revision 3
gives the cell a line of 40 fF, which the figure also misses. That figure counts the phase drivers and 44 fF of
extracted wiring, while the budget books the drivers and the phase spine in
lines of their own. It stays on the pending list.

The project row t_nov_loaded runs the same testbench with 62.5 fF on each
phase net, a quarter of everything downstream that the quiescent budget books
(switch gates, drivers, spine and multiplexers), at each corner without
mismatch. In the same run, non-overlap read 4.84 ns at tt, 7.70 ns at
ss_cold and 3.53 ns at ff_hot, so a heavier load lengthens the gap rather
than closing it.

The margin of 2.1 ns over the 1 ns limit at ff_hot is what the multiplexers,
switch drivers and bootstrap cells of the switch matrix may take before the
switch gates. Non-overlap at the switch gates is measured once those cells
exist.

The same testbench on the schematic netlist, which carries no wiring and no
junction areas, gives 34 fF at tt and 45 fF at ff_hot (``signoff sim
--schematic`` on the sources of commit df56108, without mismatch). The
layout therefore adds 47 fF at tt and 56 fF at ff_hot in wiring and
junctions, and the gates and crowbar current of the devices account for the
rest. The receiver gates
that load the delay resistors are the largest single part, about 7.5 fF in
each path by their area. Trading that capacitance for more resistance widens
the cell for a few femtofarads, so the miss is a question for the budget
rather than for this cell's sizes.

6 Crossing conditions
=====================

The phases testbench ran once at each crossing condition without mismatch,
with ``make crossings`` on commit df56108 sources. Every crossing meets the
1 ns limit, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, passives
     - t_nov (ns)
     - Switched capacitance (fF)
   * - ss_hot_low
     - ss, 1.60 V, 85 C, typical
     - 5.61
     - 82
   * - ff_cold_high
     - ff, 1.95 V, -40 C, typical
     - 3.99
     - 78
   * - ff_hot_low
     - ff, 1.60 V, 85 C, typical
     - 4.54
     - 83
   * - sf_typical
     - sf, 1.80 V, 27 C, typical
     - 4.73
     - 78
   * - fs_typical
     - fs, 1.80 V, 27 C, typical
     - 4.29
     - 78
   * - ss_cold_passives_low
     - ss, 1.60 V, -40 C, low
     - 5.83
     - 78
   * - ff_hot_passives_high
     - ff, 1.95 V, 85 C, high
     - 3.91
     - 103
   * - tt_passives_high
     - tt, 1.80 V, 27 C, high
     - 5.00
     - 84
   * - tt_passives_low
     - tt, 1.80 V, 27 C, low
     - 4.15
     - 78

7 Planted fault
===============

The fault ``nov_bypass`` feeds each driver chain from its NOR output in
schematic and layout, so only the loop sets the gap. In the sign-off run of
section 5 it gave the figures below. Non-overlap fell below 1 ns in 60 of the
90 samples, so spec:t_nov failed and the fault was caught.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_nov, least of 30 (ns)
     - t_nov, greatest of 30 (ns)
   * - tt
     - 0.81
     - 0.94
   * - ss_cold
     - 1.44
     - 1.69
   * - ff_hot
     - 0.57
     - 0.65

8 Layout
========

The layout is drawn by ``cells/phase_gen/phase_gen.layout.tcl`` in one row,
with the NMOS devices over the VSS rail, the PMOS devices under the VDD rail,
gate contacts and five metal2 tracks between them, and the four resistor
segments below the VSS rail. Its area is 280.1 um2. It is clean in the
KLayout deck and in Magic's full rules, and matches its schematic in LVS.
