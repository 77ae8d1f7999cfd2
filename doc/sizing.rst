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
the input and output capacitors and every switch of the design pair. It
estimates the quiescent power against its budget and predicts every row of
the specification that it can at each corner. It does so with a full model,
the periodic steady state of the converter as it is built, which adds to the
published pseudo-static model the bottom-plate charge of every flying
capacitor, the resistance of the sized switches and the input and output
capacitors. ``fumsizer transient`` runs the same converter in ngspice and
sets its figures beside the model's.

2 Full model
============

2.1 Circuit
-----------

The converter is taken as a linear circuit that changes with the phase. Each
capacitor terminal is a node. In each phase a terminal on a rail or a port
has a switch of its own to it, and the terminals that meet at an inner node
join the terminal of the capacitor that carries the most charge, each
through a switch. Each switch is a resistor while its phase is on and open
otherwise. The elements are listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - Flying capacitor
     - C between its two terminals
   * - Bottom plate
     - alpha C from the substrate-facing (minus) terminal to ground
   * - Terminal
     - 1e-5 C from every terminal to ground, for the top plate's wiring and
       the switches' junctions
   * - Switch
     - Its resistance at the corner, while its phase is on
   * - Port
     - The source's open-circuit voltage behind its resistance, with C_IN
       from the port node to ground
   * - Output
     - R_L and C_OUT to ground

The charge phase runs from 0 to T/2 - d and the discharge phase from T/2 to
T - d, with all switches open for the non-overlap time d of 0.5 percent of
the period after each.

2.2 Periodic steady state
-------------------------

Within each interval the circuit obeys C dv/dt + G v = J, which the tool
solves exactly through the symmetric eigenproblem of G over C. The cycle is
then a linear map of the node voltages, and its fixed point is the steady
state. The mean port voltages and currents, the mean output voltage, the
node voltages at the end of each phase and the output ripple, sampled in
every interval, follow from it. Plate charge, input-capacitor loss and switch
resistance therefore act at their cause, with the plate steps taken between
the node voltages at the ends of the phases and the input capacitors
sharing charge with the charge-phase network. The terminals' capacitance to
ground keeps each node defined while its switches are open. A share much
below 1e-5 would make the slow modes of the sources and the load lose digits
in the eigenproblem beside the terminals' fast ones, and this one costs
about a tenth of a percent of P_OUT.

The output impedance is the slope of V_OUT against the load current with
the ports and the output held and no plates, found from two held output
voltages. With every phase settled it is R_SSL, the sum of a^2 / (C f) over
the capacitors, within the terminals' share. The losses of the report are
defined as follows. Charge redistribution is I_L^2 times the settled output
impedance, switch resistance is I_L^2 times the rise of the output impedance
over it, and bottom plate is alpha C f dV^2 summed over the plates. The rest
of the ports' power less P_OUT, chiefly the plate charge drawn up through
the capacitors below each plate, is given as one line.

2.3 Checks of the model
-----------------------

The model was held against hand calculations and against ngspice, as listed
below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - One capacitor between a held port and a held output
       (``tests/test_periodic.py``)
     - Output impedance (1 + e) / ((1 - e) f C), e = exp(-t / 2RC), within
       5e-5 at four resistances, and the port and output currents
   * - One chain of two single capacitors with plates, held ports and output
       (``tests/test_periodic.py``)
     - Plate step, port charges and load charge within 1e-4 of the hand
       figures with ripple. The step is a fifth under the step that the port
       voltage alone gives
   * - No plates, settled phases, large C_IN and C_OUT
       (``tests/test_periodic.py``)
     - The published model within 5e-4 on load current, R_IN, charge ratios
       and output impedance
   * - ngspice transient of the same circuit from ideal switches, resistors
       and capacitors (``tests/test_compare.py``, ``tests/test_transient.py``)
     - Within 3 percent on R_IN, charge ratios, P_OUT and ripple and within 5
       percent on the held output slope at f and f/2, at three points. The
       figures are in section 4

3 Sizing
========

3.1 Switches
------------

