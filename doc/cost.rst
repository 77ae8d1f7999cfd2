..
   ----------------------------------------------------------------------------
   cost.rst    Measured cost of CI and of each bench
   ----------------------------------------------------------------------------

===================
Measured cost of CI
===================

1 Runs
======

Every figure below was measured on the development machine, which has 8
cores, on commit df56108 unless its run says otherwise. The runs are named in
the table that follows.

.. list-table::
   :header-rows: 1

   * - Run
     - What it did
   * - A
     - ``bash .ci/run`` on a clean clone with an empty HOME, timed by the shell
   * - B
     - ``signoff run signoff/harvester.toml`` alone in the same clone, after A, timed by ``/usr/bin/time``
   * - C
     - ``signoff run signoff/harvester.toml --only spec`` alone, after B
   * - D
     - ``ngspice -b`` on the deck that run A wrote for one phases run of the extracted phase_gen, at each corner, on one thread
   * - E
     - ``bash .ci/run`` on a clean clone of commit 6462728, with the sizing tool and its tests, timed by the shell
   * - F
     - ``fumsizer size topologies/solar_piezo.toml -o DIR`` on clean clones of commits cbd7c1a and 8feb7e2, three
       runs of each taken in turn, each with a new DIR, timed by ``/usr/bin/time``, on 2026-12-21
   * - G
     - ``fumsizer size topologies/solar_piezo.toml -o DIR`` on a clean clone of commit e927066, three runs, each
       with a new DIR, timed by ``/usr/bin/time``, on 2026-12-21
   * - H
     - ``signoff run -j 8 signoff/harvester.toml`` on the sources of commit d2ddc1f, timed by the shell, on
       2026-12-22, while three mismatch runs of the osc testbench and one crossing run took spare cores at the
       lowest priority; the osc and osc_start times are those of each run's files
   * - I
     - ``signoff run -j 8 signoff/harvester.toml`` on the working tree on top of commit 1c37255, with phase_gen's
       hold devices, timed by ``/usr/bin/time``, on 2026-12-22; each phases_start time is that of its run's files

2 Results
=========

The cost of each step is given below. Core-minutes are user and system time
added.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - Core-minutes
     - Run
   * - ``.ci/run`` whole
     - 3 min 33 s
     - 25.2
     - A
   * - ``signoff run`` whole
     - 2 min 6 s
     - 15.4
     - B
   * - spec check, phases row (93 runs) and its stretch row
     - 1 min 12 s
     - 8.8
     - C
   * - faults check, nov_bypass rebuilt and its row again (93 runs)
     - 1 min 26 s
     - not timed alone
     - A
   * - drc, lvs and pex of phase_gen
     - 8 s
     - not timed alone
     - A
   * - ``.ci/run`` whole, with the sizing tool
     - 4 min 21 s
     - 26.5
     - E
   * - pytest, 332 tests and 5 listed misses
     - 47 s
     - not timed alone
     - E

One phases run simulates 9 us of the extracted phase_gen, 36 devices and 130
wiring capacitors, in 3.9 s at tt and at ss_cold and in 4.5 s at ff_hot (run
D). The simulation rate is therefore 0.43 to 0.50 s of one core for each
microsecond simulated. The 93 runs of the phases row cost 6.4 core-minutes
of simulation by this rate, and the rest of the 8.8 core-minutes of run C is
start-up, extraction of the deck and the post script.

3 Sizing tool
=============

``fumsizer size`` on the proof block is timed below in run F, whose two
commits ran in turn on the same machine. Each figure is the wall time of the
whole command, reading the inputs and writing the report and its two plots
included.

.. list-table::
   :header-rows: 1

   * - Commit
     - First run
     - Second run
     - Third run
     - Median
   * - cbd7c1a
     - 25.20 s
     - 26.31 s
     - 25.68 s
     - 25.68 s
   * - 8feb7e2
     - 2.16 s
     - 2.52 s
     - 2.29 s
     - 2.29 s

The command is 11.2 times faster, by the ratio of the medians. At cbd7c1a
the exact elimination of the charge-flow equations ran 3,486 times, once for
every design point of the grid, and the operating point was iterated. At
8feb7e2 each network is solved once, 94 eliminations in all, the operating
point is the root of one quadratic equation, and each pair is sized at all
60 points of the grid together. Of the 2.3 s, about 1.1 s is sizing, 0.7 s
is the plots with the import of matplotlib, and the rest is starting Python
and reading the inputs. Every figure of ``sizing.json`` agrees with
cbd7c1a within 5e-10, and ``tests/test_sizing.py`` holds the design point
of the sizing datasheet to its fourth significant figure.

At e927066 the full model is the periodic steady state of the converter, and
run G took 14.72, 14.22 and 14.60 s, a median of 14.60 s. Each network's
points are still solved together, but each point now takes three
eigenproblems of the circuit for every solution, and the switch widths are
set by a search that solves the held output at each trial scale. The
command is 6.4 times slower than at 8feb7e2 and remains well inside a CI
run.

4 Clock testbenches
==================

The osc and osc_start testbenches of ring_osc are timed below from run H.
Each of their runs is one ngspice process on one core.

.. list-table::
   :header-rows: 1

   * - Run of run H
     - tt
     - ss_cold
     - ff_hot
   * - osc, 32 codes, 20 periods skipped and 6 counted at each
     - 21 min 15 s
     - 21 min 30 s
     - 21 min 0 s
   * - osc_start, 2 ms from zero at code 0
     - 16 min 31 s
     - 18 min 20 s
     - 17 min 55 s

The six runs cost 116.6 core-minutes, and run H as a whole took 24 min 18 s
and 130.3 core-minutes. The extracted ring_osc holds 531 transistors, one for
each finger of its 95 schematic devices, and 531 wiring capacitors, 786 fF in
all, and ngspice follows each of the ring's slow edges in many steps. The
osc testbench was changed after run H to count 16 spare periods rather than
4, which lengthens each counted run by about two fifths.

The phases_start testbench of the start from EN is timed below from run I.
Each of its 30 runs at ff_hot simulates 2.1 us of the extracted ring_osc
and phase_gen on one core with steps of 0.1 ns or less.

.. list-table::
   :header-rows: 1

   * - Part of run I
     - Wall time
     - Core-minutes
   * - One phases_start run, shortest to longest of 30
     - 90 s to 124 s
     - 1.5 to 2.1
   * - The 30 phases_start runs of the row t_nov_start
     - not timed alone
     - about 50
   * - ``signoff run`` whole
     - 28 min 32 s
     - 174.7

5 Against the budget
=====================

The plan budgets 8 core-minutes for the 90 runs of the phases row, which run
C takes 8.8 core-minutes for, with its three nominal runs included. pytest
takes under one core-minute of its budget of 3 in run E. The plan books 18
core-minutes for harvest, quiescent, restart and osc together, and the osc
testbenches alone take about 117 in run H. Before the row t_nov_start the
whole ``signoff run`` would therefore take about 65 minutes on a machine of
2 cores, over the 60 minutes of CI. The 30 runs of that row add about 50
core-minutes, and run I took 175 core-minutes, which is about 88 minutes on
2 cores by core-minutes alone; no run on 2 cores was made. The cuts that
remain are a start of the bias lines closer to their operating point, so
that fewer periods are skipped, fewer steps to a period, a start run of
1 ms once the reference is shown to settle within it, and a shorter
phases_start record if the burst is shown to end sooner at ff_hot in every
sample.
