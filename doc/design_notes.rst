Design notes
============

Each entry is a failure met while building the first cut of lucentblock, with its cause and
the fix that is now in the sources. Figures come from ``signoff sim`` runs of the schematic at
the corner named, unless a note says otherwise.

Select bits racing phi1e
------------------------

The first whole-circuit frame at tt missed the correlated-pair error by far (20 mV against
4 mV), with errors of both signs. The sequencer stepped the LFSR on the clock edge that ends
sample. The new select bits reached the branch gating about half a nanosecond before phi1e
fell, so a branch that was being deselected pulled its top plate to vref before the bottom
plate opened, and a branch being selected took a sample. Each measurement held a mix of two
rows. The LFSR now steps at the start of hold, a whole clock after sample falls, and the RTL
test asserts that select never changes within half a clock of sample being high. The frame
error at tt fell to 0.67 mV.

Reset edge seen by the co-simulated logic
-----------------------------------------

With rst_n held low from time zero, Icarus saw no falling edge on the asynchronous reset, and
the sequencer stayed unknown for the whole run. The benches now drive a reset pulse (high,
then low from 50 ns to 300 ns). The reset synchronizer runs on the gated clock, so a reset
released while asleep is completed only after the wake, and the first wake after it takes two
clocks more. The wake bench releases the reset awake, before its first sleep.

Saturated pixels reset under co-simulation
------------------------------------------

At power-up the photodiodes start dark-saturated, a little forward biased. Resetting sixteen
such pixels while the logic ran through d_cosim collapsed ngspice's time step: 0.01 us took
more than ten minutes. The same reset driven by a PWL source, without the co-simulation, runs
in seconds. The frame and power benches therefore start the diodes just reset with ``.ic``.
The inl bench, which has no co-simulated logic, still resets the pixels from saturation.

Reference units binned on total width
-------------------------------------

The kit bins a multi-finger device on its total width. A W=20 nf=10 sink carries about 61 uA
where ten W=2 units carry 50 uA, and a W=10 nf=10 follower does not share the pixel
follower's Vgs. The reference follower, select and sink are now ten separate pixel-size
instances each, and the bias block builds vbn from separate W=2 L=2 diodes.

Switch sizes at the slow corner
-------------------------------

The lvt pfet has no model under L=0.35 um, so every lvt switch is drawn at L=0.35. The line
switch with a 1 um lvt pfet measured 30 kOhm at the vref level at ss_cold. Its lvt half is now
3 um wide: 11.9 kOhm at ss, 1.62 V, 0 C, which with 100 fF settles in a small part of the
sample phase. The bottom-plate switches measure at most 5.5 kOhm
and the Cf reset 2.5 kOhm at ss, 1.62 V, 0 C, against budgets of 10 and 5 kOhm.

OTA and bias
------------

* The folding pfets first sat in triode (Vsd 0.25 V against a Vdsat of 0.33 V), and the gain
  was 56 to 58 dB. The folding sources now run at 2.4 uA/um with vbp_cas from an lvt diode.
* Cascode length trades gain against the second pole: L=1 gave 66 dB and 176 MHz, L=0.8 gives
  65 dB and 200 MHz at tt. The DC gain stays under 66 dB at some corners.
* With 3 pF of load the OTA's noise in the low range was 141 uV. It is now designed for 6.2 pF
  of extra output load, carried by the feedback cell, which brings it to about 95 uV.
* The bias lines first took 255 ns to wake. 20 uA branches and a timed boost on vbn brought all
  four lines within 1% in about 130 ns, until the 6 pF filter on vbn (Noise of the pair) made
  the boost too short (Wake from the asleep operating point).
* Without Cf across the reset switch, the reset loop keeps only 44 degrees at ss_cold. Cf_a is
  always across it.

Wake latency of the sequencer
-----------------------------

WAKE lasted two clocks and start passed three synchronizer stages, so the first transfer after
a release ended up to 1000 ns later, at the limit of the wake row before any settling. WAKE is
now one clock, with row 0 loaded as WAKE begins, and RESUME two clocks. The first transfer ends
within 875 ns of the release, and the first signal sample still comes 500 ns or more after it.
The RTL test of a sleep at the start of a pass keeps its rule: a sleep that begins before the
pass keeps the frame, one inside it loses the frame. With WAKE a clock shorter, the pulse raised
four clocks after start now falls 30 ns into the reset pass, so that case expects the frame
lost. The pulse three clocks after start still falls in WAKE and keeps it.

Reset released asleep
---------------------

The reset synchronizer first ran on the gated clock. A reset released while power_down was
high then kept rst_sync_n low until the second gated edge after power_down fell, and start
entered its three-stage synchronizer only after that. WAKE came on the sixth rising edge after
the release instead of the fourth, and the first transfer ended 1124.5 ns after a release
0.5 ns after a rising edge (1001.0 ns after one 1 ns before an edge), against the 1000 ns of
the wake row. The frame, power and model benches reset the logic asleep like this, but none
holds its first wake to the row. The logic bench released power_down with start low after its
reset asleep, and the wake bench resets the logic awake, so no row saw the fault.

Clocking the synchronizer from clk mends the wake (874.5 ns), but its two flip-flops then run
on the free-running clock asleep. In a flow run outside CI the routed sequencer drew 0.65 uA
asleep against its 0.3 uA row (typical library). Instead, the clock gate's enable is held high
while rst_n is high and rst_sync_n still low. The gate passes the two edges that release the
reset and closes again, and while rst_n is held low asleep it stays closed. Every other flip-flop
is still in reset on those two edges, so nothing else moves. The logic bench releases
power_down 0.5 ns after and 1 ns before a rising edge, after a reset released and start raised
asleep, and reads 874.5 and 751.0 ns with WAKE on the fourth edge. In the frame, power and
model benches the first WAKE now comes two clocks earlier. The model's segments were cut
250 ns shorter, to 3.3 us, which still ends after their sixth measurement. Run at tt with
``signoff sim``, the frame read 0.587 mV and the model 0.576 mV. In the CI run at 152ac0d
the routed sequencer met its rows with 34.2 ns of setup and 0.22 ns of hold slack, 0.057 mW
active and 0.198 uA asleep, and the model row read 0.72 mV at worst (0.75 mV before).

Sleep in the last measurement of the reset pass
-----------------------------------------------

The sequencer acts on a sleep two clocks after power_down rises. A short pulse in the transfer
or the valid half of the hold of measurement 7 of the reset pass therefore reached it in
INTEGRATE, after the pass had ended, and it kept the frame and went through RESUME. The host
saw seven valid measurements, and its next start ran the signal pass of the same frame with
eight, while a pulse in any earlier measurement loses the frame. The logic bench found it
(scenarios pulse_in_last_reset_transfer_clock_low and pulse_during_last_reset_valid). The
sequencer now counts the first two clocks of INTEGRATE in its phase register. A sleep event
there began while the pass still ran, so the frame is lost and the start request dropped, as
for any sleep in a pass. This also drops a frame whose sleep begins in the last half clock of
the pass, after the eighth valid has fallen. The frame, wake and power benches sleep more than
a clock after the reset pass ends, and an Icarus run of their pin waveforms gives the same
WAKE and valid edges as before the change.

Noise bench DC paths
--------------------

In transfer the summing node has no DC path. A 1 Tohm resistor from vg to vout left vout at
1.37 V, set by junction leakage, and the operating point failed in the sample state. The bench
now ties vg to vout and each diode to a fixed level through inductors, which carry DC and add
no noise. They are 10 TH in the noise bench, open above 1 Hz because its analyses start at
10 Hz, and 1 GH in the loop bench, which ties the summing node the same way in transfer.

