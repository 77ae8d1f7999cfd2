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
starvers' gate-drain capacitance pumps the lines and the ring runs far fast.

Every stage side has its switch at the rail and its starver fingers at the
output, so each edge of a ring node is limited by the copied current. The
second stage is a Schmitt trigger. The first node carries the bank, and
without hysteresis after it that node stops short of the rails once the bank
is large, so the period stops following the bank. With the Schmitt trigger
the node swings between the two thresholds whatever the bank holds.

The bank has one transmission gate and 2^b unit pairs for bit b, each pair an
NMOS capacitor to VSS and a PMOS capacitor to VDD, so that one of the two is
in inversion over the whole swing of the node. A set bit opens its gate.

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
     - Enable; low stops the ring with every node at a rail and the reference off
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
units, at codes 0, 15 and 31 and at each corner. Each run starts from the
operating point of the bias lines, skips 20 periods and counts 6. The netlist
has no junction areas, and the runs add 3 fF of wiring on each ring node and
2 fF on each buffer node.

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
22 rows, 4,860 um2 by signoff's figure. The three stages, the Schmitt
trigger, the bank gates, the buffer switches and the output inverter sit side
by side in one pair of rows, so that each ring node spans only the sections
that it joins. The starvers of the Schmitt stage and of the buffer sit in the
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
