..
   ----------------------------------------------------------------------------
   design_review.rst    Findings of the plan's reviews and their coverage
   ----------------------------------------------------------------------------

==============================
Design review of the harvester
==============================

1 Reviews
=========

The harvester plan was reviewed in two rounds. Three independent reviews of
revision 1 gave the findings R1 to R13, which revision 2 took in. Revision 3
took in the first sizing by the tool, the measured phase generator and three
cases of a second reading of the plan, C1 to C3, and was changed again after
one more review, whose findings are S1 to S5.

Each table below gives the failing case of every finding, its severity, the
fix that the plan took, and what covers it. A test is named by its file and
function, and a run by the document that records it. Where a test covers
only part of a fix, the row says which part. A part that is not built yet
is named by its row on ``signoff/pending``.

2 Findings of the first review
==============================

The findings of the review of revision 1 are listed below.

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
     - ``tests/test_losses.py`` holds the port charges and plate loss of one
       chain worked by hand in ``test_plate_charge_of_one_chain``, and the
       higher solar charge ratio and lower R_IN at (2, 4/3) in
       ``test_plate_charge_raises_the_lower_port_current``.
       ``tests/test_plate_charge.py`` holds the plate term of (2, 4/3)
       against a hand figure in ``test_plate_term_by_hand``, and the port
       currents of an ideal-switch transient against the model fed the
       transient's own plate steps in
       ``test_port_currents_with_simulated_steps``.
       ``tests/test_sizing.py`` finds the design pair (2, 4/3) with plate
       charge in the model in ``test_size_on_one_point``.
       ``tests/test_periodic.py`` holds the plate step and port charges of
       one chain with ripple against a hand figure in
       ``test_plate_charge_of_one_chain_with_ripple``, and
       ``tests/test_compare.py`` holds the model's R_IN and charge ratios
       within 3 percent of an ngspice transient at the design point and two
       more in ``test_full_model_meets_the_transient``. The Verilog-A model
       stands on ``fumsizer:views``, and the rows on silicon on
       ``harvester:spec:r_in_solar`` and ``harvester:spec:r_in_piezo``.
   * - R2
     - Turning a flying capacitor over was thought to quieten the substrate
       plate. Both plates move by the same step, so it changes nothing.
     - medium
     - The claim is dropped and only the chain order is optimised.
     - ``tests/test_losses.py`` holds equal plate steps and plate loss with
       either plate facing the substrate, on every capacitor of (8/3, 4/3)
       in ``test_turning_a_capacitor_over_keeps_the_plate_loss`` and on one
       chain worked by hand in ``test_plate_charge_of_one_chain``. The chain
       order that the tool picks has no test of its own.
   * - R3
     - A 3 percent window on I_SOL / I_LOAD fails every good layout, since
       plate charge moves the ratio by about 10 percent.
     - medium
     - Ratios are compared with the tool's prediction, plate charge
       included, within the spread of alpha over the corners.
     - The tool's predicted ratios are held without plates in
       ``test_full_point_without_losses_is_the_published_model`` of
       ``tests/test_periodic.py`` and against a transient in
       ``test_charge_ratios_without_plates`` of
       ``tests/test_plate_charge.py``, and their rise with plates in
       ``test_plate_charge_raises_the_lower_port_current`` of
       ``tests/test_losses.py``. The bench's
       comparison and its tolerance stand on ``fumsizer:row_charge_ratios``,
       and the wrong configuration on ``fumsizer:fault_wrong_phase``.
   * - R4
     - A wrong_phase fault planted in the topology is refused by the tool,
       so signoff counts no catch, and an unsettled run prints no figure.
     - high
     - The fault patches the generated decoder table. The harvest bench
       always prints its figures and prints ``settled`` apart.
     - Not built yet. The fault stands on ``fumsizer:fault_wrong_phase``,
       the decoder table that it patches on ``fumsizer:views``, and the
       settled row on ``fumsizer:row_settled``.
   * - R5
     - The simulated time of all benches and faults needs 92 to 170
       core-minutes against about 100 available.
     - high
     - Ratio sweep at 0.5 MHz only in CI, rcp at two loads, rates measured
       on each extracted cell, a stated order of cuts.
     - ``doc/cost.rst`` gives 8.8 core-minutes for the 93 runs of the phases
       row, 1 min 26 s of wall time for its fault, and 26.5 core-minutes for
       the whole CI with the sizing tool. The other benches are measured as
       each is added.
   * - R6
     - A ring tuned by capacitance carries more capacitance at ff_hot, so
       P_Q passes its limit and 0.5 MHz is out of reach there.
     - medium
     - Range of 0.5 MHz to 2.3 MHz at every corner, ring energy budgeted at
       the ff_hot trim point.
     - Not built yet. The ring oscillator stands on ``fumsizer:clock``, its
       bench on ``fumsizer:osc_bench``, and P_Q on ``harvester:spec:p_q``.
   * - R7
     - A plain Schmitt buffer on 200 ns ramps draws 3 to 4 pJ a cycle of
       crowbar charge, twice the whole P_Q limit.
     - medium
     - Only a current-limited buffer.
     - Not built yet. The buffer stands on ``fumsizer:clock``, the energy of
       ring_osc alone on ``fumsizer:osc_bench``, and P_Q on
       ``harvester:spec:p_q``.
   * - R8
     - The V_OUT settle rule cannot be met by the phases, quiescent and osc
       benches, and the rcp and ratio runs are too short at 0.5 MHz.
     - medium
     - A clock criterion for phases, quiescent and osc. Eight time constants
       or a shown 2 percent start for harvest, rcp and ratio.
     - The phases bench skips three clock periods, and
       ``fumsizer.measure.phases`` refuses a run whose PH1 period spreads by
       more than 1 percent or that holds fewer than the five cycles that the
       configuration asks for. ``tests/test_phases.py`` holds both limits in
       ``test_period_spread_limit``, ``test_cycles_limit`` and
       ``test_command_cycles_and_spread_options``. The rest is not built.
       It stands on ``fumsizer:row_settled`` for harvest, rcp and ratio, on
       ``fumsizer:quiescent_start`` and on ``fumsizer:osc_bench``.
   * - R9
     - Phase nets run across a 1.1 mm capacitor array cost 96 fF each and
       push P_Q to 2.85 uW at ff_hot.
     - high
     - A central switch matrix holds the switches, drivers, decoder and
       clock. Only capacitor terminals run long.
     - Not built yet. The central matrix stands on
       ``harvester:drc:switch_matrix`` and ``harvester:drc:core``, and P_Q
       on the extracted top on ``harvester:spec:p_q``.
   * - R10
     - At ss_cold no switch with a VDD gate swing conducts between 0.7 V and
       1.1 V, where the piezo port sits.
     - high
     - Bootstrapped gates for every switch that can enter the band, sized
       from ss_cold tables.
     - ``tests/test_devices.py`` holds tables at every corner of the
       specification in ``test_table_holds_the_signoff_corners`` and one
       ss_cold point against ngspice in ``test_direct_point_at_ss_cold``.
       ``tests/test_sizing.py`` gives a switch at 0.9 V a bootstrapped gate
       at ss_cold in ``test_device_choice_across_the_band``, and sizes
       widths at ss_cold to their R_FSL in
       ``test_widths_meet_the_fsl_target``. The model of the bootstrapped
       switch stands on ``fumsizer:bootstrap_model``, the node voltages at
       corners other than tt on ``fumsizer:corner_predictions``, the cell on
       ``fumsizer:bench_bootstrap_cell``, two ss_cold figures of the plan on
       ``fumsizer:device_table_misses``, and the rows on silicon on
       ``harvester:spec:pce`` and ``harvester:spec:r_cp_error_low``.
   * - R11
     - A pfet_01v8 at L = 0.15 um leaks 53 nA per um at ff_hot, and minimum
       PMOS devices alone push P_Q over its limit.
     - high
     - Every PMOS with VDD across it is 0.25 um long or more.
     - ``tests/test_cells.py`` holds every PMOS of phase_gen at 0.25 um or
       more in ``test_phase_gen_pmos_at_least_quarter_micron``, with
       ``test_just_under_the_limit_is_found`` and
       ``test_at_the_limit_passes`` either side of the limit.
       ``tests/test_sizing.py`` holds the tool's PMOS switch at 0.25 um or
       more in ``test_device_choice_across_the_band``.
       ``tests/test_devices.py`` holds the leakage table against ngspice in
       ``test_direct_leakage_at_ff_hot``, and against the plan's 53 nA and
       4 pA per um in ``test_plan_figure``. The plan's figure at 0.35 um
       stands on ``fumsizer:device_table_misses``, and P_Q on
       ``harvester:spec:p_q``.
   * - R12
     - The P_Q budget was set at tt, while sizing at ss_cold, bootstrap cells
       and wiring raise it and ff_hot adds 17 percent.
     - high
     - The budget is kept as switched capacitance at ff_hot with 0.1 uW of
       leakage, 370 fF in revision 2 and 348 fF after S5.
     - The phases bench prints the switched capacitance of phase_gen at each
       corner against the stretch row ``phase_gen_switched``, which is
       missed and stands on ``fumsizer:phase_gen_switched``.
       ``tests/test_sizing.py`` holds the tool's switch gate capacitance and
       leakage at ff_hot in ``test_gate_capacitance_and_leakage_by_hand``,
       and its budget arithmetic in ``test_budget_power_by_hand``. The lines
       taken from their own parts stand on ``fumsizer:budget_lines``, and
       P_Q on ``harvester:spec:p_q``.
   * - R13
     - The ripple estimate counted the charge-phase droop only, and the 2x
       rule for C_OUT gives 31 mV with a slow code.
     - medium
     - The full expression of the plan, C_OUT about 320 pF.
     - ``tests/test_sizing.py`` holds the full expression at 320 pF in
       ``test_ripple_by_hand``, its inverse in
       ``test_output_capacitance_inverts_the_ripple``, and a C_OUT of 300 to
       400 pF within the 30 mV limit in ``test_size_on_one_point``. The row
       on silicon stands on ``harvester:spec:ripple``.