Edges of a flat vector
----------------------

A logic vector that never rose gave a threshold of half its own maximum, about 1e-16 V, and the
scripts found edges in numerical noise. The threshold now refuses a vector that never passes
0.5 V.

Line levels read on the sampling edge
-------------------------------------

The first INL runs showed a gain 1.2% above Cs/Cf in the high range and an INL near 1 mV. As
phi1e falls, the sixteen bottom-plate switches open and kick every line by about 12 mV through
its Cs while the line switch is still closed, and the kick depends on the line's level. The
scripts read the lines at the 50% point of phi1e's fall, in the middle of the kick. They now
read them 2 ns before it, where the lines carry their pixels' own levels. On the same raw file
the gain error fell to 0.15% and the INL to 0.21 mV.

Noise of the pair
-----------------

The first noise estimate integrated each density from 1 kHz and doubled it for the pair. The
diodes then dominated: the reset pfet's off current and the junction's leakage integrate on the
floating node, whose noise falls as 1/f^2, and the 70 C figure rose to 555 uV. Two samples of a
pair lie 5 us apart in the frame bench, and the variance of their difference weights each
density by 2 (1 - cos(2 pi f T)), which removes what the two samples share. The bench now uses
that weight, smoothed above 1/T.

The low range still misses the row. Three attempts were made on the noise bench at tt, each
figure being the pair at 70 C in the low range against 250 uV:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise, uV
     - Outcome
   * - 0
     - first cut
     - 386
     - sampled 311, held 187, Cf reset 133
   * - 1
     - pixel and replica followers 4 um wide (more gm at 5 uA, closer to weak inversion), and
       a 250 fF filter capacitor on every line
     - 347
     - see attempt 2
   * - 2
     - as 1, with the replica follower gates tied to vdd; the held-on replica reset pfet put
       its channel noise on vref, which all sixteen branches sample at once
     - 312
     - the wider followers raise vref and the lines, and at ff_hot the held output nears the
       top of the OTA's swing: the frame error there grew from 0.68 to 2.0 mV and the INL from
       0.46 to 1.0 mV, so the followers went back to 1 um
   * - 3
     - as 2, with 30 pF instead of 15 pF on vref
     - 302
     - dropped: vref recovers too slowly, and settling reaches 0.87 mV at ss_cold

The attempts above were judged on that first estimate. The design kept the line filter
capacitors and the replica gates on vdd with 1 um followers: 341 uV on that estimate.

The estimate itself was then found wrong in four ways. It added the sixteen line terms in
power, although vbn reaches every line sink and the replica's sinks, so part of the line noise
is common. It took vref apart at a gain of 16 Cs/Cf, although vref is seen twice in one
measurement with opposite signs: by the summing-side plates as phi1e opens and through the OTA
input when the ADC samples, 187.5 ns later. It used a 0.4 pF bound for Cp, and it counted the
diodes' own shot noise, which is the pixel's dark noise, as readout noise.

The noise bench now takes the sampled term from one ``.noise`` on a noiseless probe of
(Cs/Cf) times the sum of the sixteen branch voltages, less the charge on Cp. The three sources
seen at both instants (the replica, the bias block's vbn and the OTA) each get an ``.ac``
transfer in both states, weighted by ``|a1 + a2 exp(-j 2 pi f dt)|^2`` before the pair weight, in
measure.noise. A slow vref step gives -0.99 at the output in the low range and 0.002 in the
high range, as 1 - 16 Cs/Cf predicts. Cp comes from the vref-to-vout gain 1 + Cp/Cf in the
circuit: 0.39 pF in transfer and 0.21 pF with both phases off, which the Cf reset term uses.
The pair is taken 5 us apart and 1 ms apart from 10 Hz, and the larger counts. The dark noise
is printed apart.

On the schematic at tt (``signoff sim ... noise --corner tt``, before the reference was
doubled) the pair reads 306 uV at 70 C and 283 uV at 27 C in the low range, 204 and 189 uV in
the high range. In the low range at 70 C the terms are: sampled 170 uV (line sinks and pixel
followers first), held 155 uV (the OTA input pair), vref 123 uV (replica sinks and
followers), vbn 105 uV (the bias diodes) and the Cf reset 122 uV. The kit's MOS switches give
78 to 84% of kT/C in ``.noise`` where a resistor gives 100%, so the switch terms read a few uV
low, and the reset formula reads above a ``.noise`` of the reset switch's own share (114
against 76 uV at 27 C). The row stays in signoff/pending with its figure.

