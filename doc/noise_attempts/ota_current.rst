Noise attempt 10: the power margin spent on the OTA
===================================================

The third attempt on the noise row's low range spent what the power row leaves on the OTA.
Every OTA width went 12.5% wider at the same lengths, so the OTA's current rose in proportion,
and the load was set to 9, 10 and 11 units of 1.03 pF. The figures come from the bench decks of
the kept design with that change, made by editing copies of the runs' netlists, on the OTA's
schematic. Noise is the pair in the low range at tt, 70 C (first version of the plate
measurement, 277.0 uV for the kept design on the OTA's schematic), settling the low range at
ss, 1.62 V, 70 C (0.084 mV for the kept design).

.. list-table::
   :header-rows: 1

   * - Load units
     - Noise, uV
     - Settling, mV
   * - 9
     - 275.0
     - 0.067
   * - 10
     - 272.2
     - 0.44
   * - 11
     - 269.8
     - 1.04

With 10 units the phase margin was 70.5 deg and the power at tt 1.413 mW of analog supply plus
0.060 mW of logic, 1.473 mW against 1.5 mW. The wake bench at ss_cold and ff_hot, with 10 load
units, gave 875.46 ns in each, as for the kept design. The attempt gained 5 uV for the whole
power margin and was dropped.
