..
   ----------------------------------------------------------------------------
   topology.rst    Topology description and the published model
   ----------------------------------------------------------------------------

===================================
Topology description of the harvester
===================================

1 Design
========

A topology description is one TOML file that names the kit, the load, the
pumps with their sources, the stages of each pump and the settings of each
stage, and the chain order of all stages in the discharge phase. fumsizer
reads it, expands every configuration into its switch network in both
phases, derives the charge multipliers of every capacitor from charge
conservation, and evaluates the published model of the multiple-input
switched-capacitor harvester paper, Section II, equations 1 to 21, with the
efficiencies of its Section V, equations 22 and 24.

The two phases follow the paper. In the charge phase each stage lies across
its own pump's port. In the discharge phase every stage of every pump is
stacked in series from ground to the output in the order of the chain, so
that V_OUT = V_OUT1 + V_OUT2. The ports deliver charge in the charge phase
only and the load takes charge in the discharge phase only.

2 Keys
======

The keys of a description are given below. Numbers are in volts and ohms.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``kit``
     - Process kit; ``sky130`` is the one this tool knows
   * - ``chain``
     - Every stage, as ``pump.stage``, from ground to the output
   * - ``specification``
     - Limits file that ``fumsizer size`` reads when no ``--limits`` is
       given, as a path relative to the description; optional
   * - ``load.resistance``
     - Load resistance R_L
   * - ``pump.name``
     - Name of a pump, used in the chain and in messages
   * - ``pump.open_circuit``, ``pump.resistance``
     - Thevenin source of the pump's port, V_IN and R_SOURCE
   * - ``pump.stage.name``
     - Name of a stage within its pump
   * - ``pump.stage.capacitors``
     - Names of the stage's flying capacitors, unique in the description
   * - ``pump.stage.setting.ratio``
     - Exact ratio of the setting, such as ``"2/3"``
   * - ``pump.stage.setting.charge``
     - Groups in series across the port, each a list of capacitors in parallel
   * - ``pump.stage.setting.discharge``
     - Branches in parallel across the stage, each a list of capacitors in
       series from the lower end to the upper end

A setting with no groups and no branches bypasses its stage. A pump's ratio
set holds every sum of one setting of each of its stages above zero, and each
ratio must be reached by one combination only.

3 Configurations and multipliers
================================

For each configuration the tool joins the terminals that closed switches tie
together in each phase and writes one charge balance at every node of each
phase. Each capacitor carries in the discharge phase the opposite of the
charge it took in the charge phase, and one unit of charge leaves the output.
The exact solution gives each capacitor's multiplier and each port's charge
ratio, which must equal the sum of the stage ratios. The sum of the squared
multipliers is then compared with the ratio (equation 4 of the paper) within
a relative tolerance of one part in 10^9. Where it equals the ratio,
equation 9 gives R_CP; the tool evaluates equation 3 from the multipliers in
every case.

The proof block, ``topologies/solar_piezo.toml``, holds a solar pump of an
integer stage of 0 to 3 and a thirds stage of 0, 1/3 and 2/3, ratios 1/3 to
11/3 on six capacitors, and a piezo pump of an integer stage of 0 and 1 and a
thirds stage of 0, 1/3 and 2/3, ratios 1/3 to 5/3 on four capacitors. The
thirds stage's setting of 0 gives the integer ratios, and gives the piezo
pump the ratio 1 that the plan's table of cells does not list.

4 Refusals
==========

A configuration is refused, with the file and the configuration named, in
the cases below.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - A capacitor, a port or the output whose two terminals closed switches join
     - switch-only loop across it, with the phase
   * - Two ports joined by closed switches
     - switch-only loop joins the two ports
   * - Charge balance with no solution for a unit of output charge
     - no charge path to the output
   * - Charge balance that leaves a capacitor's charge open, such as two
       capacitors in parallel in both phases
     - charge conservation leaves it undetermined
   * - A charge ratio that differs from the sum of the stage ratios
     - the settings add up to one ratio, charge conservation gives another

A description that can't be read stops the command with the file, the line
where the key stands and the key itself.

5 Model
=======

``fumsizer model`` evaluates equations 10 to 19 at a pair, with each pump a
Thevenin source CR V_IN behind R_CP + CR^2 R_SOURCE. The optimum of
equations 17 and 18 is iterated on I_L until both ratios change by less than
one part in 10^12, and is then rounded to the nearest available ratio on each
axis. Maximising equation 16 with R_L fixed is maximising I_L, whose
stationary point is equations 17 and 18 at the self-consistent I_L, and a
test holds the iterated optimum against a numerical maximisation on a fine
grid.

The hand point below was worked from equations 9 to 19 without losses and
is held by the tests within 0.1 percent.

.. list-table::
   :header-rows: 1

   * - Condition
     - Figure
   * - C f = 50 uS, pair (2, 4/3), sources and load of the proof block
     - I_L = 6.396 uA, V_OUT = 1.599 V, R_IN = 28.03 kOhm (solar) and 115.1 kOhm (piezo)
