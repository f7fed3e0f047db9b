Noise attempt 9: long folding and mirror devices
================================================

The second attempt on the noise row's low range lowered the gm of the OTA devices that add to
the input pair's noise. The folding pfets and the mirror nfets, and the diode that sets vbp,
went to L = 2 um at the same currents. The figures come from the bench decks of the kept
design with that one change, made by editing copies of the runs' netlists, on the OTA's
schematic. Noise is the pair in the low range at tt, 70 C (first version of the plate
measurement), settling the low range at ss, 1.62 V, 70 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Kept design (OTA schematic)
     - Attempt 9
   * - Noise, uV
     - 277.0
     - 271.3
   * - Settling, mV
     - 0.084
     - 0.40
   * - Phase margin, worst of twelve loop runs, deg
     - 70.7
     - 67.2
   * - Power at tt, analog plus logic, mW
     - 1.325 + 0.060
     - 1.319 + 0.060

The wake bench at ss_cold and ff_hot gave 875.46 ns in each, as for the kept design, with vref
within 0.22 and 0.28 mV at the first sample at ss_cold. The attempt gained 6 uV of the 27 uV
needed and took most of the settling margin, and the drawn OTA would have had to be redrawn,
so it was dropped.
