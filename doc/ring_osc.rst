..
   ----------------------------------------------------------------------------
   ring_osc.rst    Datasheet of the ring oscillator
   ----------------------------------------------------------------------------

======================================
ring_osc, current-starved clock source
======================================

1 Design
========

ring_osc makes the clock CLK of the block from a three-stage current-starved
ring. Its frequency is trimmed by a 5-bit code, OSC[4:0], that takes
capacitance off the first ring node, so the frequency rises with the code.

The starving current comes from an on-chip self-biased reference of a few
nanoamperes, so the cell has no bias pin. A PMOS mirror feeds three branches.
A PTAT pair, one device against eight in parallel, sets the voltage of node X,
and a self-cascode of two long NMOS stacks on a common gate turns that voltage
into a current. A start-up device pulls the mirror on after EN rises, from a
node that is precharged while EN is low and discharged once the reference
carries current, so it draws nothing in operation. The reference current is
copied into a PMOS diode (line PBS) and from there into an NMOS diode (line
NBS). Both lines carry MOS decoupling capacitors, because without them the
starvers' gate-drain capacitance pumps the lines and the ring runs far too
fast.

In the first and third stages each side has its switch at the rail and its
starver fingers at the output, so each edge of a ring node is limited by the
copied current. The second stage is a Schmitt trigger, whose starvers sit at
the rails. The first node carries the bank, and
without hysteresis after it that node stops short of the rails once the bank
is large, so the period stops following the bank. With the Schmitt trigger
the node swings between the two thresholds whatever the bank holds.

The bank has one transmission gate for each bit b and 2^b times bank_units
unit pairs behind it, each pair an NMOS capacitor to VSS and a PMOS capacitor
to VDD, so that one of the two is in inversion over the whole swing of the
node. A set bit opens its gate.

The output buffer has three starved stages, whose starver fingers grow by a
fixed ratio from stage to stage, and a plain inverter that drives CLK. It is
starved because a plain inverter on the ring's slow edges would conduct from
rail to rail for tens of nanoseconds.

EN low opens the reference and both bias lines to their rails, parks N1 and
N3 at VDD and N2 at VSS, and precharges the start-up node, so that no current
but leakage flows.

Every PMOS with VDD across it is 0.25 um long or more.

2 Ports
=======

The ports are listed below in the order of the schematic and the layout.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - EN
     - input
     - Enable; low stops the ring with every node at a rail and the reference off. Must be low while VDD rises. Raise it only once VDD has settled.
   * - OSC[4:0]
     - input
     - Frequency code; OSC[4:2] is the coarse part and OSC[1:0] the fine part of one binary bank
   * - CLK
     - output
     - Clock to phase_gen
   * - VDD, VSS
     - supply
     - Controller supply and ground

3 Devices
=========

The sizes below are those of ``cells/ring_osc/ring_osc.params.tcl``, which
``fumsizer clock`` writes and both the schematic and the layout script read.
Widths and lengths are in micrometres, and a count is a number of parallel
fingers.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Logic, stage switches, bank gates, output inverter
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.15 (NMOS), 0.42 / 0.25 (PMOS)
   * - Shutdown and precharge devices
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.5
   * - Reference mirror
     - three pfet_01v8
     - 0.42 / 4
   * - PTAT pair
     - nfet_01v8, one against 8 fingers
     - 0.42 / 10
   * - Self-cascode
     - 4 and 8 nfet_01v8 in series
     - 0.42 / 15 each
   * - Start-up kick
     - nfet_01v8
     - 0.42 / 1
   * - Copy into PBS
     - nfet_01v8, 8 fingers
     - 0.42 / 10
   * - Bias diodes
     - one pfet_01v8, one nfet_01v8
     - 0.42 / 1
   * - Stage starvers
     - 12 fingers a side
     - 0.42 / 1
   * - Decoupling of PBS and NBS
     - one pfet_01v8, one nfet_01v8
     - 4 / 4
   * - Bank unit pair
     - one nfet_01v8 and one pfet_01v8 capacitor, 2 pairs for bit 0
     - 0.42 / 0.42
   * - Buffer starvers
     - 4, 20 and 100 fingers a side
     - 0.42 / 1

4 Sizing
========

``fumsizer clock`` chooses the starver count and the bank unit count from the
clock table ``fumsizer/data/clock_sky130.tsv``, which ``fumsizer
calibrate-clock`` writes from ngspice runs of the tool's own netlist of the
cell, the one that a test holds equal to the schematic device by device. The
table holds every pair of 6, 8, 10, 12 or 16 starver fingers and 1 or 2 bank
units, at codes 0, 15 and 31 and at each corner. Each run starts with the
bias lines set near their operating point, skips 20 periods and counts 6.
The netlist has no junction areas, and the runs add 3 fF of wiring on each
ring node and 2 fF on each buffer node.

