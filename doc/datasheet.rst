lucentblock datasheet
=====================

lucentblock is a compressive-sensing readout for a 4x4 block of three-transistor pixels, for
the image sensor of a wireless capsule endoscope, on SKY130. For each row of a pseudo-random
select pattern it holds one voltage on vout that is proportional to the summed follower swing of
the selected pixels. Every pixel drives its own line, sixteen 100 fF capacitors (Cs) sample all
lines in one clock, and in the next clock the selected charges are summed into a folded-cascode
OTA with a feedback capacitor (Cf) of 16 units (high range) or 8 units (low range). Sixteen
pixels at full swing give 0.4 V at the output in either range. A frame is a reset pass and a
signal pass with the same seed, eight measurements each, and the difference of the two passes
is the compressed measurement. The block sleeps between frames.

The analog part is transistor level (pixel array, bias, reference, OTA, capacitor array,
switches and phase generator), and the sequencer with its 16-bit LFSR is SystemVerilog. Six
cells are drawn in Magic: the OTA, the capacitor array, the switch branch, the feedback cell,
the reference and the bias.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - Supply of 1.62 to 1.98 V, and ground
   * - iref
     - input
     - 10 uA reference current, grounded by the block while powered down
   * - clk
     - input
     - 8 MHz free-running clock. Each phase of a measurement lasts one period.
   * - rst_n
     - input
     - Reset of the logic, asserted asynchronously and released synchronously. It may be
       released with power_down high.
   * - power_down
     - input
     - 1 puts the block to sleep. The analog bias follows the pin at once and the logic's clock
       is gated.
   * - start
     - input
     - Level request for the next pass, taken once per rising edge through a three-stage
       synchronizer
   * - range_high
     - input
     - 1 selects Cf of 16 units (0.4 V follower full scale), 0 selects 8 units (0.2 V). Latched
       at the start of a frame.
   * - seed[15:0]
     - input
     - LFSR seed, latched with range_high at the start of a frame. A zero seed is replaced by
       16'h0001.
   * - vout
     - output
     - Held measurement on the 1 pF load of the column ADC
   * - valid
     - output
     - High from the start of hold to the falling clock edge in mid-hold. The ADC samples vout
       as valid falls.
   * - pass
     - output
     - 0 in the reset pass, 1 in the signal pass
   * - index[2:0]
     - output
     - Number of the measurement in its pass, 0 to 7
   * - busy
     - output
     - High while WAKE or a pass runs
   * - diode[15:0]
     - testbench
     - Photodiode nodes of the sixteen pixels, where the testbench applies photocurrent

The timing diagrams also show four signals that run from the sequencer to the analog part and
are not pins: bias_en (the inverse of power_down), pixel_reset, sample and transfer.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V, 1.8 V typical
   * - Temperature
     - 0 to 70 C
   * - Clock clk
     - 8 MHz (125 ns period), free-running
   * - Reference current into iref
     - 10 uA
   * - Load on vout
     - 1 pF
   * - Full scale at the follower output
     - 0.4 V (high range), 0.2 V (low range)
   * - Full scale at vout
     - 0.4 V in either range

Every figure below is held at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low

Timing
------

A measurement takes three clocks. In sample the selected lines charge their Cs while Cf is
shorted, so vout sits at its reset level. In transfer the selected charges move onto Cf, and
vout settles within the 125 ns phase. Hold keeps the charge on Cf for one more clock, and valid
falls in mid-hold, 62.5 ns before the summing switches open, so the ADC never sees the charge
that they release. The select pattern of the next measurement is loaded at the start of hold,
and index steps with the next sample. Measurement k of either pass starts 3k clocks after its
pass.

::

                 sample      transfer    hold        sample
    clk          /-----\_____/-----\_____/-----\_____/-----\_____
    sample       ------------\_______________________/-----------
    transfer     ____________/-----------------------\___________
    select       =row k==================Xrow k+1================
    valid        ________________________/-----\_________________
    index        =k==================================Xk+1========
    vout         ------------.                       .-----------
                              \_____________________/
                                         ^     ^
                           end of transfer     valid falls, the ADC samples vout

A frame starts when the host releases power_down after raising start. bias_en rises with the
release, and the bias lines and the reference settle while start passes the synchronizer. The
sequencer enters WAKE on the fourth rising edge after the release, holds pixel_reset high for
that one clock, and samples measurement 0 on the fifth. The first transfer therefore ends 750
to 875 ns after the release, depending on its phase to the clock (751.7 ns after a release
1 ns before a rising edge and 875.5 ns after one 0.5 ns after an edge, at every corner, in the
wake bench of the CI run below). The edges in the diagram are numbered from the last one
before the release.