Once the rest of the specification was built, the low range at 70 C read 292.4 uV with the
core extracted (CI run at commit 68b367f). Its terms were sampled 159 uV (line sinks and
pixel followers, then the branch switches' kT/C), held 159 uV (the OTA), Cf reset 122 uV,
vref 112 uV (replica sinks and followers) and vbn 87 uV (the bias diodes). The Cf reset and
the switches' kT/C are fixed by Cs and Cf, so the attempts below narrow the bands of the
others. Each was run on the noise bench at tt, 70 C, low range, and on the settle bench at ss,
1.62 V, 70 C, where settling is tightest (``signoff sim`` with the OTA and capacitor array
extracted):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise, uV
     - Outcome
   * - 4
     - line filter 250 fF to 750 fF, vref decoupling 15 pF to 30 pF, a 2 pF MOS capacitor on
       vbn, OTA load 6 to 8 units of 1.03 pF
     - 261.3
     - sampled 144, held 142, vref 88, vbn 69; settling 0.18 mV (low range); wake 788 ns at
       tt and ss_cold
   * - 5
     - as 4, with 10 load units
     - 254.2
     - settling 0.89 mV (low) and 0.67 mV (high), over 0.5 mV; with vref back at 15 pF it was
       1.43 mV, so the load is the cause
   * - 6
     - as 4, with vref 45 pF, vbn 6 pF and a 1.5 pF line filter
     - 249.9
     - settling 0.78 mV (low); 0.76 mV with vbn back at 2 pF and 0.20 mV with vref back at
       30 pF, so twenty reference units no longer recover 45 pF within the transfer
   * - 7 (kept)
     - as 6, with thirty reference units (the first ten of the twenty doubled, 150 uA)
     - 248.9
     - sampled 137, held 141, vref 73, vbn 57, Cf reset 122; settling 0.08 mV (low) and
       0.34 mV (high); phase margin 69.4 deg at ff_hot; wake 788 ns at ss_cold; active power
       1.33 mW at tt; the planted reference fault still gives 5.2 to 7.3 mV

On that estimate the kept design met the row by 1.1 uV. Its larger vref capacitor wakes more
slowly: the model bench's wake run now puts vref within 0.5 mV 655 ns after the release at tt
(139 ns before), which is still before the first sample ends, and the first measurement of the
model's segment is the one furthest from the transistors (0.39 mV at tt). The wake run carries
the whole analog top with its phases idle, so that vref has the integrator's own load; a
1.6 pF capacitor stood in for it at first and gave 604 ns. What is left is mostly fixed: the Cf
reset (122 uV) and the switches' kT/C (about 104 uV of the sampled term) follow from Cs and
Cf, and the OTA's share of the held term falls only with more load, which the OTA's slew and
the settling row do not allow without more OTA current.

That estimate still read about 25 uV low, in the sampled term. Bottom-plate sampling freezes
kT times the capacitance of the plate node that opens first, whatever the switches, and the
kit's MOS switches give less than kT/C in ``.noise``, so the branch switches' 108 uV (MTOPP
and MBOTREF) stood for about 150 uV. The held output's gain was also the literal 100f/Cf,
where the circuit's Cs is 104.8 fF. The noise bench now measures both in the state just after
phi1e opens, with phi1e_b held high through a resistor that is open in every other analysis.
The bottom plate then floats 0.02 mV from vref. An ``.ac`` current into one bottom plate gives
the plate node (124.0 fF at tt, 70 C: Cs, the plate's parasitic, the junctions of MBOTREF,
MBOTVG and MBOTDUM, and MBOTDUM's channel), and a current into the top plate gives the share
of the top plate's swing that reaches the floating bottom plate, Cs over the plate node. The
top plate is not quite still in the first measurement, because the line behind it is the
follower's 1/gm, about 12 kOhm, and the deck solves the two measurements together for that. A
first version took the first current alone and read the node 0.2 fF low. measure.noise adds 2 x 16 kT C_plate / Cf^2 in power and leaves the
sampling switches (MTOPP, MTOPN, MBOTREF, MBOTDUM) out of the sample's ``.noise`` sum, as the
Cf reset switch already was. The probe also takes the plates' own parasitic charge from the
sample, and the summing node's Cp as the reset opens in place of the larger Cp of the
transfer. A slow vref step then gives -1.1029 at the output against -1.1032 from the measured
capacitances (the dummy's channel is on the plate node in the sample only, so the two Cp
differ by more than the plates' parasitic). The known-answer test puts sixteen 120 fF plate
nodes into 800 fF at 300 K and expects 157.6 uV.

On this estimate the kept design reads 275.7 uV in the low range at tt, 70 C (256.4 uV at
27 C, 179.4 uV in the high range; ``signoff sim signoff/lucentblock.toml noise``, OTA and
capacitor array extracted, and the same in the CI run at 7560298). The terms are the
sampling 162.5 uV, held 136.9 uV (the OTA's input pair first), Cf reset 121.6 uV, lines
82.9 uV, vref 78.8 uV and vbn 55.1 uV. The sampling and the Cf reset alone give 202.9 uV,
which leaves 146 uV for the rest where they now add to 187 uV. The CI run at 35f780b, with the first version of the plate measurement,
read 275.6 uV. Three attempts were aimed at the OTA's held term, the largest of those.
Each has a record of its own in doc/noise_attempts/, with its figures: more OTA load
(ota_load.rst, 258.8 uV at 16 units with settling at 13.2 mV), long folding and mirror devices
(long_fold_and_mirror.rst, 271.3 uV with settling at 0.40 mV) and the power margin spent on the
OTA (ota_current.rst, 272.2 uV at 1.473 mW of 1.5). None reaches the row within the settling
and power rows.

The locked row names the three records as out of reach, and it stays in signoff/pending
with 275.7 uV, and 276.7 uV once the branch, feedback cell,
reference and bias are extracted too (Drawing the switches, reference and bias, below). For a
one-pole OTA the held term is about
kT/(beta C_load) times the OTA's noise factor, with beta = 0.28 in the low range, fixed by Cs
and Cf. Cutting it to the 72 uV that the row would need with the other terms as they are asks
about 3.6 times the load, so 3.6 times the OTA's 0.86 mW within the same settling time, about
2.2 mW more than the power row allows. Running the OTA at full current only in transfer and the first
half of hold, and at a third of it in sample, could fund about 1.5 times the transfer current
within the power row. That takes the held term to about 110 uV and the pair to about 263 uV,
still over the row, and it puts the OTA's bias lines on a per-phase swing inside every
measurement.

Reset pfet leakage at the fast, hot corner
------------------------------------------

The first wake bench drove the lines from one source and never saw the pixels. Run on the
whole analog top against a second readout that never sleeps, it showed the tail of the frame
bench: after a sleep the diodes of the sleeping readout sat 6 mV above the other's and crept
back with a time constant near 5 us, so every transfer of the resumed signal pass missed by
2 to 6 mV at ff_hot. The cause was the minimum-length reset pfet. At ff, 70 C a 0.42/0.15
device leaks about 0.2 nA into the diode with 50 mV across it (``.op`` of the device alone),
more than the 0.2 nA of the bench's light, so a dim pixel stops integrating near vdd. The
sleep moves the diode by about 20 mV through the follower's gate charge when select opens,
the leakage then differs, and the level never comes back. The reset pfet is now 0.42/0.35,
which leaks 0.3 pA. The resumed transfers then come within 0.11 mV of the other readout at
ss_cold and ff_hot, and the first transfer after WAKE within 0.26 mV.

Wake from the asleep operating point
------------------------------------

The wake bench first released power_down once into WAKE and once into RESUME, each after 2.6 us
asleep, 36 ns before a rising clock edge. A sleep that short leaves vref and the bias lines
near their awake levels, while a long one lets them drift to their DC asleep levels (vref at
1.50 V at tt, 1.27 V at ss_cold and 1.73 V at ff_hot, set by leakage with no bias current), and
a release just before an edge gives the least time before the first sample. The bench now
starts from the asleep operating point and releases four times, 1 ns before an edge (earliest)
and 0.5 ns after one (latest, the synchronizers then wait almost a period), into WAKE and into
RESUME, with chgtol=1e-15. During each later sleep a bench element ties vref and the four bias
lines to the levels that the deck's asleep operating point gave, in place of the milliseconds
of sleep that would take them there. The readout that never sleeps also starts asleep and wakes
at 50 ns, because its pixels' select switches must close on diodes charged as the other
readout's are; without that, the first release read about 0.5 mV off for the whole pass.
measure.wake counts only transfers that rise while busy is high, since the sequencer finishes
the clocks of a pass that a sleep froze before it acts on the sleep, and it prints vref's
error at the phi1e fall that starts each woken transfer.

On that bench the design still met the row at tt, but vref was 0.73 mV off at the first sample
after an earliest release and the first transfer missed by up to 0.37 mV. vref was not the
cause. vbn was still about 320 mV low 100 ns after the release, and its last stretch settled
with a time constant near 80 ns: the boost that once woke the bias lines in 130 ns ended
before vbn and its 6 pF filter were halfway up, and vref follows vbn through the replica's
sinks. Holding vref low asleep would not help, because its followers lift it again while vbn is
low. Three changes to the boost were run on a short deck of the analog top released from its
asleep operating point against a copy that stays awake, each timed to vref's last exit from
0.5 mV of the awake copy (655 ns at tt, 652 ns at ss_cold and 655 ns at ff_hot before):

* A boost pfet twice as wide (W=4) and a timer capacitor three times larger: 326 ns at ff_hot
  and 585 ns at ss_cold. This is kept.
* During the timer, vbn split from its diodes and driven by a matched follower, with a level
  shift in the iref path: 234 ns at ff_hot, but at tt and ss_cold the awake readout's vbn
  latched at 1.56 to 1.64 V, because the shift needs the iref pin about 0.8 V above vbn, which
  1.62 V cannot give. Dropped.
* A boost pfet four times as wide with the larger timer: vbn overshot by 60 mV at ff_hot and
  vref undershot by 13 mV (486 ns), and ss_cold gave 558 ns. A timed boost cannot suit both
  corners. Dropped.

With the kept boost the bench reads 875.46 ns at every corner, the first transfer after the
latest release, and the first transfers miss by at most 0.25 mV. vref is within 0.27 mV at the
first sample (``signoff sim signoff/lucentblock.toml wake`` at each corner). Settling at ss,
1.62 V, 70 C (0.076 and 0.339 mV), power at tt (1.329 mW active, 0.0098 uA asleep) and the
frame at tt (0.564 mV) are as before, and the stretch row's sleep current at ff_hot is
0.998 uA. The tighter chgtol doubles the bench's time points (12.9k against 6.6k), and its
runs take about twice the CPU time (Sign-off time). The bench runs the low range, where vref's
error reaches the output twice over. Copies of the CI run's decks at ss_cold and ff_hot in the
high range (commit 35f780b) also read 875.46 ns, with the first transfers within 0.07 mV and
vref within 0.27 mV, so the low range is the worse case.

The bench's time was also a failure once. With two whole readouts, each time point cost about
38 ms, and 6 us sleeps took 14 minutes a corner, because the free-running clock keeps the time
step short while asleep too. A version that slept 0.1 us after the logic's reset was released,
while the reset synchronizer was still counting, read 937.7 ns at every corner. The logic's
reset is now released awake at 0.3 us, and the first sleep comes about 0.2 us after it.

Capacitor array: Cf_a coupled to Cf_b
-------------------------------------

The first extraction of the drawn array gave a ratio of 2.009 at tt, with half the margin to
the 2.02 limit gone before any mismatch. Every unit had its top plate on the left and its
contact stripe on the right, so in the two Cf rows the top plate of each unit faced the bottom
plate of its neighbour, which belongs to the other half. These couplings (4 fF from cfa_vg to
cfb_out and as much from cfb_vg to cfa_out) join Cf in the high range only. Every second
column is now mirrored, so neighbours face top plate to top plate or stripe to stripe, and the
out buses lie outermost in the channel. The cross terms fell to about 1 fF and the ratio to
2.002 to 2.003 over 20 samples at tt.

Capacitor array: Cf read above Cs
---------------------------------

Magic counts the metal4 of each top plate contact over the metal3 bottom plate as a coupling,
although the capm plate lies between them: 4.8 fF per unit, on top of what the model already
gives the unit. It is the same for every unit and cancels in Cs/Cf as long as the wiring adds
nothing of its own. With the four Cf buses 0.4 um apart, the sidewall coupling of each vg bus
to its own out bus added 10 fF to each Cf half, so the extracted gain per pixel was 1.3% below
the schematic's, which at full scale would use most of the 4 mV frame limit. A grounded metal3
line now runs between each vg bus and its out bus. A Cf unit then carries 4.98 fF between its
plates against 4.84 fF for a Cs unit, and the array's gain is 0.13% low in the low range and
0.26% low in the high range.

Ratio bench: values lost between runs
-------------------------------------

The ratio bench runs ``.ac`` twice, once per range connection, with ``alter`` between the
runs. The second run opens a new plot, and the low-range capacitance computed with ``let``
after the first run was no longer found, so every run failed. The figure is now carried in a
``set`` variable, which outlives the plot.

What is left is mostly fixed by the specification's capacitors. The sixteen 100 fF Cs give
153 uV of the pair at 70 C in the low range (kT/C of each, referred through Cs/Cf = 1/8), and
the Cf reset with the 0.4 pF bound on Cp gives 133 uV, so 203 uV is spent before the OTA, the
followers and vref add anything. That leaves 146 uV for them, where the held noise, mostly
the OTA's, is 174 uV. Halving the OTA's noise power needs about twice its gm, which at the same gm/Id is
another 380 uA and takes the block to about 1.7 mW against the 1.5 mW limit. The row stays in
signoff/pending with its best figure.

Settling at ss, 1.62 V, 70 C
----------------------------

The settle bench at the crossing ss, 1.62 V, 70 C (outside the locked corners) gave 0.86 mV
in the high range and 0.84 mV in the low range with the first OTA, against 0.5 mV. With 20 to
40 fF of estimated layout load on the OTA's inner nodes it rose to 0.91 and 0.86 mV. The
waveforms show that the OTA is not what is slow. The transfer dumps about 0.66 pC from the
sixteen top plates into vref, which dips by 35 mV and recovers with a time constant near
20 ns through the replica follower. At the end of transfer vref is still 0.39 mV low, and it
reaches vout as (1 + Cp/Cf) times that, where Cp is the summing node's capacitance to ground.
The OTA only adds its tracking lag on top.

Two checks confirm it. With the reference's followers, selects and sinks doubled (20 units,
about 50 uA more) and the first OTA, the crossing gives 0.04 mV in both ranges. With today's
reference and an infinitely fast OTA it could not go under about 0.48 mV in the high range.

The OTA was still resized, because its lag decides whether the locked corners keep their
margin once the layout adds capacitance. With the estimated loads at ss_cold, high range, the
first OTA gave 0.49 mV and the resized one 0.35 mV. Three sizings were compared (schematic
with the estimated loads, reference unchanged):

.. list-table::
   :header-rows: 1

   * - OTA
     - Tail, folding source, cascode current at tt
     - Settle at ss_cold, high / low
     - Settle at the crossing, high / low
     - Worst phase margin
   * - first cut
     - 290, 200, 42 uA
     - 0.49 / 0.45 mV
     - 0.91 / 0.86 mV
     - 69.8 deg (tt, reset loop)
   * - pair 180/0.5, tail 92/1, folding 104/1
     - 390, 250, 60 uA
     - 0.37 / 0.34 mV
     - 0.69 / 0.69 mV
     - 63.0 deg (ff_hot, reset loop, low range)
   * - pair 160/0.5, tail 80/1, folding 96/1 (kept)
     - 330, 225, 62 uA
     - 0.35 / 0.35 mV
     - 0.68 / 0.73 mV
     - 67.0 deg (ff_hot, reset loop, low range)

The larger pair lifts the reset loop's crossover to 60 MHz and costs 4 degrees for nothing in
settling, so the middle one is kept. With it the signoff benches on the schematic with the
estimated loads give: settling 0.35 mV (ss_cold), 0.32 mV (tt) and 0.36 mV (ff_hot), phase
margin 67.0 deg or more at every corner and 67.5 deg at the crossing, active power 1.14 mW at
tt (1.01 mW before), INL 0.67 mV at ff_hot in the low range. A shorter cascode (L=0.5) gains
2 degrees but loses 4 dB of gain, and the DC gain stays near 62 dB at tt, under the plan's
66 dB, as before. The settling target of 0.35 mV at the crossing is not met: it needs the
faster reference above, which with the kept OTA gives 0.025 mV (high) and 0.022 mV (low) there.

The reference now has twenty units of follower, select and sink (100 uA). With the kept OTA,
settling at the crossing is 0.035 mV (high) and 0.057 mV (low) on the schematic
(``signoff sim crossed/crossed.toml settle --corner ss_hot_low``).

The resize does not help the noise row: the held term of the pair stays at 178 uV (tt, 70 C,
low range, 174 uV before), because the folding sources' gm grew in step with the pair's.

Drawing the OTA
---------------

layout/ota.tcl draws the OTA with Magic's own layers, in six rows of fingers from the
substrate tap up: tail, input pair, mirror, mirror cascodes, then inside one n-well the p
cascodes and the folding sources. Every source and drain region carries an m1 stripe that
stops at its own m2 rail above the row, and each net's rails are joined by one m3 strap left of
the rows, where the ports are labelled. The input pair and the folding sources share their
source regions and put their drains in ABBA order (ten and twelve drains a side), the mirror
and both cascode pairs are ABBA islands, and every row ends in poly dummies tied to its gate
strip. The block measures 6977 um2 and matches the schematic without any merge of its own.

Three things failed on the way, all caught by Magic's DRC or the extraction:

* Contacts drawn exactly as wide as the li over them broke li.5, which needs 0.08 um of li past
  the contact in one direction. The source and drain li now runs 0.08 um past its contact at
  both ends, and the tap li past its contact row.
* A strap with a single rail was only its via pad, 0.2 um2 of m3 against a minimum of 0.24 um2.
  Every strap now runs 0.6 um past its last via.
* Dummy polys left floating came back from the extraction as nets tied to ground through
  1e15 Ohm. They now end in a poly contact on their row's gate strip.

The first routing ran every m1 stripe through the whole rail channel and put the folding
nodes' rails furthest from the devices: fold_a and fold_b carried 97 fF of wiring each. With
stripes that stop at their rail and the folding and mirror nets on the nearest rails they
carry 81 and 86 fF, of which about 18 fF each is coupling to tail, 18 fF between the two,
and 15 fF to vdd. The estimates of 20 to 40 fF used for the sizing were low for these two
nodes, but the extracted phase margin still holds: 65.5 deg worst (ff_hot, low range, reset
loop) in the OTA's own bench, and 65.0 deg (same case) in the integrator's loop bench with the
extracted OTA in place of its schematic. Settling with the extracted OTA in the otherwise
schematic integrator is 0.35 mV at ss_cold, 0.33 mV at tt and 0.36 mV at ff_hot (low range
each time) and 0.74 mV at the crossing ss, 1.62 V, 70 C, where the reference decides it.

Switch charge pedestal
----------------------

With the OTA and the capacitor array extracted, the frame bench at ff_hot gave a low-range
pair error of -1.10 mV at k=0 that shrank to -0.48 mV at k=7 (worst 1.18 mV at k=1). The
low-range reset-pass output was 1.39 V when valid fell, near the top of the OTA's swing
(about vdd - 0.55 V), where the OTA's gain is already falling. The cause is a charge that the
switches leave on the summing node in every transfer, the same for every pattern. It cancels
in the pair, but it lifts the held output by 161 mV in the low range at ff_hot, and the error
then shrinks as the output walks down through the pass. The INL in the low range was 1.12 mV
at ff_hot and 0.89 mV at the crossing ff, 1.62 V, 70 C.

We measured the pedestal with a short deck of the integrator with its bias and reference,
which is not one of the project's benches. It holds every line at the quiescent vref through
10 kOhm, runs three measurements with all branches selected and reads vout minus vref at
valid's fall in the third. The charge is that
step times Cf (844 fF low, 1686 fF high, from the noise bench). At ff_hot both ranges give
135 fC. The range switches are static within a measurement and add nothing.

The share of each switch group comes from runs in which that group was cut to 0.42 um wide,
scaled by the width removed, and from a run with no branch selected. The sum misses the
whole by 20 mV because the method is only approximate. At ff_hot, low range:

.. list-table::
   :header-rows: 1

   * - Switch group
     - Event
     - vout, mV
     - Charge, fC
   * - MBOTVG, bottom plate to vg
     - closed in phi2, takes its channel from the summing node
     - +230
     - +194
   * - MBOTREF, bottom plate to vref
     - opens at phi1e, leaves charge on the floating bottom plate
     - -52
     - -44
   * - MRESETN and MRESETP, Cf reset
     - opens at phi1
     - -10
     - -9
   * - top-plate and line switches
     - selected against unselected
     - +13
     - +11
   * - not assigned
     -
     - -20
     - -17
   * - all
     -
     - +161
     - +136

The fix is a dummy pfet_01v8_lvt (MBOTDUM, W=2.5, L=0.35) on each bottom plate with drain and
source shorted, its gate on phi2 and its well on vref. It is on from the end of one transfer
to the next and turns off as phi2 rises, so it returns its channel charge to the summing net
just as MBOTVG takes its own. It sits on the bottom plate rather than on vg, so it joins the
summing node only in transfer, where the bottom plates are there anyway, and it adds nothing
to the node that the Cf reset samples. A full-size dummy (4 um) took the pedestal to -85 mV
at ff_hot in the low range because it cancels MBOTVG alone, and a 2 um dummy left +32 mV.
MBOTVG and MBOTREF are the same device at the same bias, so the 2.5 um dummy that cancels
both holds over the corners:

.. list-table::
   :header-rows: 1

   * - vout - vref, mV
     - tt, low
     - tt, high
     - ff_hot, low
     - ff_hot, high
     - ss_cold, low
   * - before
     - 76.5
     - 38.0
     - 160.6
     - 80.1
     - 22.4
   * - with MBOTDUM, 2.5 um
     - -5.8
     - -3.2
     - 0.8
     - 0.0
     - -5.7

The ``signoff sim`` runs below use the extracted OTA and capacitor array with the schematic
switches. The before column comes from the same runs on the cells without MBOTDUM.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Before
     - With MBOTDUM
   * - frame, ff_hot: worst pair error
     - 1.18 mV (low range, k=1)
     - 0.65 mV (low range, k=2)
   * - frame, ff_hot: low-range reset-pass vout at valid's fall, k=0
     - 1.39 V
     - 1.23 V
   * - inl, ff_hot, low / high range
     - 1.12 / 0.32 mV
     - 0.68 / 0.28 mV
   * - inl, ff_hot_low (crossed corners), low / high range
     - 0.89 / 0.34 mV
     - 0.48 / 0.24 mV
   * - settle, ss_cold, low / high range
     - 0.0098 / 0.0065 mV
     - 0.0066 / 0.0069 mV
   * - switches, ss_cold: bottom plate, Cf reset
     - 5.46, 2.48 kOhm
     - 5.46, 2.48 kOhm
   * - loop, ff_hot: worst phase margin (low range, reset loop)
     - 64.71 deg
     - 64.72 deg
   * - noise, tt: pair, low range, 70 C
     - 292.4 uV
     - 292.4 uV

In the frame the low-range pair error now runs from -0.58 mV at k=0 to -0.31 mV at k=7,
so part of the drift through the pass is still there. The noise bench finds 1.6 fF more on
the summing node in transfer, and the held term of the pair rises by 1 uV. The phase margin
and the settling move by less than the runs resolve. At ss_cold the held output now sits
about 28 mV lower than before, nearer the bottom of the swing in the signal pass. The INL
there is 0.11 mV in both ranges and the frame error 0.41 mV (``signoff sim
signoff/lucentblock.toml inl --corner ss_cold`` and ``frame --corner ss_cold``).

Drawing the switches, reference and bias
----------------------------------------

The branch, the feedback cell, the reference and the bias are drawn by one Magic script each
(layout/branch.tcl, feedback.tcl, reference.tcl and bias.tcl) in the manner of the OTA: rows of
fingers with 0.29 um source and drain regions, m1 stripes to m2 rails, m3 straps. The OTA,
feedback, reference and bias scripts take their row procedures from layout/rows.tcl. The OTA
keeps its own island, whose gates are all long enough for a contact on the strip, and the
feedback cell its own island (no poly dummies on phi1 and phi1_b) and channel (rails that stop
at their last stripe). Their GDS did not change when the procedures were moved there. Every bench of the readout simulates the six drawn
cells from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size, um
     - How it is drawn
   * - branch
     - 11.5 x 26.7
     - Three rows: the select logic's nfets, the vdd-well pfets with the line gate's pfet, and
       in a vref well MBOTREF, MBOTVG, MBOTDUM and MTOPREF, one finger each at one spacing.
       vdd, vss, vref, vg and the five phase lines are m2 buses from edge to edge, so eight
       branches abut into a row at the capacitor array's 11.5 um column pitch.
   * - feedback
     - 122.4 x 60.9
     - A column of single fingers, the vg and out sides of each reset device alike, with vg
       between vss rails; the eight 22.6 um load units on one m3 plate beside it.
   * - reference
     - 104.2 x 96.8
     - Thirty sinks, thirty followers and thirty selects, each kind one island with dummies at
       both ends, and 27 decoupling gates of 20/10 above them.
   * - bias
     - 50.4 x 86.1
     - The ten 2/2 nfets on vbn in one island in the order SP SPC DN DN SPC SP with dummies, the
       switches and clamps in one row beside their nodes, the timer capacitor and vbn's filter,
       and the pfets in one well.

Each cell has a configuration of its own (signoff/branch.toml, feedback.toml, reference.toml
and bias.toml, with the corners in signoff/cells.corners.toml) with one row that the readout
relies on the cell for. Their limits come from the readout's budgets, not from the drawn
figures. The held output may sit at most 50 mV above vref (the headroom of the plan), which
with Cf of eight units (844 fF) is 42 fC for all the switch charge on the summing node. We
give 24 fC of it to the sixteen branches (1.5 fC each) and 18 fC to the Cf reset. vref's error
at the end of a transfer reaches the held output with gain 1, so the reference's row takes the
settling row's 0.5 mV. The bias lines must be within 1 mV of their levels when the first
sample ends, 625 ns after a release just before a rising edge. Each row runs at the three
corners at 0 and 70 C.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - Schematic
     - Extracted
   * - branch_charge (benches/branch_charge.sp), charge taken from the summing node between
       the Cf reset's opening and valid's fall, line at vref, selected or not
     - -1.5 to 1.5 fC
     - -1.03 fC
     - -1.26 fC
   * - reset_charge (benches/feedback_charge.sp), the Cf reset's charge as it opens, either
       range
     - -18 to 18 fC
     - -9.23 fC
     - -11.51 fC
   * - vref_recovery (benches/reference_recovery.sp), vref 125 ns into the third transfer of
       sixteen plates from 0.4 V under it
     - 0.5 mV
     - 0.063 mV
     - 0.064 mV
   * - bias_settling (benches/bias_settle.sp), from bias_en rising until the four lines stay
       within 1 mV, from asleep, with the gates they drive as loads
     - 625 ns
     - 617 ns
     - 593 ns

The worst case is ff_hot at 70 C for both charges (the branch unselected, the reset in the high
range), ss_cold at 70 C for vref and ss_cold at 0 C for the extracted bias (70 C for its
schematic). The figures are from ``signoff sim`` of each bench at the three corners, with
``--schematic`` for the middle column, and the CI run at a5cd451 gave the same extracted
figures. Both charge benches hold the summing node with a source, as the OTA holds it in
transfer. As the Cf reset opens, a node held that way takes more of the charge than one that
floats on Cf and Cp (-11.5 against -8.2 fC at ff_hot, 70 C, high range, in a copy of the
deck), so reset_charge is an upper estimate. The planted fault draws MBOTDUM 4 um wide like MBOTVG.
LVS drops a shorted dummy, so it passes, but the branch then hands the summing node
-5.30 fC at ff_hot, and branch_charge fails at ten of its twelve cases.

Six things failed on the way:

* The reference's bench first read vref as phi2 fell. Sixteen top-plate switches turning off
  there kick vref by 2 mV through their gate overlap, which the held output never sees,
  because valid has fallen 62 ns before. The bench now reads vref 125 ns into the transfer.
* Two of the readout's planted faults patched the schematics of the branch (MBOTVG ten times
  too long) and of the reference (its sinks at a quarter of their width). Once those cells are
  simulated from their layouts, a schematic patch reaches no bench, and the faults would no
  longer have been caught. Both now patch the layout scripts (MBOTVG drawn 0.42 um wide, the
  sinks 0.5 um wide) and are built with ``make layout``.
* The wake bench failed at tt with the extracted bias: "Timestep too small" at the second
  release's power_down edge. The bench ties the sleeping readout's vref and bias lines to their
  asleep levels through switches keyed on bias_en. The extracted bias couples bias_en to its
  lines (2.9 fF to vbp_cas, 6.6 fF to sleep), so the lines' jump when the switches closed
  pushed bias_en back over the threshold and the switches chattered. With the schematic bias
  the same deck ran through. The switches now follow the bench's own power_down and force.
  The wake figure at tt is again 875.46 ns (``signoff sim`` at tt).
* Magic's netlist gives a device with both diffusions on one net the whole net's junction
  area on one terminal. MBOTDUM's source carries 3.77 um2 and 28.3 um of the plate's diffusion,
  which MBOTREF, MBOTVG and the dummy's drain already carry, so the extracted plate node holds
  about 3 um2 of junction twice. In the noise bench at tt, 70 C, low range, the plate node
  reads 132.4 fF, and 127.8 fF with the dummy's source given its own 0.725 um2. The pair is
  3.0 uV higher for it (276.7 against 273.7 uV). We keep the netlist as extracted, which errs
  high.
* The feedback cell's load units carry 408 fF of m4-to-m3 coupling from out to vss around
  their plates, about 5% more load on the OTA.
* Extraction renumbers devices, so measure.noise now finds the Cf reset and the sampling
  switches by their terminals in the run's cell netlist (between vg and out in the feedback
  cell; top to line, bottom to vref, and bottom to bottom in the branch). Its first parser
  took every word without an "=" for a node, and xschem's junction expressions
  (ad='int((nf+1)/2) * W/nf * 0.29') broke it on a schematic branch. The model bench at
  ff_hot with the branch's schematic failed on it. Quoted and braced expressions are now
  taken out first, and the tests' cell netlist carries them.

The integrator's wire estimates shrank with the drawn branches, which now bring the summing
bus and the phase buses across their rows: vg from 100 to 30 fF and each phase net from 80 to
30 fF, for the runs from the two rows to the OTA and from the phase generator. The top-plate
wires and the bias and vref wires between blocks stay estimated.

Settling at ss, 1.62 V, 70 C moved from 0.34 to 0.40 mV (high range), more than a tenth of its
margin. In ``signoff sim`` runs of the settle bench there, it reads 0.405 mV with all six cells
extracted, 0.345 mV with the branch's schematic and 0.382 mV with the feedback cell's. The
extracted branches add their buses, plate wiring and the doubled junction to the summing node
in transfer, which lowers the feedback factor, and the feedback cell's coupling adds to the
load. The error at the end of transfer is the tail of a slow component, 1.3 mV at 80 ns
falling to 0.3 mV at 125 ns, so a few percent on its time constant shows.

Against the CI run at 35f780b, where only the OTA and the capacitor array were extracted, the
CI run at a5cd451 moved four more rows by more than a tenth of their margins. We ran the
bench of each at its worst corner with one cell at a time back on its schematic (``signoff
sim`` with that cell's layout key left out).

.. list-table::
   :header-rows: 1

   * - Row, case
     - 35f780b
     - a5cd451
     - Branch schematic
     - Feedback schematic
   * - settling, ff_hot, high range
     - 0.17 mV
     - 0.21 mV
     - 0.18 mV
     - 0.19 mV
   * - inl, ff_hot, low range
     - 0.66 mV
     - 0.52 mV
     - 0.74 mV
     - 0.56 mV
   * - model_agreement, ff_hot
     - 0.61 mV
     - 0.75 mV
     - 0.74 mV
     - 0.71 mV
   * - phase_margin, ss_cold, low range, reset loop
     - 68.3 deg
     - 69.1 deg
     -
     -

Settling at ff_hot follows the same cause as at ss, 1.62 V, 70 C above. The low-range INL at
ff_hot depends on how near the held output comes to the top of the OTA's swing (Switch charge
pedestal above). The extracted branches give the summing node 0.23 fC more each per
measurement than their schematic (-1.26 against -1.03 fC in branch_charge at ff_hot), which
sets the held output about 4 mV lower. With them the INL reads 0.52 mV, and 0.74 mV with the
branch's schematic. The model's
error has no single cause. With the bias's schematic it reads 0.67 mV, with the integrator's
old wire estimates (vg 100 fF, phase nets 80 fF) 0.69 mV, and with the reference's schematic
0.76 mV. The model fits its parameters from the same circuit at the corner, so what moves is
the part of the held output that it does not describe, and it stays within its 1.2 mV. The
phase margin rose because the summing node's capacitance at the Cf reset fell from about 266 fF
(the plan's figure at the review of the drawn core) to 219 fF (the noise bench's cp_reset at
tt, 70 C, low range) with the smaller vg estimate, which moves the reset loop's second pole up.

Sign-off time
-------------

Two clean-clone CI runs took 36.6 and 37.3 minutes on 8 cores against a 30-minute aim. The
wake bench's three runs started about 17 minutes in, after the rows listed before it, and
each took about 18 minutes, while from about 23 minutes on only those three runs were left.
Every transient deck used ngspice's default sparse solver. They now ask for KLU (``.options
klu``), which ngspice here is built with; the noise and loop decks keep the sparse solver,
which ``.noise`` needs. Run at tt with ``signoff sim`` (inl, settle and power together, seven
runs at once; frame and wake together; gain alone), the runs with KLU took 27 s (gain), 175 s (inl), 80 s (settle),
148 s (power), 372 s (frame) and 394 s (wake), against 69, 362, 138, 276, 942 and 1060 s a
run under the sparse solver in the last CI run, and printed the same figures to the digits
shown: gain ratio 1.99966, INL 0.3223 and 0.2587 mV (0.3222 and 0.2587 before), settling
0.0287 and 0.0048 mV, active power 1.23625 mW, frame error 0.5657 mV (0.5656), wake
787.66 ns. The drawn cells' own sign-offs now run beside the whole readout's instead of
after it.
The next CI run on a clean clone took 23.4 minutes (about 148 CPU-minutes) and printed the
same figures as the two before it; the wake bench's runs started about 14 minutes in and
took about 8 minutes.