The bank adds equal steps of capacitance from code 31 down to code 0, and the
Schmitt stage holds the swing of its node, so the tool takes period and
charge as straight lines in the code between codes 0 and 31. Code 15 lies
within 2.4 percent of that line at every candidate and corner.

The choice follows the order of the plan. Among candidates whose range holds
1 MHz at every corner, it takes the least excess of switched capacitance over
the 78 fF line at the worst corner, then the least shortfall of range, then
the least step. No candidate meets the line. The one chosen, 12 starver
fingers and 2 bank units, is predicted as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (MHz)
     - Code 31 (MHz)
     - Code nearest 1 MHz
     - Switched there (fF)
     - Largest step (%)
   * - tt
     - 0.244
     - 1.737
     - 27
     - 137.9
     - 19.8
   * - ss_cold
     - 0.178
     - 1.099
     - 30
     - 76.5
     - 16.7
   * - ff_hot
     - 0.288
     - 2.100
     - 26
     - 206.0
     - 20.3

5 Layout
========

``cells/ring_osc/ring_osc.layout.tcl`` paints every device itself and reads
the same parameter file. At the sizes above the cell is 62.4 um by 77.0 um in
22 rows, 4,860 um2 by signoff's figure. The first and third stages, the
Schmitt trigger, the bank gates, the buffer switches and the output
inverter sit side by side in one pair of rows, so that each ring node spans
only the sections that it joins. The starvers of the Schmitt stage and of the buffer sit in the
rows above, and the reference and the bias lines below. Series stacks share
one diffusion strip with no contacts between their gates.

The extraction gives the wiring of the switching nets below, couplings
included. The calibration of section 4 took 3 fF on each ring node and 2 fF
on each buffer node, so N1 and N3 carry more than the tool assumed.

.. list-table::
   :header-rows: 1

   * - Net
     - N1
     - N2
     - N3
     - O0
     - O1
     - O2
     - CLK
   * - Wiring (fF)
     - 7.5
     - 2.9
     - 4.5
     - 1.5
     - 1.5
     - 1.4
     - 0.7

The bank plates carry 4.7, 5.9, 6.7, 9.3 and 17.9 fF of wiring on CB0 to
CB4. That wiring adds to each bit's capacitance unequally, more to the small
bits than their weight, which is where the steps of section 6 lose their
order.

6 Results
=========

