Run times
=========

Time of each run of each bench in the last CI run (``.ci/run`` on a clean clone, on a machine
with 8 cores), taken as the time from the run's deck to its last output file. Eight runs share
the cores at once, so a run is slower than alone. ngspice runs on one thread, so the time of a
run is close to its CPU time. Sign-off multiplies each bench by the runs it makes: the corners,
the ``at`` combinations and the mismatch samples of its rows. Every transient deck uses the KLU
solver; the noise and loop decks use the sparse solver (see the design notes, Sign-off time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in signoff run
     - Seconds a run
     - Minutes in all
   * - gain
     - 60 (20 samples at each corner)
     - 47
     - 46.7
   * - frame
     - 3
     - 587
     - 29.3
   * - wake
     - 3
     - 490
     - 24.5
   * - inl
     - 6
     - 236
     - 23.6
   * - settle
     - 8 (6 for settling, 2 for settling_slow_hot)
     - 85
     - 11.4
   * - power
     - 2
     - 158
     - 5.3
   * - noise
     - 4
     - 67
     - 4.5
   * - loop
     - 12
     - 15
     - 3.1
   * - switches
     - 2, and 2 more for the planted fault
     - 2
     - 0.1

The sum is about 148 minutes. The drawn cells' own configurations, which run beside the
readout's, add about 2 minutes (DRC, LVS, extraction, 20 ratio runs and 12 loop runs, and the
layout fault rebuilt twice), and the tests about 1 minute.

The whole CI run took 23.4 minutes (1404 s), of which the readout's spec check took 22.3
minutes. The next CI run, on a commit that changed comments only, took 25.3 minutes (1517 s)
and printed the same figures. Sign-off starts the wake bench's three runs about 14 minutes in, after the runs of
the rows listed before it, and they end the run about 8 minutes later. Before the transient
decks used KLU, two CI runs took 36.6 and 37.3 minutes for about 240 CPU-minutes. On a machine
with 2 cores the same work would take about 75 minutes.
