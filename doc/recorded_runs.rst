Recorded runs
=============

Two runs are too long or too wide for CI and are recorded here. Each names the make target that
repeats it. Both were made before the branch, feedback cell, reference and bias were drawn, with
those four simulated from their schematics, and neither has been run again with the six drawn
cells extracted.

Frame under mismatch
--------------------

``make frame-mismatch`` runs the frame bench at tt over ten fixed-seed mismatch samples (seeds
1 to 10 of ``signoff sim``), with the OTA and the capacitor array extracted, on an earlier
design (bottom-plate dummy switches, twenty-unit reference, KLU solver). It was not run again
after the reference grew to thirty units and the vbn boost was widened. The worst
correlated-pair error over both frames of a run, against the 4 mV limit of the function rows:

.. list-table::
   :header-rows: 1

   * - Run
     - Nominal
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - error, mV
     - 0.57
     - 0.52
     - 0.46
     - 0.58
     - 0.46
     - 0.52
     - 0.47
     - 0.57
     - 0.62
     - 0.56
     - 0.46

The worst sample gives 0.62 mV (sample 8, low range, k = 2), and mismatch moves the worst
error by about 0.06 mV (one sigma), small beside the nominal error. In every run every pair
reads low, by 0.19 % to 0.65 % of its expected value in the high range and 0.27 % to 0.75 % in
the low range, so most of the error is a gain shortfall common to all samples rather than
mismatch. The run took 83 CPU-minutes, with four runs at once, 23 minutes in all.

An earlier run of the same target, before the dummy switches, gave 0.72 mV at worst (0.63 mV
nominal).

Crossed corners
---------------

The locked corners pair slow devices with low supply and cold, and fast devices with high
supply and hot. The specification allows every supply from 1.62 to 1.98 V at every temperature
from 0 to 70 C, and its passives need not follow its transistors, so the shortest bench of each
block was also run once at the crossings below. They are not part of CI. ``make crossed`` runs
them through crossed/crossed.toml, which adds these corners to signoff/lucentblock.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62
     - 70
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 70
     - low
   * - ff_cold_high
     - ff
     - 1.98
     - 0
     - low
   * - ss_rc_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 70
     - high

Every figure comes from one ``make crossed`` run on the schematic, with the OTA carrying its
estimated wire loads, before the drawn cells were put back and before the bottom-plate dummy
switches were added. The gain bench ran two mismatch
samples a corner, the others none. The worst value of each row over both ranges (and both
loops for the phase margin) is given.

.. list-table::
   :header-rows: 1

   * - Bench, row
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_rc_low
     - ff_rc_high
   * - settle, settling, mV
     - 0.5
     - 0.040
     - 0.016
     - 0.026
     - 0.008
     - 0.016
   * - inl, inl, mV
     - 2
     - 0.28
     - 1.05
     - 0.97
     - 0.32
     - 0.92
   * - loop, phase_margin, deg
     - 60
     - 67.4
     - 64.6
     - 66.5
     - 62.4
     - 70.7
   * - wake, wake, ns (see below)
     - 1000
     - 875.46
     - 875.46
     - 875.46
     - 875.46
     - 875.46
   * - gain, gain_ratio
     - 1.98 to 2.02
     - 1.9976 to 1.9986
     - 1.9971 to 1.9982
     - 1.9984 to 1.9998
     - 1.9993 to 2.0000
     - 1.9977 to 1.9995
   * - power, active power, mW
     - 1.5 at tt
     - 1.10
     - 1.10
     - 1.37
     - 1.08
     - 1.38
   * - power, sleep current, uA
     - 1 at tt
     - 0.011
     - 0.51
     - 0.031
     - 0.0005
     - 1.00

The wake row was run again at every crossing once the wake bench released from the asleep
operating point at the earliest and latest phases, with the wider vbn boost (``signoff sim
crossed/crossed.toml wake``, OTA and capacitor array extracted, on the design of commit
35f780b). Every crossing gives 875.46 ns, the first transfer after the latest release, and the
first transfers after the four releases miss by at most 0.27 mV (ff_cold_high, WAKE at the
latest phase). vref is within 0.31 mV of the readout that never sleeps at the first sample
(ss_hot_low). The other rows were not run again.

The power rows hold at the typical corner only; the fast, hot crossings are printed for
comparison with the stretch row (2 uA at ff_hot). The switch rows are defined at ss, 1.62 V,
0 and 70 C, where the switches are weakest, and were not run again.

Settling failed at ss_hot_low with the first reference: 0.86 mV in the high range and 0.84 mV
in the low range against 0.5 mV. The transfer dumps the sixteen top plates' charge into vref,
and the ten replica units, whose gm is lowest hot, left vref 0.39 mV short at the end of the
phase. The reference now has twenty units, and the run above gives 0.040 mV there. The case is
kept as the own row settling_slow_hot (ss_cold with temp = 70, both ranges) in
signoff/lucentblock.toml.

Nothing else failed. The crossing ff_hot_low leaves the least headroom at the top of the OTA's
swing. Before the bottom-plate dummies, the low range's held output in the inl bench reached
1.018 V there with the core extracted, about 50 mV under vdd - 0.55 V, our estimate of the top
of the swing (the folding sources' 0.34 V plus the cascodes' saturation voltage), and the INL
was 0.89 mV. With the dummies the switch charge pedestal (161 mV in the low range at ff_hot) is
gone and the INL at ff_hot_low is 0.48 mV in the low range and 0.24 mV in the high range, with
the core extracted (``signoff sim crossed/crossed.toml inl --corner ff_hot_low``).