The widths that reach a given 2 sum(R a^2) with the least gate capacitance
go as the multiplier times the square root of the resistance per width, taken
at ss_cold from the device tables. One scale for all the switches of a point
is then set so that they raise the output impedance by 7.7 percent over its
settled value at ss_cold, the rise that the plan's R_FSL of 0.4 R_SSL meant
under a root sum of squares. The root sum of squares overstates the
switches. For one capacitor whose slow-phase limit is 0.4 / (f C) the
switches add 1.35 percent, not 7.7, and widths sized to it are wider than
the model needs. A switch whose best plain device is above 50 kOhm um at
ss_cold gets a bootstrapped gate.

3.2 Capacitors
--------------

Each input capacitor is sized so that I^2 / (2 C_IN f), its loss when the
charge phase settles fully, is 3 percent of the port's power. The model
solves the capacitor within the charge-phase network, where the switches'
resistance spreads the charge over the phase and the loss is smaller, so
this rule errs toward a larger C_IN. C_OUT is sized from the ripple
expression (I_L T / 2)(1 / C_OUT + 1 / (C_OUT + C / (CR1 + CR2))), with
1.1 times I_L, a code 5 percent slow and two thirds of the limit. The
expression reads about a third above the ripple of the steady state, which
is the one predicted.

3.3 Quiescent estimate
----------------------

P_Q is estimated at ff_hot and 1 MHz, the specification's condition,
whatever the switching frequency. The switch gates, with a boost capacitor
as large as each bootstrapped gate, are sized here. The phase generator is
taken at its measured figure as drawn, and drivers, phase spine and ring
oscillator at their budget lines. Leakage is taken at its budget of 0.1 uW.

3.4 Corners
-----------

The design is solved again at tt, ss_cold and ff_hot. C follows the
corner's capacitor corner through the kit's cap_mim_m3_1 densities
(2.000, 2.231 and 1.778 fF/um2 with 0.19, 0.35 and 0.03 fF/um of edge). The
kit gives no corner for metal3 over substrate, so the plate capacitance
alpha C is held and alpha moves inversely with C. The switches take that
corner's device tables at their typical node voltages, and P_Q that corner's
VDD. C_IN, C_OUT and f are held at their typical values.

4 Results
=========

4.1 Design point
----------------

The figures below come from ``make size`` on commit e927066. The report
that the command writes, ``build/size/report.md``, gives each value with the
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
     - (2, 4/3) and (2, 4/3), within the 15 percent design window
   * - R_IN solar, R_IN piezo at tt
     - 21.06 kOhm (-4.3 percent), 107.2 kOhm (+11.6 percent)
   * - Port current over I_L, solar and piezo
     - 2.299 and 1.371
   * - V_OUT, P_OUT
     - 1.616 V, 10.44 uW
   * - PCE, end-to-end efficiency
     - 74.6 percent, 74.4 percent
   * - Losses: redistribution, switches, plates, the rest
     - 1.47 uW, 0.04 uW, 0.65 uW, 0.46 uW
   * - C_IN solar, C_IN piezo
     - 1.05 nF, 207 pF
   * - C_OUT and ripple at tt
     - 476 pF, 13.2 mV
   * - Switch gates at ff_hot, boost capacitors included
     - 62.3 fF against a line of 125 fF
   * - Switched capacitance at ff_hot, P_Q at ff_hot and 1 MHz
     - 346.3 fF against a budget of 348 fF, 1.417 uW

4.2 Rows at each corner
-----------------------

The rows that the tool predicts are given below at each corner, from the
same run. Every one is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - eta_e2e (percent)
     - min 40
     - 74.41
     - 75.73
     - 72.61
   * - pce (percent)
     - min 60
     - 74.56
     - 75.88
     - 72.77
   * - p_q (uW)
     - max 1.5
     - 1.212
     - 0.969
     - 1.417
   * - r_in_solar (kOhm)
     - 16.5 to 27.5
     - 21.06
     - 20.95
     - 21.49
   * - r_in_piezo (kOhm)
     - 72 to 120
     - 107.2
     - 106.8
     - 108.4
   * - ripple (mV)
     - max 30
     - 13.21
     - 11.82
     - 13.66