3 Cases of the second reading
=============================

A second reading of the plan and the specification raised the three cases
below. Each held for the plan as written, and revision 3 took in its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A plain bootstrap cell at the piezo port puts 2.85 V on its off
       pull-down at ff_hot, and near 3.7 V on the first boost after EN was
       low. ngspice models no breakdown, so every row passes while the
       silicon is overstressed.
     - high
     - Bootstrap cells with protected pull-downs, and thick-oxide devices on
       the boosted path where the restart needs them. A project row,
       ``stress``, holds every device of the switch matrix within 1.95 V.
     - Not built yet. The cell and its bench stand on
       ``fumsizer:bench_bootstrap_cell``, the restart bench on
       ``fumsizer:bench_restart``, and the row on ``fumsizer:row_stress``.
   * - C2
     - Non-overlap measured on the shared phase nets misses the delay and
       mismatch of multiplexers, drivers and bootstrap cells. A
       bootstrapped switch opening 2 ns late against a plain one closing
       0.5 ns early conducts with the next phase while t_nov passes.
     - high
     - Non-overlap is measured at the switch gates at the design pair, by
       each device's threshold at the corner, and overlap reads negative.
       The locked row runs on clock_slice and a project bench, phases_core,
       on core.
     - ``fumsizer.measure.phases`` reads overlap as negative, which
       ``tests/test_phases.py`` holds in ``test_overlap_is_negative`` and,
       for a phase turning on while the other is still on,
       ``test_overlap_at_a_turn_on_is_negative``. Until
       the switch matrix exists, the phases bench and the project row
       ``t_nov_loaded`` measure phase_gen's outputs at VDD/2. The figure at
       the switch gates stands on ``fumsizer:t_nov_switch_gates``, and core
       on ``fumsizer:bench_phases_core`` and ``fumsizer:row_t_nov_core``.
   * - C3
     - The quiescent bench started with V_OUT near 0 V, where the PMOS
       switches of the upper chain draw little gate charge. 40 fF missed at
       ff_hot reads 0.15 uW low, so a block at 1.55 uW passes.
     - high
     - The quiescent bench starts from the harvest operating point at the
       design pair, with sources and load, and applies the voltage settle
       check as well as the clock criterion.
     - Not built yet. The start stands on ``fumsizer:quiescent_start``, and
       P_Q on ``harvester:spec:p_q``.

