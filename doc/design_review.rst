..
   ----------------------------------------------------------------------------
   design_review.rst    Findings of the plan's review and their coverage
   ----------------------------------------------------------------------------

=============================
Design review of the harvester
=============================

1 Findings of the plan's review
===============================

The table below gives each finding of the design review of the harvester
plan, with its failing case, its severity, the fix that the plan took, and
the test or run that covers it. A finding whose part is
not built yet names its row on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plate charge of each lifted bottom plate is refilled by the port
       below it. At (7/3, 5/3) both port impedances fall outside 25 percent.
     - high
     - The tool adds plate charge to port currents, R_IN, the design pair
       and the Verilog-A model. Design pair (2, 4/3).
     - Not built yet: ``fumsizer:losses``, ``harvester:spec:r_in_solar``,
       ``harvester:spec:r_in_piezo``.
   * - R2
     - Turning a flying capacitor over was thought to quieten the substrate
       plate. Both plates move by the same step, so it changes nothing.
     - medium
     - The claim is dropped and only the chain order is optimised.
     - Not built yet: ``fumsizer:losses`` (a tool test of plate loss under
       turning).
   * - R3
     - A 3 percent window on I_SOL / I_LOAD fails every good layout, since
       plate charge moves the ratio by about 10 percent.
     - medium
     - Ratios are compared with the tool's prediction, plate charge
       included, within the spread of alpha over the corners.
     - Not built yet: ``harvester:spec:pce``, ``fumsizer:fault_wrong_phase``.
   * - R4
     - A wrong_phase fault planted in the topology is refused by the tool,
       so signoff counts no catch, and an unsettled run prints no figure.
     - high
     - The fault patches the generated decoder table. The harvest bench
       always prints its figures and prints ``settled`` apart.
     - Not built yet: ``fumsizer:fault_wrong_phase``, ``fumsizer:row_settled``.
   * - R5
     - The simulated time of all benches and faults needs 92 to 170
       core-minutes against about 100 available.
     - high
     - Ratio sweep at 0.5 MHz only in CI, rcp at two loads, rates measured
       on each extracted cell, a stated order of cuts.
     - The cost of the phases row and its fault is measured in
       ``doc/cost.rst``. The other benches are not built yet.
   * - R6
     - A ring tuned by capacitance carries more capacitance at ff_hot, so
       P_Q passes its limit and 0.5 MHz is out of reach there.
     - medium
     - Range of 0.5 MHz to 2.3 MHz at every corner, ring energy budgeted at
       the ff_hot trim point.
     - Not built yet: ``fumsizer:osc_bench``, ``harvester:spec:p_q``.
   * - R7
     - A plain Schmitt buffer on 200 ns ramps draws 3 to 4 pJ a cycle of
       crowbar charge, twice the whole P_Q limit.
     - medium
     - Only a current-limited buffer.
     - Not built yet: ``fumsizer:osc_bench``, ``harvester:spec:p_q``.
   * - R8
     - The V_OUT settle rule cannot be met by the phases, quiescent and osc
       benches, and the rcp and ratio runs are too short at 0.5 MHz.
     - medium
     - A clock criterion for phases, quiescent and osc. Eight time constants
       or a shown 2 percent start for harvest, rcp and ratio.
     - The phases bench skips three clock periods, and
       ``fumsizer.measure.phases`` refuses a run whose PH1 period spreads by
       more than 1 percent or that holds fewer than five cycles of each
       transition (``tests/test_phases.py``). The others are not built yet:
       ``fumsizer:row_settled``.
   * - R9
     - Phase nets run across a 1.1 mm capacitor array cost 96 fF each and
       push P_Q to 2.85 uW at ff_hot.
     - high
     - A central switch matrix holds the switches, drivers, decoder and
       clock. Only capacitor terminals run long.
     - Not built yet: ``harvester:spec:p_q``, ``harvester:drc:switch_matrix``.
   * - R10
     - At ss_cold no switch with a VDD gate swing conducts between 0.7 V and
       1.1 V, where the piezo port sits.
     - high
     - Bootstrapped gates for every switch that can enter the band, sized
       from ss_cold tables.
     - Not built yet: ``fumsizer:devices``, ``fumsizer:sizing``,
       ``harvester:spec:pce``.
   * - R11
     - A pfet_01v8 at L = 0.15 um leaks 53 nA per um at ff_hot, and minimum
       PMOS devices alone push P_Q over its limit.
     - high
     - Every PMOS with VDD across it is 0.25 um long or more.
     - In phase_gen every PMOS is 0.25 um long or more, which
       ``tests/test_cells.py`` holds on its schematic and parameter file.
       The tool's length choice is not built yet: ``fumsizer:devices``.
   * - R12
     - The P_Q budget was set at tt, while sizing at ss_cold, bootstrap cells
       and wiring raise it and ff_hot adds 17 percent.
     - high
     - The budget is kept as 370 fF of switched capacitance at ff_hot with
       0.1 uW of leakage.
     - The phases bench prints the switched capacitance of phase_gen at each
       corner against its 20 fF line (stretch row ``phase_gen_switched``,
       missed and listed). The quiescent bench is not built yet:
       ``harvester:spec:p_q``.
   * - R13
     - The ripple estimate counted the charge-phase droop only, and the 2x
       rule for C_OUT gives 31 mV with a slow code.
     - medium
     - The full expression of the plan, C_OUT about 320 pF.
     - Not built yet: ``fumsizer:sizing``, ``harvester:spec:ripple``.

2 Cases of the second review
============================

A second reading of the plan and the specification raised three cases. Each
held for the plan as written. The table below records each case and where
it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Rule taken
     - Covered by
   * - 1
     - A bootstrapped gate at the piezo port reaches about 2.85 V at ff_hot
       and near 3.7 V on the first boost after EN was low. ngspice models no
       breakdown, so no row would see the overstress.
     - Bootstrap cells keep the gate-source, gate-drain and drain-source
       voltage of every device within 1.95 V, restart after EN low included,
       and a project row holds the largest such voltage.
     - Not built yet: ``fumsizer:row_bootstrap_stress``.
   * - 2
     - Non-overlap measured on the shared phase nets misses the delays of the
       multiplexers, the switch drivers and the bootstrap cells, and their
       mismatch.
     - Non-overlap is measured from the last switch gate of one phase
       turning off to the first of the other turning on, at each switch's
       own threshold, at the design pair. The delay stage is sized for that
       figure.
     - The phases bench measures phase_gen's outputs now. The switch-gate
       measurement needs switch_matrix: ``fumsizer:t_nov_switch_gates``.
   * - 3
     - The quiescent bench starts with V_OUT near 0 V, so the PMOS switches
       of the upper chain draw little gate charge and P_Q reads low.
     - The quiescent bench starts from the harvest operating point at the
       design pair, with sources and load, and applies the voltage settle
       check as well as the clock criterion.
     - Not built yet: ``fumsizer:quiescent_start``.
