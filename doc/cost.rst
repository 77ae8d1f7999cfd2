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

3 Against the budget
====================

The plan budgets 8 core-minutes for the 90 runs of the phases row, which run
C takes 8.8 core-minutes for, with its three nominal runs included. pytest
takes under one core-minute of its budget of 3 in run E. On a
machine of 2 cores the whole ``signoff run`` of run B takes about 8 minutes,
within the 60 minutes of CI. The benches of the other rows are not built, so
the total against the plan's 93 core-minutes is not known yet.