Four later CI runs took 29.8 to 30.9 minutes. Eight ngspice runs on this machine's eight cores
each take about 1.5 times their CPU time alone (eight copies of a short gain deck took 10.6 to
12.9 s of CPU time each, against 7.7 s for one alone), so a CPU-minute measured alone costs more inside sign-off. We
timed the largest benches alone at tt, each deck as sign-off writes it and run by ngspice in a
copy of its run folder. The gain bench, whose 60 runs were the largest share, took 20.9 s a
run. With steps of at most 2 ns it took 12.7 s and gave a ratio of 1.99998 against 1.99985,
and a run with chgtol=1e-15 and 1 ns steps, the tightest we tried, gave 1.99952. That was
checked at tt alone, and it did not hold at ff_hot. The next clean-clone CI run (commit
1a1ab49) read ratios up to 2.0140 there (samples 2, 4 and 20 above 2.009), against 1.9988 to
2.0015 at 1 ns before. The same deck of sample 20 with 1 ns steps gave 1.99933, and 2.00028
with chgtol=1e-15 as well, so the larger step had moved the ratio by 0.7%. The held values
after the lines' step (high_b, low_b) had moved by about 1 mV while the others stayed within
0.06 mV. The gain deck is back at 1 ns. The same change does not suit the INL bench either:
with chgtol=1e-15 and 5 ns steps the low range read 0.425 mV against 0.314 mV today and
0.327 mV with chgtol=1e-15 and 1 ns steps, so its steps stay at 1 ns. The frame bench with
5 ns steps and chgtol=1e-15 read 0.571 mV against 0.568 mV and was only 7% faster, because the
logic's edges set its steps, and it was left as it was.

