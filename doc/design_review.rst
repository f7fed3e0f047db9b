Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan
in hand. They worked cases by hand through headroom, range, stability, start-up, the logic's
sequences and the CPU time of the longest run, and reported only faults they could show. A
second reading of the plan added five cases. The table keeps each fault, its fix and the run or
test in this project that covers it. A row still open points at its line in signoff/pending.

Runs named here are ``signoff run signoff/lucentblock.toml`` (CI) and ``signoff sim`` of one
bench while designing. Figures in the first two tables are from schematics. The third says of
each figure whether it comes from the schematic or from the extracted OTA and capacitor array.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Asleep at tt, 1.8 V, clamps that ground every bias line let the diode-connected pfet
       draw 0.1 to 0.9 mA against a 1 uA limit.
     - Blocks sleep_current
     - vbp and vbp_cas clamp to vdd, vbn, vbn_cas and iref to vss, each diode branch has its
       own series switch, the boost is off asleep. The bench feeds iref from its own rail.
     - Row sleep_current (power bench): 0.01 uA at tt.
   * - Noise, low range: the budget held one sample, not the correlated pair, and left out
       the pixel's follower and a realistic OTA noise factor.
     - Blocks noise
     - The noise bench gives the pair. It adds the per-branch sampled noise from ``.noise``
       in the sample state, the held output noise in transfer, and the Cf reset term.
     - Row noise: 248.9 uV at tt, 70 C in the low range after the attempts in the design notes.
   * - Switches at vref and vg (0.85 to 0.95 V) have almost no overdrive as nfet_01v8 or as a
       pfet_01v8 with its well at vdd, at ss, 1.62 V, 0 C.
     - Blocks settling, function, inl, phase_margin, wake
     - pfet_01v8_lvt switches with the well on vref, transmission gates where the level moves.
       The switches bench prints each on-resistance.
     - Rows switch_bottom_ref, switch_bottom_vg and switch_reset at ss_cold, 0 and 70 C.
   * - Sleep in INTEGRATE, then release with start pending: WAKE reset the pixels and erased
       the signal; skipping WAKE sampled before bias and vref settled.
     - Blocks function in an allowed sequence
     - RESUME: no pixel reset, the first signal sample 500 ns or more after the release.
     - Frame bench (a sleep inside each integration), wake bench (RESUME), RTL test
       test_sleep_with_start_keeps_frame, logic bench (sleep in INTEGRATE and in RESUME).
   * - The pixels integrate through both passes; with swings taken from the reset level, vout
       leaves the OTA's range at ss_cold and the bench reads 50 to 110 mV off.
     - False fails of function
     - Photocurrents keep each line within range at every sample, and swings are taken from
       the lines at the two phi1e edges. Both passes have equal spacing.
     - Frame and inl benches (measure.frame, measure.inl).
   * - valid fell on the edge that opens phi2, so the ADC took the bottom-plate switches'
       charge step (11 mV high, 22 mV low).
     - Degrades every ADC sample
     - valid falls on the falling edge in mid-hold, 62 ns before phi2 opens.
     - RTL test test_frame_timing; the frame bench reads vout at valid's fall; the logic
       bench checks every fall, and its planted fault moves the fall to the rising edge.
   * - Settling at ss, 1.62 V, 70 C: with currents fixed by iref the loop slows to about
       16 ns; a Cf_b parked on one plate loads vout or vg.
     - Blocks settling off the locked corners
     - OTA sized for a 13 ns loop time constant at ss, 1.62 V, 70 C (12.6 ns in the OTA's own
       bench). Cf_b is switched on both plates and parked at vref.
     - Settle bench at the locked corners. The ss, 1.62 V, 70 C crossing is not yet run as a
       bench (crossed corners).
   * - A short power_down pulse inside a transfer: the logic saw it too late and flagged a
       corrupted measurement valid.
     - Corrupts output on an error
     - An abort flag set by the pin asynchronously and passed to the sequencer through a
       two-stage synchronizer, valid and busy gated by the pin and the flag, asynchronous reset
       with synchronous release.
     - RTL test test_short_pulse_leaves_no_valid; logic bench (power_down in every state,
       pulses in sample, transfer and hold).
   * - The reset loop crosses near 64 MHz and was not measured; a 2.5 kOhm switch on 0.4 pF
       leaves about 20 degrees.
     - Degrades stability
     - The loop bench measures the reset loop (reset_loop = 1). Cf_a stays across the reset
       switch.
     - Row phase_margin: at least 70.4 degrees, at ss_cold in the reset loop.
   * - CI time: the plan's runs summed to about 111 CPU-minutes, 200 with faults.
     - Risks the CI limit
     - Frame at about 4 minutes, faults aimed at the settle bench.
     - CPU time per bench in doc/run_times.rst.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The Cf reset freezes kT (Cf + Cp), not kT Cp; the budget read 25 uV low in the low
       range.
     - Blocks noise
     - The noise bench uses kT (Cf + Cp) / Cf^2 with Cp at its 0.4 pF bound, 88 uV for one
       sample in the low range at 27 C.
     - Row noise.
   * - Asleep with the clock running, the clock buffer and synchronizers draw about 0.7 uA, and
       the sleep row counts only the analog supply.
     - Blocks sleep_current
     - The clock gate is closed by the pin itself, ahead of every synchronizer, and the RTL test
       fails if the gated clock ticks while power_down is high. The flow bench reports the
       logic's own sleep current and active power, which two goals add to the analog supply's.
     - RTL tests; rows flow_sleep_current and flow_active_power, and the goals on the sums.
   * - A power_down pulse between 20 and 60 ns inside a transfer is over before valid rises,
       so the pin alone does not gate valid; a rise during valid makes a second falling edge.
     - Corrupts output on an error
     - valid and busy are gated by the latched flag until the sequencer has acted on it.
     - RTL test test_short_pulse_leaves_no_valid (pulses in both halves of the clock) and the
       case of a pulse during valid; logic bench.
   * - start raised with power_down in INTEGRATE is seen before the sleep, so the signal pass
       starts and is aborted.
     - Loses a frame
     - start passes one synchronizer stage more than power_down.
     - RTL test test_sleep_with_start_keeps_frame, together and one clock apart; logic bench.
   * - The settle bench took its final value at valid's fall, which hides a slow tail.
     - Blocks settling
     - The settle bench holds phi2 for 1.2 us and takes the final value 2 ns before phi2 opens.
       The wake bench compares each woken transfer, at the end of its transfer phase, with
       the final value of the same transfer in a second readout that never sleeps.
     - Row settling (measure.settle); row wake (measure.wake).

