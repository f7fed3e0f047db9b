Run times
=========

Time of each run of each bench in the last two CI runs (``.ci/run`` on a clean clone, on a
machine with 8 cores), taken as the time from the run's deck to its last output file. Eight runs
share the cores at once, so a run is slower than alone. ngspice runs on one thread, so the time
of a run is close to its CPU time. Sign-off multiplies each bench by the runs it makes: the
corners, the ``at`` combinations and the mismatch samples of its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in signoff run
     - Seconds a run
     - Minutes in all
   * - wake
     - 3
     - 1060
     - 53.0
   * - frame
     - 3
     - 942
     - 47.1
   * - gain
     - 60 (20 samples at each corner)
     - 69
     - 68.6
   * - inl
     - 6
     - 362
     - 36.2
   * - settle
     - 8 (6 for settling, 2 for settling_slow_hot)
     - 138
     - 18.4
   * - power
     - 2
     - 276
     - 9.2
   * - noise
     - 4
     - 85
     - 5.7
   * - loop
     - 12
     - 18
     - 3.6
   * - switches
     - 2, and 2 more for the planted fault
     - 2
     - 0.1

The gain bench's figures come from the run before the last, which used the committed gain
bench; the others from the last run. The sum is about 240 minutes. The drawn cells' own
configurations add about 2 minutes (DRC, LVS, extraction, 20 ratio runs and 12 loop runs, and
the layout fault rebuilt twice), and the tests about 1 minute.

The last CI run took 36.6 minutes and the one before 37.3 minutes, over the 30 minutes that CI
aims at. Sign-off starts the wake bench's three runs about 18 minutes in, after the runs of the
rows listed before it, and each then takes about 18 minutes. On a machine with 2 cores the same
work would take about two hours.
