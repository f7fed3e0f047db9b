# lucentblock

lucentblock is a compressive-sensing readout for the image sensor of a wireless capsule
endoscope, designed at transistor level on SKY130. It reads a 4x4 block of three-transistor
pixels and, for each row of a pseudo-random select pattern, holds one voltage proportional to
the summed follower swing of the selected pixels on a 1 pF load that stands for the column ADC.
It has two gain ranges (0.4 V and 0.2 V of follower full scale, both giving 0.4 V at the output)
and sleeps between frames. The technique is voltage-mode block encoding as in M. Dadkhah,
*CMOS Image Sensors with Compressive Sensing Acquisition*, Chapter 4: every pixel drives its own
line, sixteen bottom-plate-sampled 100 fF capacitors sample all lines for one clock, and in the
next clock the selected charges are summed into a charge amplifier with Cf of 16 or 8 units.

```
 diode[15:0] ─► pixel_array ─ line[15:0] ─► 16 x branch ─► caparray (16 Cs, Cf 8+8) ─ vg ─► ota ─► vout ─ 1 pF
  (bench)       16 pixel, 16 line_sink        ▲ vref          feedback (reset, range) ──┘
                reference ──── vref ──────────┘               phases ◄─ sample, transfer, select[15:0]
 iref ─► bias ─ vbn, vbn_cas, vbp, vbp_cas ─► line sinks, reference, ota
 clk rst_n power_down start range_high seed[15:0] ─► sequencer + lfsr16 ─► bias_en, pixel_reset, control
                                                                        ─► valid, pass, index[2:0], busy
```

A frame is a reset pass right after the pixels' hard reset and a signal pass after integration,
both with the same seed and eight measurements each. The reset-pass output minus the
signal-pass output of measurement k is the compressed measurement, in which the pixels' reset
noise and the OTA offset cancel.

## Results

The figures below come from the sign-off run that CI makes (`signoff run
signoff/lucentblock.toml`, run by `.ci/run` on a clean clone, commit 152ac0d) at the locked
corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). Six drawn cells
(the OTA, the capacitor array, the branch, the feedback cell, the reference and the bias) are
simulated from their extracted layouts, and the pixels, line sinks and phase generator from
their schematics. The sequencer's figures come from its Icarus bench and from its routed layout
(OpenROAD, sky130hd). Every row is met except noise, which stands in signoff/pending, so the
readout's configuration ends in SIGNOFF OPEN. The CI run took 17.9 minutes and 118 CPU-minutes
on 8 cores (doc/run_times.rst, where `.ci/run`'s table of each bench's CPU time is kept).

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_typical (frame bench) | 4 mV | 0.59 mV | tt, frame bench light, pixels up to 0.9 nA |
| function (frame bench) | 4 mV | 0.74 mV | ff_hot, frame bench light, pixels up to 0.9 nA |
| inl | 2 mV | 0.52 mV | ff_hot, low range |
| gain_ratio, 20 mismatch samples a corner | 1.98 to 2.02 | 1.9985 to 2.0014 | every corner |
| settling | 0.5 mV | 0.21 mV | ff_hot, high range |
| settling_slow_hot (ss, 1.62 V, 70 C) | 0.5 mV | 0.40 mV | high range |
| noise (estimate from .noise plus sampled kT/C) | 250 uV | 276.7 uV, unmet (pending) | tt, 70 C, low range |
| wake (earliest and latest release, into WAKE and RESUME, from the asleep operating point) | 1000 ns | 875.46 ns | every corner |
| phase_margin | 60 deg | 69.1 deg | ss_cold, low range, reset loop |
| active_power (analog supply) | 1.5 mW | 1.33 mW | tt |
| sleep_current (analog supply) | 1 uA | 0.01 uA | tt, asleep from IDLE or INTEGRATE |
| sleep_current_fast, stretch | 2 uA | 1.0 uA | ff_hot, asleep from IDLE or INTEGRATE |
| model_agreement (model bench, both ranges) | 1.2 mV | 0.72 mV | ff_hot (0.51 mV at the best corner) |
| logic_bench, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | |
| flow_setup_slack, flow_hold_slack (routed, slow and fast, 5% derate) | 0 ns | 34.2 ns, 0.22 ns | |
| flow_violations (routing and antenna) | 0 | 0 | |
| flow_active_power, flow_sleep_current, own rows (routed sequencer, typical library) | 0.1 mW, 0.3 uA | 0.057 mW, 0.20 uA | |
| goals: analog plus logic, active and asleep | 1.5 mW, 1 uA | 1.39 mW, 0.21 uA | tt |
| switch on-resistance, own rows | 10, 10, 5 kOhm | 5.3, 5.3, 2.4 kOhm | ss_cold, 0 C |