::

                 0     1     2     3     4     5     6     7     8     9     10    11
    state        IDLE, synchronizer      WAKE  S0    T0    H0    S1    T1    H1    S2
    clk          /--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
    power_down   --\_____________________________________________________________________
    start        ------------------------------------------------------------------------
    bias_en      __/---------------------------------------------------------------------
    busy         ________________________/-----------------------------------------------
    pixel_reset  ________________________/-----\_________________________________________
    sample       ______________________________/-----\___________/-----\___________/-----
    transfer     ____________________________________/-----------\_____/-----------\_____
    valid        __________________________________________/--\______________/--\________
    pass         ________________________________________________________________________
    index        =0==============================================X1================X2====

    S sample, T transfer, H hold, followed by the measurement number

A release into RESUME, after a sleep inside INTEGRATE, has the same timing without the pixel
reset, and pass is 1 from its first sample. The first signal sample then comes at least 500 ns
after the release.

Results
-------

The figures are those of the README (section Results) and come from the last CI run, a
clean-clone run of ``.ci/run`` at commit 152ac0d, which runs ``signoff run`` on the readout's
configuration and on the drawn cells' own. The readout's configuration ended in SIGNOFF OPEN,
because the noise row is missed and stands in signoff/pending; the six drawn cells' ended in
SIGNOFF PASS.
In every transistor bench the six drawn cells are simulated from their extracted layouts
(capacitance only) and the pixels, line sinks and phase generator from their schematics, which
the table calls "six cells extracted". The frame, wake, power and model benches also run the sequencer's RTL in
Icarus through ngspice's d_cosim (marked RTL). The worst figure over the corners and ranges is
given.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 18 18 12

   * - Row
     - Limit
     - Figure
     - Where
     - Source
     - Run
   * - Correlated-pair error of the whole circuit at typical (function_typical)
     - 4 mV
     - 0.59 mV
     - tt, frame bench light, pixels up to 0.9 nA
     - six cells extracted, RTL
     - CI, 152ac0d
   * - Correlated-pair error of the whole circuit (function)
     - 4 mV
     - 0.74 mV
     - ff_hot, frame bench light, pixels up to 0.9 nA
     - six cells extracted, RTL
     - CI, 152ac0d
   * - INL after a best-line fit
     - 2 mV
     - 0.52 mV
     - ff_hot, low range
     - six cells extracted
     - CI, 152ac0d
   * - Low-range over high-range gain, 20 mismatch samples a corner
     - 1.98 to 2.02
     - 1.9985 to 2.0014
     - every corner
     - six cells extracted
     - CI, 152ac0d
   * - Settling error at the end of transfer
     - 0.5 mV
     - 0.21 mV
     - ff_hot, high range
     - six cells extracted
     - CI, 152ac0d
   * - Settling error at ss, 1.62 V, 70 C
     - 0.5 mV
     - 0.40 mV
     - high range
     - six cells extracted
     - CI, 152ac0d
   * - Output noise of the pair, all pixels selected
     - 250 uV
     - 276.7 uV, missed
     - tt, 70 C, low range
     - six cells extracted, estimate from .noise plus sampled kT/C
     - CI, 152ac0d
   * - Wake from power-down to the first settled transfer
     - 1000 ns
     - 875.46 ns
     - every corner
     - six cells extracted, RTL
     - CI, 152ac0d
   * - OTA phase margin
     - 60 deg
     - 69.1 deg
     - ss_cold, low range, reset loop
     - six cells extracted
     - CI, 152ac0d
   * - Active power, analog supply
     - 1.5 mW
     - 1.33 mW
     - tt
     - six cells extracted, RTL
     - CI, 152ac0d
   * - Powered-down current, analog supply
     - 1 uA
     - 0.01 uA
     - tt, asleep from IDLE or INTEGRATE
     - six cells extracted, RTL
     - CI, 152ac0d
   * - Powered-down current, analog supply (stretch row)
     - 2 uA
     - 1.0 uA
     - ff_hot, asleep from IDLE or INTEGRATE
     - six cells extracted, RTL
     - CI, 152ac0d
   * - Model against the transistors on the held output (model_agreement)
     - 1.2 mV
     - 0.72 mV
     - ff_hot, low range
     - model against six cells extracted, RTL
     - CI, 152ac0d
   * - Failed checks of the sequencer's bench around the model (logic_bench)
     - 0
     - 0
     - 
     - model, RTL
     - CI, 152ac0d
   * - Outputs unknown after reset in Icarus (logic_reset)
     - 0
     - 0
     - 
     - RTL
     - CI, 152ac0d
   * - Worst setup slack of the routed sequencer, 5% derate (flow_setup_slack)
     - 0 ns at least
     - 34.2 ns
     - slow and fast corners
     - routed sequencer
     - CI, 152ac0d
   * - Worst hold slack of the routed sequencer, 5% derate (flow_hold_slack)
     - 0 ns at least
     - 0.22 ns
     - slow and fast corners
     - routed sequencer
     - CI, 152ac0d
   * - Routing and antenna violations (flow_violations)
     - 0
     - 0
     - 
     - routed sequencer
     - CI, 152ac0d
   * - Logic power at 8 MHz over a frame (own row)
     - 0.1 mW
     - 0.057 mW
     - typical library
     - routed sequencer
     - CI, 152ac0d
   * - Logic current asleep, clock running into the gate (own row)
     - 0.3 uA
     - 0.20 uA
     - typical library
     - routed sequencer
     - CI, 152ac0d
   * - Active power, analog plus logic (goal)
     - 1.5 mW
     - 1.39 mW
     - tt
     - six cells extracted, routed sequencer
     - CI, 152ac0d
   * - Powered-down current, analog plus logic (goal)
     - 1 uA
     - 0.21 uA
     - tt, asleep from IDLE or INTEGRATE
     - six cells extracted, routed sequencer
     - CI, 152ac0d
   * - Switch on-resistance, bottom plate to vref, bottom plate to vg, Cf reset
     - 10, 10, 5 kOhm
     - 5.3, 5.3, 2.4 kOhm
     - ss_cold, 0 C
     - extracted branch and feedback cell
     - CI, 152ac0d
   * - (Cf_a + Cf_b) / Cf_a of the drawn capacitor array alone
     - 1.98 to 2.02
     - 2.0021 to 2.0033
     - 20 mismatch samples
     - extracted layout
     - CI, 152ac0d
   * - Phase margin of the drawn OTA alone
     - 60 deg
     - 65.4 deg
     - ff_hot, low range, reset loop
     - extracted layout
     - CI, 152ac0d
   * - Charge one branch takes from the summing node in a measurement, line at vref (own row)
     - -1.5 to 1.5 fC
     - -1.26 fC
     - ff_hot, 70 C
     - extracted layout
     - CI, 152ac0d
   * - Charge the Cf reset leaves on the summing node as it opens (own row)
     - -18 to 18 fC
     - -11.5 fC
     - ff_hot, 70 C, high range
     - extracted layout
     - CI, 152ac0d
   * - vref's error 125 ns into a transfer of sixteen full-scale top plates (own row)
     - 0.5 mV
     - 0.064 mV
     - ss_cold, 70 C
     - extracted layout
     - CI, 152ac0d
   * - Bias lines within 1 mV after bias_en rises, from asleep (own row)
     - 625 ns
     - 593 ns
     - ss_cold, 0 C
     - extracted layout
     - CI, 152ac0d