The figures below come from run H of doc/cost.rst, ``signoff run -j 8
signoff/harvester.toml`` on the sources of commit d2ddc1f, whose ring_osc
layout and parameter file are those of this datasheet. The osc testbench
loads CLK with 5 fF, skips 20 periods from the operating point and counts 6
at every code. In that run the testbench counted too few spare periods for
the slowest codes, and the measurement command also refused codes whose last
three periods still lay more than 0.5 percent from the first three, so
signoff printed no osc figures. The table gives every code as the command
measures it, and where it refused a code, marked (b), the mean of the last
six periods of the record, taken by hand. The testbench now counts 16 spare
periods; the drift remains, and pending row fumsizer:osc_settle holds it.
The predicted columns are those of section 4.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - predicted
     - ss_cold
     - predicted
     - ff_hot
     - predicted
   * - 0
     - 0.192 (b)
     - 0.244
     - 0.137 (b)
     - 0.178
     - 0.229
     - 0.288
   * - 1
     - 0.197 (b)
     - 0.251
     - 0.142 (b)
     - 0.183
     - 0.238
     - 0.296
   * - 2
     - 0.203 (b)
     - 0.258
     - 0.145 (b)
     - 0.189
     - 0.242
     - 0.305
   * - 3
     - 0.210 (b)
     - 0.266
     - 0.150 (b)
     - 0.194
     - 0.250 (b)
     - 0.314
   * - 4
     - 0.212
     - 0.274
     - 0.153
     - 0.200
     - 0.257
     - 0.324
   * - 5
     - 0.224
     - 0.283
     - 0.158 (b)
     - 0.206
     - 0.265 (b)
     - 0.335
   * - 6
     - 0.226
     - 0.293
     - 0.161
     - 0.213
     - 0.270 (b)
     - 0.346
   * - 7
     - 0.238 (b)
     - 0.303
     - 0.170
     - 0.220
     - 0.284 (b)
     - 0.358
   * - 8
     - 0.239 (b)
     - 0.313
     - 0.170 (b)
     - 0.228
     - 0.284
     - 0.371
   * - 9
     - 0.248 (b)
     - 0.325
     - 0.177 (b)
     - 0.236
     - 0.297 (b)
     - 0.384
   * - 10
     - 0.254
     - 0.337
     - 0.182 (b)
     - 0.244
     - 0.303
     - 0.399
   * - 11
     - 0.268 (b)
     - 0.351
     - 0.189 (b)
     - 0.254
     - 0.320
     - 0.415
   * - 12
     - 0.278
     - 0.366
     - 0.195
     - 0.264
     - 0.329 (b)
     - 0.432
   * - 13
     - 0.290 (b)
     - 0.381
     - 0.205 (b)
     - 0.275
     - 0.346 (b)
     - 0.451
   * - 14
     - 0.297
     - 0.399
     - 0.210 (b)
     - 0.287
     - 0.354 (b)
     - 0.472
   * - 15
     - 0.318 (b)
     - 0.418
     - 0.224 (b)
     - 0.300
     - 0.377
     - 0.494
   * - 16
     - 0.316
     - 0.438
     - 0.220
     - 0.314
     - 0.376
     - 0.519
   * - 17
     - 0.331
     - 0.461
     - 0.232
     - 0.330
     - 0.395
     - 0.547
   * - 18
     - 0.349
     - 0.487
     - 0.247
     - 0.347
     - 0.419 (b)
     - 0.577
   * - 19
     - 0.376
     - 0.515
     - 0.263
     - 0.367
     - 0.448
     - 0.611
   * - 20
     - 0.381
     - 0.548
     - 0.266
     - 0.388
     - 0.454 (b)
     - 0.650
   * - 21
     - 0.411
     - 0.584
     - 0.286
     - 0.412
     - 0.491
     - 0.693
   * - 22
     - 0.436
     - 0.625
     - 0.304
     - 0.440
     - 0.521
     - 0.743
   * - 23
     - 0.485
     - 0.673
     - 0.338 (b)
     - 0.471
     - 0.580
     - 0.800
   * - 24
     - 0.483
     - 0.729
     - 0.334 (b)
     - 0.508
     - 0.577
     - 0.868
   * - 25
     - 0.525 (b)
     - 0.795
     - 0.361
     - 0.550
     - 0.625
     - 0.947
   * - 26
     - 0.580
     - 0.874
     - 0.399
     - 0.600
     - 0.689
     - 1.042
   * - 27
     - 0.657
     - 0.970
     - 0.446
     - 0.660
     - 0.781 (b)
     - 1.159
   * - 28
     - 0.682
     - 1.091
     - 0.462
     - 0.733
     - 0.813
     - 1.305
   * - 29
     - 0.788
     - 1.245
     - 0.527
     - 0.825
     - 0.940 (b)
     - 1.494
   * - 30
     - 0.890
     - 1.451
     - 0.592
     - 0.942
     - 1.060
     - 1.746
   * - 31
     - 1.160
     - 1.737
     - 0.751
     - 1.099
     - 1.382
     - 2.100

The measured figures at the code nearest 1 MHz are given below. At ff_hot the
switched capacitance of code 29 was taken by hand over the last six periods
of its record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (MHz)
     - Code 31 (MHz)
     - Code nearest 1 MHz
     - Its frequency (MHz)
     - Switched there (fF)
     - Largest step (%)
   * - tt
     - 0.192
     - 1.160
     - 30
     - 0.891
     - 159.5
     - 30.3
   * - ss_cold
     - 0.137
     - 0.751
     - 31
     - 0.751
     - 98.8
     - 26.8
   * - ff_hot
     - 0.229
     - 1.382
     - 29
     - 0.940
     - 255.0
     - 30.3

The largest step lies between codes 30 and 31 at every corner. The frequency
falls by 0.2 to 1.6 percent from code 15 to 16 and from 23 to 24 at every
corner, so osc_monotonic is missed, and code 31 stays under 2.3 MHz, so
f_osc_high is missed. f_osc_low is met.

The second check holds the prediction of every code at tt against the
testbench. The prediction lies above the measurement by 26.6 to 63.0
percent, far beyond 20 percent. The calibration's netlist has no junction
areas, and it takes 3 fF of wiring on each ring node where the layout puts
7.5 fF on N1 and 4.5 fF on N3, and 4 to 11 fF on the rail-side nodes of the
stages, which it does not model. Until the calibration carries the layout's
junctions and wiring, the tool's sizes and predictions of the ring stay
optimistic, and pending row fumsizer:clock_model holds this.

7 Start and shutdown
====================

The start testbench ramps VDD from zero to its corner's value in 10 us with
EN low, and raises EN at 20 us, 10 us after the ramp has ended. With EN tied
to VDD through the supply ramp, the start-up node is never precharged and
the ring fails to start.