The held pair is below Cs/Cf times the swing by the gain error of the inl bench (0.51 % at
worst), so the pair error grows with the pair.

The drawn blocks alone, in their own configurations in the same run, end in SIGNOFF PASS with
DRC, LVS and extraction clean (section Sign-off below). The readout's three planted faults are
caught in the same run: the bottom-plate switch to the summing node drawn a tenth of its width
(switch_bottom_vg), the reference's sinks drawn at a quarter of their width (settling_slow_hot)
and valid ending on the edge that opens phi2 (logic_bench).

The real-number model (model/lucentblock_model.sv) takes its parameters at each corner from
short block runs of the model bench, which then runs six measurements of a reset pass in each
range, under light that takes the held output over more than half of the range, on the
transistors and on the model with the sequencer's RTL driving both.
`make model-parameters` keeps the tt parameters in model/parameters_tt.txt, and `make scene`
runs a 32x32 scene through the model at compression ratio 0.5 and rebuilds it by orthogonal
matching pursuit: 29.4 dB PSNR (doc/scene.rst).

signoff/pending, which CI prints, holds the rows still unmet. The noise row is the one left:
the estimate counts the charge that bottom-plate sampling freezes as kT times each plate
node's capacitance measured in the circuit, and on it the low range reads 276.7 uV at tt, 70 C
against 250 uV. The sampling (168 uV) and the Cf reset (119 uV) follow from Cs and Cf, and the
three attempts on the OTA's held term, one record each in doc/noise_attempts/, found no way
under the row within the power and settling rows, and the locked row names them as out of reach. doc/design_review.rst
keeps the review of the plan and what covers each finding, doc/design_notes.rst the failures
met on the way, doc/recorded_runs.rst the runs outside CI (crossed corners, mismatch) and
doc/run_times.rst what each bench costs.

The datasheet, doc/datasheet.rst, gives the pins, timing, operating conditions and these
results, with curves at tt that `make datasheet-plots` draws into doc/.

## Use

On a fresh machine with the SKY130 kit, ngspice, xschem, Icarus Verilog, Magic, KLayout and
`signoff`, two commands do everything:

    make frame     # builds netlists and logic, runs the whole circuit for two frames at tt
    make check     # the tests beside signoff run on signoff/lucentblock.toml and the six drawn cells' configurations