Three decks spent their first microsecond or more waiting after an operating point that is
already at rest. The gain deck now takes its first sample 0.1 us in (0.25 us before) and ends
a quarter period after its last reading, the INL deck ends its pixel reset at 0.5 us (1.5 us
before), and the settle deck starts its warm-up measurement at 0.5 us (1.5 us before). Each
change was run on copies of the decks of the CI run at c7ad050 with the same mismatch
samples. The gain ratios of ff_hot samples 2 and 20, tt sample 5 and ss_cold sample 9 moved by
0.00001 at most, the six INL figures by 0.0001 mV at most, and the eight settling figures
(both ranges at every corner and at ss, 1.62 V, 70 C) not at all in the digits printed. The
three decks take 9%, 9% and 21% fewer time points. The CI run at 9f80b06, with all 60 gain
samples, read ratios from 1.9988 to 2.0015, as at 9db1224 with the longer deck. With the reference's sinks at a quarter of
their width (the planted fault) the shorter settle deck still read 5.2 and 7.3 mV at ss,
1.62 V, 70 C.

The model bench's six decks (about 270 s in all at tt) start among the last runs of a
sign-off, when cores come free, so they now run three at a time. ``.ci/run`` samples the CPU
time of every process from /proc while ``make check`` runs (measure.cputime) and prints each
bench's CPU time, the longest run and the 2-core estimate after it. The CI run at 9f80b06,
with all of the above, took 27.5 minutes and 177 CPU-minutes (doc/run_times.rst).

