wake: power_down released with start pending, into WAKE and into RESUME

.include spice/integrator.sp
.include benches/logic_fixture.sp

* integrator with its bias and reference; fixed lines make both passes of a frame equal
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xreference vdd 0 vbn vref reference
xint vdd 0 vref vout sample transfer range_q vbn vbn_cas vbp vbp_cas
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ integrator
cadc vout 0 1p
vline line_src 0 {vdd-1.0}
rline0 line_src line0 10k
rline1 line_src line1 10k
rline2 line_src line2 10k
rline3 line_src line3 10k
rline4 line_src line4 10k
rline5 line_src line5 10k
rline6 line_src line6 10k
rline7 line_src line7 10k
rline8 line_src line8 10k
rline9 line_src line9 10k
rline10 line_src line10 10k
rline11 line_src line11 10k
rline12 line_src line12 10k
rline13 line_src line13 10k
rline14 line_src line14 10k
rline15 line_src line15 10k

* the logic leaves reset awake, then sleeps 2.6 us before each wake
* frame 1 wakes into WAKE; its signal pass is the reference
* frame 2 runs its reset pass awake, then sleeps inside INTEGRATE and wakes into RESUME
vpower_down power_down_src 0 pwl(0 0 1.0u 0 1.002u {vdd} 3.6u {vdd} 3.602u 0
+ 15.0u 0 15.002u {vdd} 17.6u {vdd} 17.602u 0)
vstart start_src 0 pwl(0 0 1.2u 0 1.202u {vdd} 4.6u {vdd} 4.602u 0
+ 7.6u 0 7.602u {vdd} 8.1u {vdd} 8.102u 0
+ 11.0u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0
+ 15.5u 0 15.502u {vdd} 19.0u {vdd} 19.002u 0)
* low range, where the feedback factor is smaller
vrange range_src 0 0
* seed 0xACE1 in every frame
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

.tran 1n 21.5u
.control
run
let vout = v(vout)
let transfer = v(transfer)
let pass = v(pass)
let busy = v(busy)
let power_down = v(power_down)
write wake.raw vout transfer pass busy power_down
.endc
.end