`make frame` prints the sixteen correlated pairs, each with its expected value (from the line
swings and the seed's patterns) and its error. `make` alone builds the xschem netlists into
build/xschem, the co-simulated sequencer into build/logic and the drawn cells into
build/layout. More targets make runs that are recorded in doc/ and not part of CI:
`make crossed` (the crossed corners), `make frame-mismatch` (the frame bench over ten mismatch
samples at tt), `make model-parameters` (the model's tt parameters), `make scene` (the 32x32
scene through the model) and `make datasheet-plots` (the datasheet's curves). `make flow` runs
the sequencer through the stock OpenROAD flow into build/flow, and `make logic-bench` runs its
Icarus bench, as sign-off does.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine. `signoff run
signoff/lucentblock.toml` runs every bench at every corner and holds each figure to the
specification's locked limits in signoff/lucentblock.limits.toml. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending it ends in
`SIGNOFF OPEN`.

Six cells are drawn in Magic, one script each in layout/ (ota, caparray, branch, feedback,
reference and bias; all but the array and branch share layout/rows.tcl), and `make layout` writes
their GDS into build/layout. Every bench of signoff/lucentblock.toml simulates them from their
extracted layouts (capacitance only), with the sixteen branches as sixteen copies of one. The
wires between blocks keep estimated loads in spice/, and each says so. Each drawn cell has a
configuration of its own that runs Magic's and the kit's KLayout DRC, LVS and extraction and
holds the cell alone to one row. The OTA's and the array's rows are locked. The other four are
the project's own, with limits from the readout's budgets (design notes, Drawing the switches,
reference and bias). In the CI run at 152ac0d every one ends in SIGNOFF PASS:

| Configuration | Row | Limit | Worst figure | Bench |
|---|---|---|---|---|
| signoff/ota.toml | phase margin of the extracted OTA with kit MIM capacitors for Cs and either Cf, the 1 pF load and the feedback cell's output load, in transfer and in the reset loop | 60 deg | 65.4 deg (ff_hot, low range, reset loop) | benches/ota_loop.sp |
| signoff/caparray.toml | (Cf_a + Cf_b) / Cf_a of the extracted array, 20 mismatch samples | 1.98 to 2.02 | 2.0021 to 2.0033 | benches/caparray_ratio.sp |
| signoff/branch.toml | charge one branch takes from the summing node between the Cf reset's opening and valid's fall, line at vref, selected or not | -1.5 to 1.5 fC | -1.26 fC (ff_hot, 70 C) | benches/branch_charge.sp |
| signoff/feedback.toml | charge the Cf reset leaves on the summing node as it opens, either range | -18 to 18 fC | -11.5 fC (ff_hot, 70 C, high range) | benches/feedback_charge.sp |
| signoff/reference.toml | vref's error 125 ns into a transfer of sixteen top plates from 0.4 V under vref | 0.5 mV | 0.064 mV (ss_cold, 70 C) | benches/reference_recovery.sp |
| signoff/bias.toml | time from bias_en rising until the four bias lines stay within 1 mV, from asleep | 625 ns | 593 ns (ss_cold, 0 C) | benches/bias_settle.sp |

The new rows run at the three corners at 0 and 70 C. Two configurations hold a planted layout
fault. In the capacitor array one Cf_b unit is wired to the Cf_a buses, which LVS and the ratio
catch. In the branch the dummy MBOTDUM is drawn 4 um wide like MBOTVG. LVS drops a shorted
dummy and passes it, and branch_charge catches it at -5.30 fC. `make layout-png` draws the
pictures below from the built GDS.

![OTA](doc/ota.png)

![Capacitor array](doc/caparray.png)

![Branch, one of sixteen](doc/branch.png)

![Feedback cell with the output load](doc/feedback.png)

![Reference](doc/reference.png)

![Bias](doc/bias.png)

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pixel, line_sink, reference, bias, ota, caparray, branch, feedback, phases |
| layout/ | Magic Tcl of the drawn cells, and the script that renders a built cell to PNG |
| spice/ | levels above the leaves: pixel_array, integrator, lucentblock, and the d_cosim wrapper of the logic |
| rtl/ | sequencer, lfsr16 and their small cells, SystemVerilog |
| model/ | real-number model of the readout, its harnesses for the model bench and the scene, and the tt parameters (generated by `make model-parameters`) |
| flow/ | the sequencer's design folder for the stock OpenROAD flow, its run script and the timing, antenna and power scripts |
| benches/ | ngspice decks, one per bench, the model bench's block decks (benches/model/), the logic bench and their shared fixtures |
| measure/ | Python post scripts: frame pairs, best-line INL, settling, wake time, the noise of the pair, the model bench, the flow's reports and the scene |
| tests/ | pytest tests of the scripts and of the RTL, planted faults |
| signoff/ | configuration, locked limits and the pending list |
| crossed/ | configuration that adds the crossed corners, for `make crossed` |
| doc/ | datasheet and its plots (doc/plots/ holds their script), design review, design notes, recorded runs, run times, the scene and the layout pictures |