The wake bench's four releases with chgtol=1e-15 and the model's second segment then added
work: the wake bench took 23.1 CPU-minutes and the model bench 19.6 in the CI run at 35f780b,
which took 17.4 minutes and 110 CPU-minutes in all, with a 2-core estimate of 63 minutes. That
run came in a fast hour. The benches that had not changed took 45 to 60% less CPU time than at
9f80b06, and a copy of one gain deck took 11.0 and 19.0 CPU-seconds alone 18 minutes apart on
the same day, so the same work can read about 190 CPU-minutes in a slow hour.

Model agreement
---------------

The model bench (measure.model with the decks in benches/model/) fits the real-number model
from two transfer runs, one per range, each with eight measurements of all sixteen lines
selected between two empty ones, a wake run of the bias block and the pixel array, and the
noise deck at the corner. It then runs the start of a reset pass twice, on the transistors
with the sequencer co-simulated and on the model in Icarus, and compares the held outputs. The
OTA and capacitor array are extracted in every run. Three things had to change before the two
met the specification's 1.2 mV at ff_hot.

Lines lag their diodes. The first fit took each line as a quadratic in the charge taken off its
diode and gave 0.87 mV at tt (``signoff sim ... model --corner tt``). Its residuals showed
that the empty measurement, which loads no line, sits off the curve, and that a line falling
faster reads higher because the follower lags its diode (about 9 ns at tt and 12 ns at
ff_hot). The empty measurements are now left out of the pixel fit and the lag is a term of its
own, which took the fit's residual from 0.47 mV to 0.02 mV and the agreement at tt to 0.58 mV.