The held pair is below Cs/Cf times the swing by the gain error of the inl bench (0.51 % at
worst), so the pair error grows with the pair.

The noise row is missed in the low range, 276.7 uV at tt, 70 C against 250 uV, and the high
range gives 179 uV. The figure is an estimate from ``.noise`` in the sample and transfer states
plus two terms by formula, because ngspice has no periodic noise analysis and its MOS switches
give less than kT/C in ``.noise``: the Cf reset's kT/C, and the charge that bottom-plate
sampling freezes, kT times each plate node's capacitance as measured in the circuit (132.4 fF
with Cs 104.9 fF, of which about 4.6 fF is junction that the extraction counts twice). The
sampling and the Cf reset alone give 206 uV in the low range. The
three attempts on the OTA's held term each have a record in doc/noise_attempts/, the locked
row names them as out of reach, and the row stands in signoff/pending.

The co-simulated logic draws no current in ngspice, so the analog power and powered-down rows
count the analog supply alone. The logic's own figures come from the power report of the
routed sequencer in the kit's stock OpenROAD flow, taken with the typical library from Icarus
activity of the routed netlist, and the two goals add them to the analog figures.

Curves
------

The curves are drawn by ``make datasheet-plots``, which runs each bench at tt through
``signoff sim signoff/lucentblock.toml`` (no mismatch) and plots its raw files. They were drawn
from the circuits of commit 1db44fb, with the wake bench run again after its asleep hold was
mended, and the layouts are the same at 152ac0d. As in the CI run, the six drawn cells are
extracted and the pixels, line sinks and phase generator are schematic. Each picture names its
run in its bottom line.

.. figure:: transfer.png

   Held output at the fall of valid against the summed line swing of the sixteen pixels, all
   selected, both ranges. The first point of each range is the measurement right after the
   pixel reset, which the fit takes as its reference. inl bench at tt (1.8 V, 27 C), core
   extracted.

.. figure:: inl.png

   Residual of the held output from its best line, both ranges: 0.24 mV (low range) and
   0.23 mV (high range) at worst. inl bench at tt (1.8 V, 27 C), six cells extracted.

