Run times
=========

Time of each run of each bench in the last CI run (``.ci/run`` on a clean clone at commit
9db1224, on a machine with 8 cores), taken as the time from the run's deck or command to its
last output file. Eight runs share the cores at once, so a run is slower than alone. ngspice
runs on one thread, so the time of a run is close to its CPU time; the flow runs on two.
Sign-off multiplies each bench by the runs it makes: the corners, the ``at`` combinations and
the mismatch samples of its rows. Every transient deck uses the KLU solver; the noise and loop
decks use the sparse solver (see the design notes, Sign-off time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in signoff run
     - Seconds a run
     - Minutes in all
   * - gain
     - 60 (20 samples at each corner)
     - 56
     - 55.8
   * - frame
     - 3
     - 846
     - 42.3
   * - wake
     - 3
     - 409
     - 20.5
   * - inl
     - 6
     - 328
     - 32.8
   * - model
     - 3 (one a corner; each runs its block decks and segment one after another)
     - 552
     - 27.6
   * - settle
     - 8 (6 for settling, 2 for settling_slow_hot)
     - 104
     - 13.9
   * - power
     - 2
     - 202
     - 6.7
   * - flow
     - 1 (on two cores)
     - 276
     - 4.6
   * - noise
     - 4
     - 71
     - 4.7
   * - loop
     - 12
     - 14
     - 2.8
   * - logic
     - 1
     - 14
     - 0.2
   * - switches
     - 2
     - 2
     - 0.1

The sum is about 212 CPU-minutes. The planted faults add about 1.4 minutes at the end of
the readout's run (the settle bench twice at ss, 1.62 V, 70 C, the logic bench and the switch
bench), the drawn cells' own configurations about 2 minutes, and the tests about 3 minutes;
the last two run beside the readout's sign-off. Run alone, the model bench took about 5 minutes
a corner (ff_hot) and the wake bench about 8 (ss_cold, before its step limit of 5 ns).
For its first 14 minutes this CI run shared the machine with the runs of ``make
datasheet-plots`` (two at a time), which slowed the frame, inl and gain benches.

The whole CI run took 30.4 minutes (1826 s), of which the readout's spec check took
28.7 minutes. Sign-off starts the wake bench's three runs about 18 minutes in, after
the runs of the rows listed before it, and the model bench's three runs a minute later; they
share the cores with the power, flow and fault runs, and the last of them ends about
29 minutes in. The three runs before it took 29.8 minutes (commit e5ab9c7, before
the noise changes, which made the transient benches about a fifth slower), 30.9 minutes
(fbe7e5a, with the model bench running two simulations at a time beside sign-off's eight) and
30.7 minutes (a5cef52, with the wake bench's steps limited to 1 ns). This run misses the 30
minutes that CI aims at by 26 s. On a machine with 2 cores
the same work would take about 106 minutes.