The nonlinearity belongs to each branch. At ff_hot the model then read 0.8 to 1.5 mV high,
more as the lines fell. A transfer run at ff_hot with half the branches selected, made outside
the bench, was missed by up to 0.82 mV by a polynomial in the summed charge and by 0.15 mV by
one in each line's own distance from vref, because the switches' charge follows their own
line. With every line equal the two forms fit the same data, so the model now adds the
polynomial branch by branch. The second empty measurement gives the unselected lines' leak into
the output, which came out small (0.02 mV per volt at ff_hot in the low range).

The last 1.1 mV was ngspice's charge tolerance. A copy of the segment with PWL sources in place
of the sequencer, at ff_hot, agreed with the fit within 0.14 mV, so the fit was right and the
two runs disagreed. With the default chgtol of 1e-14 C the time-step control lets a transfer
lose about 1 fC, which is 1.2 mV at the output in the low range, and the logic-driven run took
other steps than the PWL one. With chgtol=1e-16 the held output of the transfer run moved by
1.0 mV and the remaining difference fell to 0.2 to 0.3 mV, and the bench at ff_hot gave
0.20 mV. That run took 9 minutes alone, and the CI run with it took 29.8 minutes. The decks
now set chgtol=1e-15, whose held values in the transfer run stay within 0.2 mV of those at
1e-16, and the segment stops after the pass's sixth measurement. The bench at ff_hot then
gives 0.25 mV in about 5 CPU-minutes. The other benches keep the
default tolerance and were not run again with a tighter one, so their figures may carry an
error of up to about 1 mV.

