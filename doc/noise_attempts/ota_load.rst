Noise attempt 8: more OTA load
==============================

The OTA's held term falls as kT/(beta C_load), so the first attempt on the noise row's low
range put more load units of 1.03 pF on the OTA output: 10, 12 and 16 in place of the kept 8.
Each figure comes from the bench decks of the kept design with that one change, made by editing
copies of the runs' netlists, with the OTA and capacitor array extracted. Noise is the pair in
the low range at tt, 70 C, settling the low range at ss, 1.62 V, 70 C. The noise comes from the
first version of the plate measurement, which reads about 0.15 uV below the present bench.

.. list-table::
   :header-rows: 1

   * - Load units
     - Noise, uV
     - Settling, mV
   * - 8 (kept)
     - 275.6
     - 0.084
   * - 10
     - 269.5
     - 1.24
   * - 12
     - not read
     - 3.73
   * - 16
     - 258.8
     - 13.2

With 10 units the phase margin was 72.6 deg and the power unchanged. The OTA slews longer on
the larger load at the same current, so even two more units miss the 0.5 mV settling row, and
16 units still leave the pair over 250 uV. The attempt was dropped. The wake bench was not run
for it, because its transfers already miss the settling row.
