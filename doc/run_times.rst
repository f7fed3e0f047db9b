Run times
=========

Each CI run prints what every bench cost. ``.ci/run`` runs ``make check`` under
measure.cputime, which reads the CPU time of every process from /proc twice a second and
charges it to the run folder the process works in (build/signoff/CONFIGURATION/spec/BENCH/RUN).
The total is the CPU time that the kernel adds up for ``make check`` and every process it and
its children waited for, the tests and the drawn cells' sign-offs included. A bench's figure is the sum over its
runs' processes as last sampled, so a run shorter than the half second between samples can be
missed (one of the capacitor array's twenty ratio runs of about 0.4 s was). ngspice runs on one
thread and the flow on two.

The figures below are from the CI run of ``.ci/run`` on a clean clone at commit 35f780b on
a machine with 8 cores. The readout's configuration ended in SIGNOFF OPEN, with the noise row
its one open item in signoff/pending, and the two drawn cells' in SIGNOFF PASS. The run took
17.4 minutes in all.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - CPU-minutes
     - Longest run, s
   * - lucentblock, wake
     - 3 (four releases a run)
     - 23.1
     - 472
   * - lucentblock, gain
     - 60 (20 samples at each corner)
     - 20.7
     - 29
   * - lucentblock, model
     - 3 (seven decks a corner, three at a time)
     - 19.6
     - 401
   * - lucentblock, frame
     - 3
     - 15.6
     - 326
   * - lucentblock, inl
     - 6
     - 10.6
     - 121
   * - lucentblock, settle
     - 8 (6 for settling, 2 for settling_slow_hot)
     - 5.3
     - 48
   * - lucentblock, power
     - 2
     - 3.5
     - 106
   * - lucentblock, noise
     - 4
     - 2.4
     - 38
   * - lucentblock, flow
     - 1 (on two cores)
     - 2.1
     - 126
   * - lucentblock, planted faults (settle twice, logic, switches twice)
     - 5
     - 1.7
     - 46
   * - lucentblock, loop
     - 12
     - 1.0
     - 7
   * - lucentblock, logic
     - 1
     - 0.1
     - 5
   * - lucentblock, switches and extraction
     - 4
     - 0.0
     - 1
   * - ota, loop, DRC, extraction
     - 14
     - 0.4
     - 7
   * - caparray, ratio, planted fault, DRC, extraction
     - 33
     - 0.1
     - 8
   * - tests and builds outside sign-off
     -
     - 2.4
     -

The whole of ``make check`` took 109.9 CPU-minutes. The longest single run was the wake bench
at one corner, 7.9 minutes. On a machine with 2 cores the same work would take about half the
CPU time plus the longest run, 63 minutes.

Against the run at 9f80b06 (177 CPU-minutes), the wake bench's four releases with
chgtol=1e-15 take about twice the time points of its two releases before, and the model
bench runs a second segment. The benches whose decks did not change (gain, frame, INL, settle,
power, loop and the flow) took 45 to 60% less CPU time than at 9f80b06, which is the machine's
speed (below), not the work. In an hour as slow as that of the run at 9f80b06 the same work
would read about 190 CPU-minutes.

A failed sample of /proc (a stat line it cannot read, or a /proc that does not list the
recorder itself) fails the CI run after ``make check`` has ended, so the table never shows
zeros in place of figures.

The speed of this machine changes from hour to hour, and with it every figure above. The
same frame decks took 1401 CPU-seconds in the CI run at 1a1ab49 and 1846 in the run at
c7ad050 an hour later, and one gain deck took 20.9 s beside one other run at one time and
28 to 31 s alone about 45 minutes later. On the day of the run at 35f780b one copy of a gain
deck took 11.0 CPU-seconds at one time and 19.0 s alone 18 minutes later, and eight copies run
at once took 1.15 times their time alone on average. The machine reports almost no stolen
time while this happens, so the CPU-minutes of a CI run can differ by a factor of 1.7 for
the same work. The CI runs made while the run times were cut (design notes, Sign-off time):

.. list-table::
   :header-rows: 1

   * - Commit
     - CI run
     - CPU-minutes
     - Result
   * - 9db1224
     - 30.4 minutes
     - about 212
     - SIGNOFF PASS; for its first 14 minutes the machine also ran ``make datasheet-plots``
   * - 1a1ab49
     - 21.8 minutes
     - 151
     - SIGNOFF PASS, but with the gain deck at 2 ns steps, which moved the ratio at ff_hot by
       0.7%; not kept
   * - c7ad050
     - 28.1 minutes
     - 192
     - SIGNOFF PASS; one test of measure.cputime failed on a figure rounded to 0.01 minutes
   * - 9f80b06
     - 27.5 minutes
     - 177
     - SIGNOFF PASS, 291 tests passed
   * - 6938f47
     - 27.2 minutes
     - 186
     - SIGNOFF PASS, 293 tests passed; the same benches as at 9f80b06, with measure.cputime
       failing on a /proc it cannot read; 2-core estimate 104 minutes
   * - 35f780b
     - 17.4 minutes
     - 110
     - SIGNOFF OPEN (noise pending), 316 tests passed; wake bench with four releases, model bench
       with two segments; 2-core estimate 63 minutes

In the run at 9f80b06 the INL and frame runs start first and end 8 and 11 minutes into the
readout's sign-off, the gain runs fill the cores from about 4 to 13 minutes, and the settle,
noise, wake, power and model runs follow. The wake runs, which start at 13.5 minutes, take
about 10 minutes beside the model's decks. The flow, whose rows come after the model's, starts
21 minutes in and ends the readout's runs at 26 minutes, and the planted faults take the last
1.3 minutes.