That segment was a low-range reset pass whose held output moved at most 110 mV, so the high
range's parameters were never run against the transistors, and a GAIN_HIGH 2% off read
0.39 mV. Each range now has a segment of its own (benches/model/segment_high.sp and
segment_low.sp, sharing segment_fixture.sp) under bright, nearly even light, 4.50 to 4.99 nA
in the high range and 2.21 to 2.45 nA in the low, with seeds 0x3F56 and 0xC25F, which no other
bench uses. The last of the six measurements selects twelve lines, and the held output moves
230 to 324 mV over a segment. The bench fails if it moves less than 0.2 V, half of the
range's span, and error_mv is the worse range. With GAIN_HIGH 2% off the bench now reads
5.51 mV at tt. In the CI run at 35f780b, with the wider vbn boost (Wake from the asleep
operating point), the two segments read 0.28, 0.25 and 0.48 mV (high) and 0.47, 0.53 and
0.61 mV (low) at tt, ss_cold and ff_hot. The worst point of each is the first measurement after
the release, where the model reads high.

ngspice lowers the case of the whole deck, the d_cosim line's sim_args included. In a
checkout under a folder whose name holds capitals, Icarus could not open the logic, and the
bench stopped on a valid that never rose. measure.model now links each co-simulated file into
the run folder under a lowercase name, as signoff does for its own decks, and a test expands a
deck from a root with capitals and checks the path that reaches ngspice.

Flow
----

The sequencer goes through the kit's stock OpenROAD flow for sky130hd by ``flow/run.sh``,
which ``make flow`` runs into build/flow and the sign-off's flow bench runs into its own
folder. Synthesis reads the SystemVerilog with Yosys's slang front end. The flow repairs
timing at two library corners, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, with the
SDC's 5% derate and 0.2 ns of hold margin. These are the kit's slowest and fastest libraries
near the specification's range of 1.62 to 1.98 V and 0 to 70 C. The routed design is then timed again at each
corner on its own, with the parasitics that the flow extracted and the derate set once more.
Host pins carry a fifth of the period (25 ns) as their largest input and output delay and
zero as their least. The run also counts what the detailed router and check_antennas leave,
and runs the kit's KLayout deck with its front-end rules, which the flow's own DRC leaves out,
to catch npc.2 beside the tie cell. That count is recorded and not judged.

Power is taken at the typical library (25 C, 1.8 V) from VCDs of the routed netlist, run in
Icarus on the kit's functional cell models with flip-flops and latches switching 1 ns after
their clock. The active window is one frame with the shortest integration the sequencer
allows. That is the reset pass, a new start as soon as busy falls, and the signal pass, 7.4 us
in all, so the logic is busy for most of it. The sleep window is 20 us with power_down high
and the clock still running into the gate. report_power leaves out the clock pin's own net,
whose driver is outside the block, so its capacitance is added as C V^2 f. The testbench
fails unless the netlist gives sixteen valid pulses in the frame and no unknown output.

The table holds the figures of ``signoff sim signoff/lucentblock.toml flow`` on the routed
layout with its extracted parasitics. The run took 3.6 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss corner
     - ff corner
   * - Worst setup slack
     - 0 ns or more
     - 34.31 ns
     - 36.35 ns
   * - Worst hold slack, removal included
     - 0 ns or more
     - 0.861 ns
     - 0.201 ns
   * - Routing and antenna violations
     - 0
     - 0
     -
   * - Items of the kit's DRC with front-end rules
     - recorded
     - 0
     -
   * - Active power, tt library
     - 0.1 mW
     - 0.0581 mW
     -
   * - Sleep current, tt library
     - 0.3 uA
     - 0.207 uA
     -
   * - Cells, without fill and taps
     -
     - 548
     -

The tree starts at the gate's AND and has two levels of clkbuf_16. Its latency to the
registers is 1.02 to 1.18 ns at ss and 0.37 to 0.45 ns at ff. The gate's own clock-gating
setup and hold checks, and the latch that holds its enable, are among the paths that the
slacks above cover. Of the 0.207 uA asleep, 0.125 uA is the latch's clock pin, 0.003 uA the
AND, 0.078 uA the clock pin's net (5.4 fF) and 0.001 uA leakage. Global and detailed routing
take about two minutes of the run, most of it finding pin access, which both do.

Clock tree ahead of the gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first routed run let clock tree synthesis start at the clk pin. It put two clkbuf_16
between the pin and the gate's AND, and a branch of clkbuf_16 delay buffers to the gate's
latch to balance it. All of them run while the logic sleeps, and the cells of that run drew
7.1 uA asleep against 0.3 uA. The tree now starts at the gate's output (``-clk_nets
gated_clk``), so the pin drives only the latch and the AND.

Clock gate pulled into the middle of its tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Clock tree synthesis moves a clock gate to the middle of the net it drives. The clk net then
ran from the pin at the die's edge to the centre, 13.7 fF in all, and charging it at 8 MHz
took 0.20 uA of the 0.33 uA that run drew asleep. A script after clock tree synthesis
(``gate_by_clock_pin.tcl`` beside the flow's configuration) puts every cell on clk back onto
the pin and legalizes it again. The long wire is now gated_clk, which switches only while the
logic is awake.

Detailed routing time
~~~~~~~~~~~~~~~~~~~~~

With the cells side by side at 25% utilization, the detailed router met about 300 met1 shorts
and spacing errors in its first pass. It needed five passes, the last a slow single-threaded
one for a few shorts, and the flow took over six minutes on two cores. Two free sites beside
every cell in placement cut the first pass to 95 errors, the router now finishes in four
passes of about 70 s together, and the whole bench takes about four minutes.