Review of the first landing
---------------------------

The first landing was read as a designer reads it: its netlists, the sign-off table and the
frame, settle and noise waveforms, and two frames with seeds and light that no bench uses. One
more reader then read the plan against the work that follows it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wake bench drove the sixteen lines from one source through 10 kOhm, with no line
       sinks on vbn, no line filter capacitors and no pixel reset. In the frame bench at
       ff_hot, line0 stepped by 3.6 mV down to 1.5 mV at successive samples after WAKE.
     - Blocks wake
     - The wake bench runs the whole analog top under the sequencer, with pixel reset and a
       steady 0.2 nA on every pixel, into WAKE and into RESUME, against a second readout on the
       same controls that never sleeps. It found the tail in the diodes: the 0.15 um reset
       pfet leaked about 0.2 nA at ff, 70 C, so after a sleep a pixel came back 6 mV off. The
       reset pfet is now 0.42/0.35 (0.3 pA).
     - Row wake at every corner (measure.wake and its tests). The frame bench's pair errors
       across k are covered under the pedestal case below.
   * - The noise estimate added the line terms in power, took vref apart at a gain of
       16 Cs/Cf, used a 0.4 pF bound for Cp and spaced the pair 5 us apart only.
     - Decides the noise row
     - One .noise on the sum of the sixteen branch charges; the replica, vbn and the OTA
       weighted by their sampled-data transfer at the two instants; Cp measured in the
       circuit; the pair at 5 us and at 1 ms, the larger counting; dark noise printed apart.
     - Row noise (measure.noise; its tests include a DC vref step giving 0 and -1): 292.4 uV
       at tt, 70 C in the low range with the core extracted, 248.9 uV after the attempts in
       the design notes.
   * - The switches' channel charge puts the reset pass 85 mV (high) and 170 mV (low) above
       vref at ff_hot, near the top of the OTA's swing, and ff at 1.62 V lowers that top.
     - May block function and inl at a crossing
     - The held output was measured against vref with the lines at vref: 161 mV (136 fC) in
       the low range at ff_hot, most of it the channel that the bottom-plate switch to vg
       takes from the summing node in phi2. A 2.5 um dummy pfet on each bottom plate, gate on
       phi2, hands that charge back less what the switch to vref and the Cf reset inject the
       other way. The pedestal is now 0.8 mV there.
     - Rows function and inl at every corner, extracted; the crossing ff, 1.62 V, 70 C in
       doc/recorded_runs.rst. At ff_hot the frame error fell from 1.18 to 0.65 mV and the
       low-range INL from 1.12 to 0.68 mV (design notes, Switch charge pedestal).
   * - Settling had 13% margin on the schematic before extraction and before ss, 1.62 V, 70 C
       was run.
     - Blocks settling once extracted
     - The OTA was resized for its share (pair 160/0.5, 330 uA tail), and the reference was
       doubled to twenty units after the crossing showed that vref's recovery set the error.
     - Row settling at every corner and own row settling_slow_hot, extracted: at most 0.029 mV at the locked corners and 0.028 mV at ss, 1.62 V, 70 C.
   * - A layout fault that moves a unit out of the centroid cannot be caught: LVS still
       matches and the kit's MIM mismatch has no gradient.
     - A required part would fail CI
     - The planted layout fault wires one Cf_b unit's plates to the Cf_a buses.
     - Faults cfb_on_cfa_lvs (LVS fails) and cfb_on_cfa_ratio (ratio 1.78) in
       signoff/caparray.toml.
   * - The logic's power taken from the flow's slow and fast libraries would read about 0.8 uA
       asleep against a 1 uA row held at tt.
     - False fail or pass of the power rows
     - The flow bench takes the logic's power with the typical library (tt, 25 C, 1.8 V),
       from Icarus activity of the routed netlist; the slow and fast libraries serve timing only.
     - Rows flow_sleep_current and flow_active_power, and the goals on the sums.
   * - CI time: 77 CPU-minutes before extraction, 37 of them the gain bench's 60 runs.
     - Risks the CI limit
     - The gain bench runs two transfers a range after 0.1 us. The wake bench, which now
       carries two whole readouts, is kept to 11.4 us. The transient decks use the KLU solver
       and the drawn cells' sign-offs run beside the readout's. The model bench runs its
       decks three at a time, and the INL and settle decks begin their measurements 1 us
       sooner. CI prints each bench's CPU time: 177 CPU-minutes in the CI run at 9f80b06,
       which took 27.5 minutes on 8 cores.
     - doc/run_times.rst; the CI run on a clean clone.