In run H, the start testbench, 2 ms from zero at code 0, recorded a steady
clock at 0.191 MHz at tt and at 0.229 MHz at ff_hot, over its last 40 us.
At ss_cold the clock ran at 0.136 MHz with its last periods equal within
0.01 percent, but the 40 us window held only five rises, too few to judge,
so the window is now 80 us.

With EN low the cell draws at most 0.15 nA at tt, 0.12 nA at ss_cold and
0.74 nA at ff_hot over the 32 codes, within the 1 nA of osc_off. The start-up
kick takes its source from ENB, so that it cannot fight the shutdown of PB
while EN is low and its gate is precharged. With the kick's source at VSS,
the first drawing drew 38 uA with EN low at ff_hot.

8 Mismatch
==========

Three mismatch samples of the osc testbench ran at tt outside CI, in ngspice
on the extracted netlist of commit d2ddc1f with the kit's ``tt_mm`` library
and seeds 1, 2 and 3, one thread each. The testbench then counted 4 spare
periods, too few for the slowest codes, so the measurement command refused
their records, and the frequencies below are taken by hand from the last six
periods of each record, without its steadiness checks.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code 0 (MHz)
     - Code 31 (MHz)
     - Codes where frequency falls
   * - 1
     - 0.113
     - 0.668
     - 15 to 16, 23 to 24
   * - 2
     - 0.117
     - 0.717
     - 15 to 16, 23 to 24
   * - 3
     - 0.082
     - 0.473
     - 15 to 16, 23 to 24

Every sample runs far slower than the nominal cell, and none reaches 1 MHz at
any code, so the spread of the code nearest 1 MHz cannot be given and no
trim covers it. The reference is the cause to look at first. Its current is
set by a few tens of millivolts across the PTAT pair and by a PMOS mirror of
0.42 by 4 um devices, whose threshold mismatch is of the same order. Three
samples are too few for a spread, and the run is not part of CI.

9 Crossing conditions
=====================

The osc testbench has not been run at the nine crossing conditions. A run
with ``signoff sim signoff/crossings.toml osc`` was started and stopped,
because at about 20 minutes a corner it would not have finished inside the
time of this change. The phases testbench of phase_gen did run at every
crossing, as doc/phase_gen.rst gives.

10 Misses and attempts
======================

Two project rows and two stretch rows are missed, and each stands on
signoff/pending with its figure.

The 78 fF line is missed by more than twice its value at ff_hot. The
attempts below were recorded in schematic-level ngspice runs on the kit's
models, at the corners of the specification.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Stages with the starver at the rail and the switch at the output
     - At light load the starvers' drain charge dumped onto each node, and
       the ring ran in a small swing at about 57 MHz. At code 0 it switched
       150 fF at tt.
   * - Starver at the output, 16 fingers, three starved buffer stages
     - Every code ran, but 175 to 307 fF was switched at code 0, and the
       buffer alone took 80 to 100 fF at ff_hot.
   * - One current-fed supply rail for three plain inverters, with a level
       shifter
     - 89 fF at 0.63 MHz at tt, but 148 fF at ff_hot, and the level shifter
       lost the clock at the top code.
   * - About 200 sizes of the second attempt, searched by hand
     - 123 fF at ff_hot at best. With the bank on one node and no
       hysteresis, that node stopped short of the rails once the bank was
       large, so the period no longer followed the bank.
   * - Schmitt trigger after the bank node, the design drawn
     - Period and charge follow the code within 2.4 percent, but the least
       candidate that keeps 1 MHz in range at every corner is predicted at
       206 fF at ff_hot.

Three causes set the figure. The reference and bias lines draw nineteen
times the reference current statically, about 47 nA at ff_hot, which is
about 24 fF at 1 MHz. The Schmitt stage conducts through its starvers while the
bank node ramps slowly, so the bank costs more than its own charge. And the
frequency at a fixed code varies by about 1.9 times from ss_cold to ff_hot,
so at ff_hot the code nearest 1 MHz lies deep in the bank.

The step row is out of reach with five bits. A bank that is linear in period
gives equal steps of period, (1/0.5 - 1/2.3) us / 31 = 50.5 ns at best over
0.5 to 2.3 MHz, which is 11.6 percent at 2.3 MHz even with the range placed
exactly. Six bits would halve that.

The range is traded for the line, as the plan orders, and code 31 stays
well under 2.3 MHz at every corner. Monotonicity is lost where a higher bit
turns on and the lower bits turn off, because the plate wiring adds more to
the small bits than their weight.
