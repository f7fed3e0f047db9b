wake: power_down released at the earliest and latest clock phases, into WAKE and into RESUME

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp
.include benches/logic_fixture.sp

* the readout that sleeps, under the sequencer
xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p

* A second readout on the same controls that never sleeps after 50 ns: the value each woken
* transfer should reach. It starts asleep too, so that its pixels' select switches close on
* diodes charged as the other readout's are.
vrail_reference iref_rail_reference 0 {vdd}
iref_reference iref_rail_reference iref_reference 10u
venable_reference enable_reference_src 0 pwl(0 0 50n 0 50.3n {vdd})
renable_reference enable_reference_src bias_en_reference 500
xreference vdd 0 iref_reference bias_en_reference pixel_reset sample transfer range_q vout_reference
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdiode0 rdiode1 rdiode2 rdiode3 rdiode4 rdiode5 rdiode6 rdiode7 rdiode8 rdiode9 rdiode10 rdiode11 rdiode12 rdiode13 rdiode14 rdiode15
+ lucentblock
cadc_reference vout_reference 0 1p

* Asleep from the operating point. The sleeping readout's bias_en is held low until the logic,
* reset awake, has gone to sleep, so the first release finds the analog top as a long sleep
* leaves it and the sequencer as a release after any sleep does.
vforce force 0 pwl(0 1 600n 1 601n 0)
s_force bias_en 0 force 0 bench_switch

* Asleep levels for the short sleeps. The operating point's vref and bias lines are sampled at
* time zero, and while the readout sleeps a switch ties each line to its sample. This stands
* for a sleep long enough that the lines have crept back to their DC levels, which takes
* milliseconds where a line only floats. The switches follow the bench's own power_down and
* force, not bias_en: the extracted bias cell couples the lines' jump back into bias_en, and
* a switch keyed on bias_en chattered there until the step failed.
vsample_op sample_op 0 pwl(0 1 1n 1 1.1n 0)
bhold hold 0 v = (time > 2n && (v(force) > 0.5 || v(power_down_src) > {vdd/2})) ? 1 : 0
xhold_vref xdut.vref sample_op hold asleep_level
xhold_vbn xdut.vbn sample_op hold asleep_level
xhold_vbn_cas xdut.vbn_cas sample_op hold asleep_level
xhold_vbp xdut.vbp sample_op hold asleep_level
xhold_vbp_cas xdut.vbp_cas sample_op hold asleep_level

.subckt asleep_level line sample_op hold
e_sense sensed 0 line 0 1
s_sample sensed level sample_op 0 bench_switch
c_level level 0 1
e_level driven 0 level 0 1
s_hold line driven hold 0 bench_switch
.ends asleep_level
.model bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* Host. Rising clock edges cross half the supply at 63 ns + k 125 ns. Each release comes
* 1 ns before an edge (earliest) or 0.5 ns after one (latest, the synchronizers then wait
* almost a period), with start raised while asleep:
*   812 ns     WAKE, earliest, from idle
*   4938.5 ns  RESUME, latest, asleep in INTEGRATE after the reset pass
*   6313.5 ns  WAKE, latest, asleep in the signal pass, which loses the frame
*   10562 ns   RESUME, earliest, asleep in INTEGRATE after the reset pass
vpower_down power_down_src 0 pwl(0 0 529n 0 531n {vdd} 811n {vdd} 813n 0
+ 4639n 0 4641n {vdd} 4937.5n {vdd} 4939.5n 0
+ 6019n 0 6021n {vdd} 6312.5n {vdd} 6314.5n 0
+ 10259n 0 10261n {vdd} 10561n {vdd} 10563n 0)
vstart start_src 0 pwl(0 0 649n 0 651n {vdd} 1999n {vdd} 2001n 0
+ 4749n 0 4751n {vdd} 5099n {vdd} 5101n 0
+ 6119n 0 6121n {vdd} 7399n {vdd} 7401n 0
+ 10349n 0 10351n {vdd})
* low range, where the feedback factor is smaller
vrange range_src 0 0
* seed 0xACE1
vseed0 seed0_src 0 {vdd}
vseed1 seed1_src 0 0
vseed2 seed2_src 0 0
vseed3 seed3_src 0 0
vseed4 seed4_src 0 0
vseed5 seed5_src 0 {vdd}
vseed6 seed6_src 0 {vdd}
vseed7 seed7_src 0 {vdd}
vseed8 seed8_src 0 0
vseed9 seed9_src 0 0
vseed10 seed10_src 0 {vdd}
vseed11 seed11_src 0 {vdd}
vseed12 seed12_src 0 0
vseed13 seed13_src 0 {vdd}
vseed14 seed14_src 0 0
vseed15 seed15_src 0 {vdd}