Review of the drawn core
------------------------

The landing of the drawn OTA and capacitor array, the model, the sequencer's bench and flow,
the datasheet and the scene was read from a clean-clone CI run at 5f106d5: its logs, decks,
post scripts and the two layout scripts, and runs with seeds and light that no bench uses. One
more reader then checked the plan of the work that follows. Figures below come from the
schematic with the OTA and capacitor array extracted unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Noise, low range, 70 C: the branch switches' 108 uV in ``.noise`` stood for the kT C
       that bottom-plate sampling freezes on each plate node, about 150 uV, and the held
       output's gain was the literal 100f/Cf. The row read 248.9 uV where it is about 275 uV.
     - A binding row reported met while missed
     - The noise bench measures the plate node (124.0 fF) and Cs (104.8 fF) in the circuit, in
       the state just after phi1e opens, and measure.noise adds 2 x 16 kT C_plate / Cf^2 with
       the sampling switches out of the ``.noise`` sum. Three attempts on the OTA's held term
       have their records in doc/noise_attempts/; the row stands in
       signoff/pending at 275.7 uV, and at 276.7 uV (plate node 132.4 fF) with all six drawn
       cells extracted in the CI run at a5cd451.
     - measure.noise known-answer test (157.6 uV for sixteen 120 fF nodes into 800 fF at
       300 K, 143.9 uV at 100 fF); row noise, pending.
   * - Wake: one release phase after 2.6 us asleep, short of the asleep levels; vref about
       0.7 mV off at the first sample after a release just before an edge; default chgtol.
     - The wake row can fail in use
     - The bench starts from the asleep operating point and releases at the earliest and
       latest phases into WAKE and RESUME, with asleep levels held during the later sleeps
       and chgtol=1e-15, and prints vref's error at each first sample. The bias block's boost
       on vbn is twice as wide with a timer three times longer, because vbn, not vref's asleep
       level, was slow.
     - Row wake at every corner (875.46 ns in the CI run at 35f780b, vref within 0.27 mV at
       the first sample) and at the five crossed corners (doc/recorded_runs.rst).
   * - Model: one low-range segment whose held output moved 110 mV; a GAIN_HIGH 2% off read
       0.39 mV.
     - The model row proved a quarter of its range
     - A segment in each range under bright, nearly even light with seeds that no other bench
       uses, each moving the held output more than 0.2 V; error_mv is the worse range.
     - Row model_agreement (0.61 mV at worst in the CI run at 35f780b, ff_hot, low range); the
       same perturbation of GAIN_HIGH reads 5.51 mV at tt.
   * - Plan: vref held on its decoupling capacitor asleep drifts back to its leakage level
       within about 2 ms at ff_hot, which a DC operating point cannot show.
     - The repair would pass on the bench and fail in use
     - vref keeps its leakage-set level asleep, which holds at DC with no bias current, and
       the wake is shortened through vbn's boost, checked from the DC asleep point.
     - Row wake at ff_hot from the asleep operating point.
   * - Plan: noise levers aimed at vref and vbn, which cannot reach the row.
     - Attempts at the wrong terms
     - The three attempts aim at the OTA's held term, the largest after the fixed sampling
       and Cf reset terms, with noise, settling at ss, 1.62 V, 70 C, phase margin and power
       for each.
     - Records in doc/noise_attempts/, which the locked noise row names as out of reach.
   * - Plan: a 120 CPU-minute cap on CI, which the model's new case and four more drawn cells
       could not meet without dropping rows.
     - A cap that cannot be met without dropping rows
     - 150 CPU-minutes measured as CPU time, with a 2-core estimate under 90 minutes, and the
       model's signal pass left to the frame bench.
     - doc/run_times.rst: the CI run at 35f780b took 110 CPU-minutes and 17.4 minutes, with a
       2-core estimate of 63 minutes, in a fast hour of this machine.
   * - Plan: the branch's dummy drawn as a copy of MBOTVG. At 4 um the pedestal is -85 mV at
       ff_hot in the low range.
     - The layout would break LVS or the pedestal
     - The dummy is drawn as the schematic has it, 2.5/0.35, beside MBOTVG with the same
       plate-side region, contacts and gate extension, and the same neighbours
       (layout/branch.tcl).
     - Own row branch_charge in signoff/branch.toml on the extracted branch, and its planted
       fault, the dummy drawn 4 um wide, which LVS passes and the row catches (design notes,
       Drawing the switches, reference and bias).
   * - The model bench in a checkout under a folder with capitals: ngspice lowers the case of
       the logic's path and Icarus cannot open it.
     - The model row fails for many users
     - measure.model links the logic into each run folder under a lowercase name.
     - tests/test_measure_model.py expands a deck from a root with capitals and checks the
       path that reaches ngspice.

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Reset released asleep: the synchronizer, on the gated clock, waited for the release.
       First transfer 1124.5 ns against 1000 ns.
     - Blocks wake
     - Gate held open until the reset is through its synchronizer.
     - Logic bench, both release phases.
   * - The pair-error and asleep figures claimed more than their benches: pairs grow short by
       the gain error, and a sleep that aborts a pass draws more.
     - Misleads a reader
     - Conditions named beside the figures.
     - README and datasheet, Results.
