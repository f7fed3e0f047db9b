Run times
=========

CPU time of one run of each bench at tt, from its deck as ``signoff sim`` writes it, run again
alone under ``/usr/bin/time`` with ngspice on one thread. Sign-off multiplies each by the runs
it makes: the corners, the ``at`` combinations and the mismatch samples of its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU per run, s
     - Runs in signoff run
     - CPU in all, min
   * - frame
     - 203
     - 3
     - 10.1
   * - wake
     - 188
     - 3
     - 9.4
   * - inl
     - 80
     - 6
     - 8.0
   * - power
     - 63
     - 2
     - 2.1
   * - gain
     - 37
     - 60 (20 samples at each corner)
     - 37.0
   * - settle
     - 33
     - 6, and 6 more for the planted fault
     - 6.6
   * - noise
     - 17
     - 4
     - 1.1
   * - loop
     - 10
     - 12
     - 2.1
   * - switches
     - 2
     - 2
     - 0.1

The sum is about 77 CPU minutes, about 10 minutes on 8 cores when the runs spread evenly.
The pytest tests take about half a minute more. The mismatch runs of the gain bench are the
largest share.

Four whole CI runs on clean clones, made while this table was written, took 10.6 to 14.0 minutes on
8 cores and 65 to 84 CPU minutes.
