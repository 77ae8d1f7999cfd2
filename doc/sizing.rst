..
   ----------------------------------------------------------------------------
   sizing.rst    Full model and sizing of the harvester
   ----------------------------------------------------------------------------

==================================
Sizing of the harvester proof block
==================================

1 Design
========

``fumsizer size`` chooses the unit flying capacitance, the switching
frequency, the chain order of the stages, the optimal and design ratio pairs,
the input and output capacitors and every switch of the design pair, and
estimates the quiescent power against its budget. It does so with a full
model that adds to the published pseudo-static model the bottom-plate charge
of every flying capacitor, the fast-switching-limit resistance of the sized
switches and the loss of the input capacitors. With those three set to zero
the full model gives the published model, which a test holds at the hand
point of ``doc/topology.rst``.

2 Full model
============

2.1 Plate charge
----------------

The node potentials of both phases follow from each capacitor keeping one
voltage over the cycle, with the ports at their voltages in the charge phase.
The substrate-facing plate of a capacitor rises by dV from the charge phase
to the discharge phase. Its capacitance to the substrate, alpha C, takes
alpha C dV from its node in the discharge phase and gives it back to its node
in the charge phase. These charges enter the charge balance of the network
beside the load charge, and the balance gives each port's charge per cycle.
Each plate costs alpha C dV^2 a cycle. Since both plates of a capacitor move
by the same step, turning a capacitor over leaves the loss unchanged, which
a test holds on every capacitor of the pair (8/3, 4/3).

The port charges are linear in the load charge and the plate charges, and
the steps are linear in the port voltages, so the tool solves each network
once for unit inputs, in one exact elimination, and reuses the maps at every
operating point. With the load current given, the port voltages and currents
are affine in it, and the power drawn less the plate and input-capacitor
losses is quadratic in it. The operating point is therefore the greater root
of one quadratic equation, the balance of that power against the load and
the output resistance. A test holds the root against a damped fixed-point
iteration at three pairs.

2.2 Checks of the plate charge
------------------------------

The plate charge was held against two independent references, listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - One chain of two single capacitors worked by hand
       (``tests/test_losses.py``)
     - Port charges and plate loss equal to the hand figures, with either
       plate facing the substrate
   * - An ngspice transient of the same networks built from ideal switches,
       capacitors and stiff sources (``tests/test_plate_charge.py``)
     - Without plates the charge ratios agree within 2e-11. Fed the plate
       steps that the transient shows, the model's port charges agree within
       3e-7. With the model's own steps the plate term reads 8 to 15 percent
       high at 0.3 uA with 100 pF at 1 MHz, since the plate charge itself
       discharges the capacitors below it and shortens the steps. The design
       point has not been measured this way

At that light load the model overstates the plate charge by about a tenth,
which errs toward a lower predicted solar impedance. The figure does not
carry to the design point, whose load current is twenty times higher.

2.3 Switches and other losses
-----------------------------

Each capacitor terminal that meets a rail or a port in a phase has its own
switch there. Terminals that meet at an inner node join the one that carries
the most charge. Each switch carries its capacitor's charge multiplier, and
R_FSL is 2 times the sum of R a^2 over a pump's switches. The widths that
reach a given R_FSL with the least gate capacitance are proportional to the
multiplier times the square root of the resistance per width, taken at
ss_cold from the device tables. A switch whose best plain device is above
50 kOhm um at ss_cold gets a bootstrapped gate. Each pump's output impedance
is the root of the sum of squares of R_SSL and R_FSL, and R_FSL is set to
0.4 R_SSL. The input capacitor loss is (I_port)^2 / (2 C_IN f).

3 Results
=========

The figures below come from ``make size`` on commit 16a4885. The report that
the command writes, ``build/size/report.md``, gives each value with the
equation or table it came from, and two plots.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Unit capacitance C, cap_mim_m3_1 plate
     - 125 pF, 249.9 um square
   * - Switching frequency
     - 758 kHz
   * - Chain order, ground to output
     - solar.integer, piezo.thirds, piezo.integer, solar.thirds
   * - Optimal pair and design pair
     - (2, 4/3) and (2, 4/3)
   * - R_IN solar, R_IN piezo at tt
     - 19.14 kOhm (-13.0 percent), 112.0 kOhm (+16.6 percent)
   * - Port current over I_L, solar and piezo
     - 2.45 and 1.36
   * - V_OUT, P_OUT
     - 1.587 V, 10.08 uW
   * - PCE, end-to-end efficiency
     - 73.4 percent, 73.0 percent
   * - Losses: redistribution, plates, input capacitors, switches
     - 1.42 uW, 1.03 uW, 0.38 uW, 0.11 uW
   * - C_IN solar, C_IN piezo
     - 1.18 nF, 203 pF
   * - C_OUT and ripple at tt
     - 466 pF, 17.3 mV
   * - Switched capacitance at ff_hot, P_Q estimate
     - 297 fF of a 370 fF budget, 0.96 uW

4 Findings
==========

The full model departs from the plan in the ways below. Each stands on the
pending list.

.. list-table::
   :header-rows: 1

   * - Finding
     - Effect
   * - Plate charge is larger than the plan's estimate of 10 to 16 percent on
       the lower pump's port current
     - In the run of section 3 the solar port draws 2.45 times I_L at the
       design pair, 22 percent above the ratio of 2, even with the chain order
       that the tool chose for least plate loss. The plan expected 2.2
   * - No pair meets the 15 percent design window at tt
     - The design pair is taken within the specification's impedance rows,
       and the margin for the corners that the window was to keep is not
       there. At the chosen point the piezo port reads +16.6 percent
   * - The phase generator as drawn switches 101 fF at ff_hot
     - The quiescent estimate carries the budget's 20 fF for it. With the
       measured figure of ``doc/phase_gen.rst`` the total is 378 fF, over the
       370 fF budget, although the P_Q estimate stays near 1.2 uW, under its
       1.5 uW limit
   * - The solar input capacitor is 1.18 nF rather than about 700 pF
     - The solar port current of 15.6 uA with plate charge sets it through
       the 3 percent rule

5 Device tables
===============

``fumsizer/data/devices_sky130.tsv`` holds switch resistance, gate
capacitance and leakage per micrometre for nfet_01v8 and pfet_01v8 at
L = 0.15, 0.25 and 0.35 um, at the three corners of the specification and
the crossing conditions. ``make calibrate`` writes it with ngspice, and its
header names the command. The tests compare two points with a direct ngspice
run and the table with the figures that the plan took from ngspice. Five of
those comparisons are kept as listed misses (strict xfail) in
``tests/test_devices.py``. Three resistance figures differ because the plan
took the node at the other terminal of the 50 mV drop, one leakage figure of
2 pA per um differs by more than a factor of two, and the tables carry the
width-independent junction current of devices drawn without diffusion areas.