.. figure:: settle.png

   vout through a full-scale transfer, all pixels selected, with phi2 held to show the final
   value. The lower plot is the distance from that value, and the grey band is the 0.5 mV of
   the settling row. The error at the end of transfer is 0.07 mV (low range) and 0.19 mV
   (high range), and valid falls 62.5 ns later. settle bench at tt (1.8 V, 27 C), core
   extracted.

.. figure:: wake.png

   vout of the readout that sleeps against that of a second readout on the same controls that
   never sleeps, from the four releases of power_down of the wake bench, low range: into WAKE
   and into RESUME, each 1 ns before a rising clock edge (early) and 0.5 ns after one (late),
   from the levels that a long sleep leaves. The circle marks the end of the first transfer
   within 0.5 mV of the other readout (752 ns after an early release, 875 ns after a late one).
   wake bench at tt (1.8 V, 27 C), six cells extracted, with the sequencer's RTL in Icarus.

.. figure:: noise.png

   Terms of the correlated pair's output noise, all pixels selected, at 27 and 70 C in both
   ranges, with the pair's total on the right. The terms add in power. "sampling" is kT times
   the plate nodes' capacitance frozen as the bottom plates open, "lines" the pixel followers
   and line sinks sampled with the lines, "held" the OTA and the switches at the fall of valid,
   "vref" the replica, "bias (vbn)" the bias block's diodes and "Cf reset" the kT/C left as
   Cf's reset opens. noise bench at tt, six cells extracted, an estimate from ``.noise`` and the
   two terms by formula.

.. figure:: ota.png
   :width: 600px

   The drawn OTA, rendered from the GDS that ``make layout`` builds (``make layout-png``).

.. figure:: caparray.png
   :width: 600px

   The drawn capacitor array, 16 Cs, 8 Cf_a and 8 Cf_b units of 100 fF in a common centroid
   with a dummy ring, rendered the same way.

.. figure:: branch.png
   :width: 250px

   One of the sixteen branches, 11.5 um wide (the array's column pitch), with the plate
   switches and the dummy MBOTDUM in the vref well at the top and the buses running edge to
   edge, rendered the same way.

.. figure:: feedback.png
   :width: 600px

   The feedback cell: the Cf reset, range and park switches in a column, and the eight output
   load units, rendered the same way.

.. figure:: reference.png
   :width: 600px

   The reference: thirty replica sinks, followers and selects in three rows, and the vref
   decoupling above them, rendered the same way.

.. figure:: bias.png
   :width: 400px

   The bias: the vbn mirror row, the switches and clamps, the timer capacitor, the vbn filter
   and the pfets in one well, rendered the same way.

Using the block
---------------

A frame runs as follows:

1. With power_down high, the host sets range_high and seed and raises start.
2. It releases power_down. The block runs WAKE, which resets the pixels, and then the reset
   pass of eight measurements. The host lowers start once busy rises, because the next pass
   needs a new rising edge.
3. During the integration the block waits in INTEGRATE. The host may raise power_down here,
   and the frame is kept.
4. At the end of the integration the host raises start again (and releases power_down if it
   slept). The block runs RESUME if it slept, and then the signal pass with the same seed and
   range.
5. The host raises power_down until the next frame.

The ADC samples vout each time valid falls, and pass and index name the sample. Measurement k
of the frame is the reset-pass sample minus the signal-pass sample with the same index. It
equals Cs/Cf (1/16 in the high range, 1/8 in the low range) times the summed swing of the
pixels that row k selects, and the pixels' reset noise and the OTA's offset cancel in it.
Because measurement k of both passes comes 3k clocks after its pass starts, every pixel
integrates for the same time in every pair. Row k is the LFSR state after 16 (k + 1) steps of
x^16 + x^14 + x^13 + x^11 + 1 from the seed, and bit i selects pixel i, so the host rebuilds
the eight patterns from the seed alone. For example, a pair of 56.25 mV in the high range
from a row that selects nine pixels means that those nine pixels swung by 0.9 V in all, or
0.1 V each if they are equally lit.

The low range doubles the gain, so a dim scene fills more of the ADC's range. Its noise at the
output is higher (277 against 179 uV at tt, 70 C, in the noise row of the CI run), but referred
to the summed swing it is lower. A scene whose pixels swing by more than 0.2 V needs the high
range, because the low range saturates at 0.2 V per pixel with all sixteen selected.

Asleep from IDLE or INTEGRATE, the analog part draws 0.01 uA at tt (CI run, six cells
extracted) and the logic's clock stops, after two edges if a reset was released asleep. A sleep
inside INTEGRATE keeps the frame. A sleep during a pass aborts the pass, the frame is lost, and
the switches stay as the pass left them, which draws more supply current asleep than the
figures above. No sample disturbed by the sleep is flagged valid. start while busy is ignored,
and start held through a sleep is served after WAKE or RESUME.
