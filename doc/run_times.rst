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

The figures below are from the CI run of ``.ci/run`` on a clean clone at commit a5cd451 on
a machine with 8 cores, with six drawn cells extracted in every bench of the readout. The
readout's configuration ended in SIGNOFF OPEN, with the noise row its one open item in
signoff/pending, and the six drawn cells' in SIGNOFF PASS. The run took 20.4 minutes in all.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - CPU-minutes
     - Longest run, s
   * - lucentblock, wake
     - 3 (four releases a run)
     - 21.2
     - 430
   * - lucentblock, gain
     - 60 (20 samples at each corner)
     - 20.9
     - 30
   * - lucentblock, frame
     - 3
     - 19.1
     - 384
   * - lucentblock, model
     - 3 (seven decks a corner, three at a time)
     - 17.8
     - 357
   * - lucentblock, inl
     - 6
     - 16.3
     - 173
   * - branch, branch_charge and its planted fault
     - 24 (12 for the row, 12 for the fault)
     - 15.2
     - 45
   * - feedback, feedback_charge
     - 12
     - 5.7
     - 37
   * - lucentblock, settle
     - 8 (6 for settling, 2 for settling_slow_hot)
     - 4.4
     - 49
   * - lucentblock, power
     - 2
     - 3.8
     - 116
   * - reference, reference_recovery
     - 6
     - 2.8
     - 29
   * - lucentblock, noise
     - 4
     - 2.5
     - 44
   * - lucentblock, flow
     - 1 (on two cores)
     - 1.7
     - 100
   * - lucentblock, loop
     - 12
     - 1.4
     - 13
   * - lucentblock, planted faults (settle twice, logic, switches twice)
     - 5
     - 1.1
     - 29
   * - six drawn cells, DRC and extraction
     - 12
     - 1.0
     - 11
   * - ota, loop
     - 12
     - 0.4
     - 3
   * - caparray, ratio and planted fault
     - 42
     - 0.2
     - 2
   * - bias, bias_settle
     - 6
     - 0.1
     - 2
   * - lucentblock, logic and switches
     - 3
     - 0.1
     - 5
   * - tests and builds outside sign-off
     -
     - 4.1
     -

The whole of ``make check`` took 139.9 CPU-minutes. The longest single run was the wake bench
at one corner, 7.2 minutes. On a machine with 2 cores the same work would take about half the
CPU time plus the longest run, 77 minutes.

Against the run at 35f780b (110 CPU-minutes), the four new configurations added 23.8
CPU-minutes, most of it the branch's 24 runs. Its deck integrates a charge of about 1 fC over
a measurement, so it runs with reltol=1e-5 and chgtol=1e-16 at steps of 0.1 ns. The larger
extracted netlists cost the readout's benches about 10 CPU-minutes more: INL 16.3 against
10.6, frame 19.1 against 15.6 and the model 17.8 against 19.6, while the gain bench, whose
decks changed least, took 20.9 against 20.7. The tests took 4 minutes of wall time beside the
sign-offs, against about 1.5 minutes alone.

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
   * - a5cd451
     - 20.4 minutes
     - 140
     - SIGNOFF OPEN (noise pending), 321 tests passed; six drawn cells extracted and four more
       configurations; 2-core estimate 77 minutes
   * - 152ac0d
     - 17.9 minutes
     - 118
     - SIGNOFF OPEN (noise pending and out of reach), 321 tests passed; the model's segments
       250 ns shorter (17.2 CPU-minutes against 17.8); 2-core estimate 66 minutes

In the run at 9f80b06 the INL and frame runs start first and end 8 and 11 minutes into the
readout's sign-off, the gain runs fill the cores from about 4 to 13 minutes, and the settle,
noise, wake, power and model runs follow. The wake runs, which start at 13.5 minutes, take
about 10 minutes beside the model's decks. The flow, whose rows come after the model's, starts
21 minutes in and ends the readout's runs at 26 minutes, and the planted faults take the last
1.3 minutes.