* a small steady light, the same on every pixel of both readouts
iphoto0 diode0 0 0.2n
iphoto1 diode1 0 0.2n
iphoto2 diode2 0 0.2n
iphoto3 diode3 0 0.2n
iphoto4 diode4 0 0.2n
iphoto5 diode5 0 0.2n
iphoto6 diode6 0 0.2n
iphoto7 diode7 0 0.2n
iphoto8 diode8 0 0.2n
iphoto9 diode9 0 0.2n
iphoto10 diode10 0 0.2n
iphoto11 diode11 0 0.2n
iphoto12 diode12 0 0.2n
iphoto13 diode13 0 0.2n
iphoto14 diode14 0 0.2n
iphoto15 diode15 0 0.2n
iphoto_reference0 rdiode0 0 0.2n
iphoto_reference1 rdiode1 0 0.2n
iphoto_reference2 rdiode2 0 0.2n
iphoto_reference3 rdiode3 0 0.2n
iphoto_reference4 rdiode4 0 0.2n
iphoto_reference5 rdiode5 0 0.2n
iphoto_reference6 rdiode6 0 0.2n
iphoto_reference7 rdiode7 0 0.2n
iphoto_reference8 rdiode8 0 0.2n
iphoto_reference9 rdiode9 0 0.2n
iphoto_reference10 rdiode10 0 0.2n
iphoto_reference11 rdiode11 0 0.2n
iphoto_reference12 rdiode12 0 0.2n
iphoto_reference13 rdiode13 0 0.2n
iphoto_reference14 rdiode14 0 0.2n
iphoto_reference15 rdiode15 0 0.2n

* pixels start just reset: a pixel left dark-saturated at power-up, reset through the
* co-simulated logic, stalls ngspice's time step (see the design notes)
.ic v(diode0)={vdd-0.2} v(diode1)={vdd-0.2} v(diode2)={vdd-0.2} v(diode3)={vdd-0.2} v(diode4)={vdd-0.2} v(diode5)={vdd-0.2} v(diode6)={vdd-0.2} v(diode7)={vdd-0.2}
+ v(diode8)={vdd-0.2} v(diode9)={vdd-0.2} v(diode10)={vdd-0.2} v(diode11)={vdd-0.2} v(diode12)={vdd-0.2} v(diode13)={vdd-0.2} v(diode14)={vdd-0.2} v(diode15)={vdd-0.2}
+ v(rdiode0)={vdd-0.2} v(rdiode1)={vdd-0.2} v(rdiode2)={vdd-0.2} v(rdiode3)={vdd-0.2} v(rdiode4)={vdd-0.2} v(rdiode5)={vdd-0.2} v(rdiode6)={vdd-0.2} v(rdiode7)={vdd-0.2}
+ v(rdiode8)={vdd-0.2} v(rdiode9)={vdd-0.2} v(rdiode10)={vdd-0.2} v(rdiode11)={vdd-0.2} v(rdiode12)={vdd-0.2} v(rdiode13)={vdd-0.2} v(rdiode14)={vdd-0.2} v(rdiode15)={vdd-0.2}

* KLU: the sparse solver's figures in less time (design notes, Sign-off time). The default
* chgtol moves a held value in the low range by about 1 mV.
.options klu chgtol=1e-15
.tran 1n 11.46u 0 5n
.control
run
let vout = v(vout)
let vout_reference = v(vout_reference)
let transfer = v(transfer)
let power_down = v(power_down)
let busy = v(busy)
let phi1e = v(xdut.xintegrator.phi1e)
let vref = v(xdut.vref)
let vref_reference = v(xreference.vref)
write wake.raw vout vout_reference transfer power_down busy phi1e vref vref_reference
.endc
.end
