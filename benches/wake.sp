wake: power_down released with start pending, into WAKE and into RESUME, on the whole analog top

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

* a second readout on the same controls that never sleeps: the value each woken transfer
* should reach
vrail_reference iref_rail_reference 0 {vdd}
iref_reference iref_rail_reference iref_reference 10u
venable_reference enable_reference_src 0 {vdd}
renable_reference enable_reference_src bias_en_reference 500
xreference vdd 0 iref_reference bias_en_reference pixel_reset sample transfer range_q vout_reference
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdiode0 rdiode1 rdiode2 rdiode3 rdiode4 rdiode5 rdiode6 rdiode7 rdiode8 rdiode9 rdiode10 rdiode11 rdiode12 rdiode13 rdiode14 rdiode15
+ lucentblock
cadc_reference vout_reference 0 1p

* host: out of reset awake (its synchronizer done), asleep 2.6 us with start pending, into WAKE
* and the reset pass; asleep 2.6 us again inside INTEGRATE with start pending, into RESUME and
* the first three transfers of the signal pass
vpower_down power_down_src 0 pwl(0 0 0.8u 0 0.802u {vdd} 3.4u {vdd} 3.402u 0
+ 7.2u 0 7.202u {vdd} 9.8u {vdd} 9.802u 0)
vstart start_src 0 pwl(0 0 1.0u 0 1.002u {vdd} 4.0u {vdd} 4.002u 0
+ 7.4u 0 7.402u {vdd} 10.4u {vdd} 10.402u 0)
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

* KLU: the sparse solver's figures in less time (design notes, Sign-off time); .noise needs the sparse solver
.options klu
* steps up to 5 ns between the logic's edges: the wake figure was the same as at 1 ns (787.66 ns
* at tt) in about three quarters of the time
.tran 1n 11.4u 0 5n
.control
run
let vout = v(vout)
let vout_reference = v(vout_reference)
let transfer = v(transfer)
let power_down = v(power_down)
write wake.raw vout vout_reference transfer power_down
.endc
.end