4 Findings of the review of revision 3
======================================

The findings of the review of revision 3 are listed below. S1 and the restart
part of S2 rest on ngspice runs, and S3 to S5 on arithmetic from measured
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One protecting device in series with the pull-down keeps 2.30 V
       (ff_hot) to 2.54 V (ss_cold) across its drain and source on the
       restart boost, because its middle node only reaches VDD less a
       threshold.
     - high
     - The protection is split over more devices, or the boost is
       referenced to the switch's lower terminal. The cell bench proves it
       at every corner in the harvest window and the restart.
     - Not built yet. The cell bench stands on
       ``fumsizer:bench_bootstrap_cell``, and the row on
       ``fumsizer:row_stress``.
   * - S2
     - On restart the stacked chain stands about 1.5 V above V_OUT. The
       node under the ground switch of s1 reaches -0.29 V with V_OUT at
       1.59 V and -0.83 V with V_OUT at 0, which puts up to 2.54 V on a
       plain NMOS gate at VDD and forward-biases n+ junctions.
     - high
     - The chain is brought in gradually after EN rises. The junction row
       covers n+ junctions below VSS as well as p+ above their wells, in the
       harvest and restart benches.
     - Not built yet. The start sequence stands on
       ``fumsizer:start_sequence``, the restart bench on
       ``fumsizer:bench_restart``, and the rows on
       ``fumsizer:row_junction_bias`` and ``fumsizer:row_stress``.
   * - S3
     - core holds about 315 devices, nine times phase_gen. 90 mismatch runs
       of it and 90 more for the fault cost about 112 core-minutes against
       26 budgeted, and the plan's last cut took the switch gates back out
       of the Monte Carlo.
     - high
     - The Monte Carlo runs on clock_slice with the extreme switch paths of
       each phase, and phases_core runs on core without mismatch. A project
       row holds the slice's nominal figure within 10 percent of core's.
     - Not built yet. The cells stand on ``harvester:drc:clock_slice`` and
       ``harvester:drc:core``, the slice's bench on
       ``fumsizer:t_nov_switch_gates``, core's bench on
       ``fumsizer:bench_phases_core``, and the row on
       ``fumsizer:row_slice_against_core``. ``doc/cost.rst`` gives the rate
       of phase_gen's runs, and core's rate is measured when core exists.
   * - S4
     - The stress row, taken across any two terminals, reads 2.85 V gate to
       body on a correct bootstrapped NMOS whose channel is formed, so a
       good cell fails.
     - medium
     - The row takes ``|V_GS|``, ``|V_GD|`` and ``|V_DS|``, and ``|V_GB|``
       only while the channel is off, each averaged over 1 ns so that the
       edge overshoot at ff_hot passes.
     - Not built yet. The row and its measurement stand on
       ``fumsizer:row_stress``, and the good cell that it must pass on
       ``fumsizer:bench_bootstrap_cell``.
   * - S5
     - 370 fF at 1.95 V and 1 MHz is 1.407 uW, and 1.507 uW with 0.1 uW of
       leakage, so the margin line was no margin. The tool's estimate of
       0.96 uW was taken at 758 kHz, and is 1.23 uW at 1 MHz.
     - medium
     - The lines total 348 fF with the margin, 1.42 uW at ff_hot. The tool
       estimates P_Q at 1 MHz.
     - ``test_budget_power_by_hand`` of ``tests/test_sizing.py`` holds the
       lines of 348 fF and the P_Q estimate at 1 MHz against a hand figure on
       a point sized at 758 kHz, and ``test_budget`` judges against 348 fF.
       The measured lines stand on ``fumsizer:budget_lines``, and P_Q on
       ``harvester:spec:p_q``.

5 Findings after the reviews
============================

The findings below came after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ring_osc's start-up burst cuts phases short, and phase_gen's
       non-overlap fell to 0.74 ns at ff_hot.
     - high
     - A hold device on each delay node, gated by the other path's pull-up
       output.
     - Row ``t_nov_start``, 30 samples at ff_hot.
   * - B2
     - ring_osc's datasheet omitted that EN must be low while VDD rises;
       with EN high through the ramp the ring does not start.
     - low
     - The EN row and section 7 state the start condition.
     - osc_start ramps VDD with EN low.
