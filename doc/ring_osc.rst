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