C is 125, 139.6 and 111.0 pF and alpha 0.800, 0.716 and 0.901 percent at tt,
ss_cold and ff_hot. The rows of the non-overlap time, the R_CP error and the
ratio step are measured by their benches and are not predicted here.

4.3 Model against the transient
-------------------------------

``fumsizer transient`` ran the sized converter at three points on commit
e927066, each point sized by the tool for its pair, C and f. Each run
starts from the model's operating point and lasts 240 cycles, and the means
of the last two windows of 20 cycles must agree within 1e-4. The output
slope is measured with the ports held at the model's port voltages and the
output at the ideal stack and 0.9 of it, without plates. The model's
figure at each point and the transient's relative difference from it are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - (2, 4/3), 125 pF, 758 kHz
     - (7/3, 1), 125 pF, 758 kHz
     - (2, 4/3), 75 pF, 1.5 MHz
   * - R_IN solar
     - 21.06 kOhm, -2.4e-6
     - 14.69 kOhm, -2.4e-6
     - 19.81 kOhm, -2.4e-6
   * - R_IN piezo
     - 107.2 kOhm, -1.1e-6
     - 130.4 kOhm, -2.0e-6
     - 105.5 kOhm, -1.1e-6
   * - Solar port current over I_L
     - 2.300, +6.5e-7
     - 3.295, +2.1e-7
     - 2.359, +5.6e-7
   * - Piezo port current over I_L
     - 1.371, +4.6e-8
     - 1.502, +4.2e-7
     - 1.377, +1.0e-8
   * - P_OUT
     - 10.44 uW, +9.6e-7
     - 7.006 uW, +1.3e-6
     - 10.53 uW, +8.1e-7
   * - Ripple
     - 13.21 mV, +1.6e-4
     - 16.75 mV, +5.2e-4
     - 13.36 mV, +1.8e-4
   * - Output slope at f
     - 36.20 kOhm, -1.3e-5
     - 37.27 kOhm, -1.3e-5
     - 30.55 kOhm, -1.4e-5
   * - Output slope at f/2
     - 70.41 kOhm, -2.3e-6
     - 70.77 kOhm, -4.1e-6
     - 59.31 kOhm, -2.3e-6

Each point took 5.4 to 5.8 s for its five runs of ngspice on one thread, and
``tests/test_compare.py`` runs all three in about 30 s.

The model and the transient solve the same circuit, so they agree far
inside the 3 and 5 percent that the tests hold them to. The pair (7/3, 1)
lies outside the specification's impedance rows and serves only as a second
network.

The earlier full model of commit bbbc8a5 gave 19.14 and 112.0 kOhm at the
design point, with a solar ratio of 2.450. The three terms that it took
apart from the circuit read as follows in the model of commit e927066 at
the design point. The plate steps between the ends of the phases are
0.743 V for p1 and 0.224 V for s2, where the port voltages alone give
0.943 V and 0.313 V. Raising both input capacitors a hundredfold raises
P_OUT by 88 nW, where I^2 / (2 C_IN f) gives 389 nW. With the sized
switches at ss_cold the output impedance rises by 2.71 kOhm, where the root
sum of squares of R_SSL and 2 sum(R a^2) gives 5.03 kOhm.

4.4 Findings
------------

The design departs from the plan in the ways below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Effect
   * - Plate charge raises the solar port current to 2.30 times I_L at the
       design pair, 15 percent above the ratio of 2
     - The plan expected 10 to 16 percent, and the port lies at -4.3
       percent, inside the design window
   * - The phase generator as drawn switches 101 fF at ff_hot against its
       40 fF line
     - The narrower switch gates, 62.3 fF against a line of 125 fF, leave
       the total at 346.3 fF, 1.7 fF under the budget, and P_Q at 1.417 uW.
       The margin line of 20 fF is untouched
   * - The solar input capacitor is 1.05 nF
     - Its rule takes the loss of a settled charge phase and errs large, so
       a smaller C_IN would do; the model holds whichever is drawn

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
