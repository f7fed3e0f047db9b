frame: whole circuit, one frame per range, sixteen unequal pixels, a sleep inside each integration

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp
.include benches/logic_fixture.sp

xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p

* host: frame 1 high range, frame 2 low range; each starts from sleep with start pending
* and sleeps again inside its integration, with start raised while asleep
vpower_down power_down_src 0 pwl(0 {vdd} 0.55u {vdd} 0.552u 0
+ 4.6u 0 4.602u {vdd} 5.4u {vdd} 5.402u 0
+ 9.1u 0 9.102u {vdd} 9.45u {vdd} 9.452u 0
+ 13.2u 0 13.202u {vdd} 14.0u {vdd} 14.002u 0)
vstart start_src 0 pwl(0 0 0.4u 0 0.402u {vdd} 1.5u {vdd} 1.502u 0
+ 5.0u 0 5.002u {vdd} 6.5u {vdd} 6.502u 0
+ 9.3u 0 9.302u {vdd} 10.3u {vdd} 10.302u 0
+ 13.6u 0 13.602u {vdd} 15.0u {vdd} 15.002u 0)
vrange range_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u 0)

* seeds: 0xACE1 for frame 1, 0x3C5A for frame 2
vseed0 seed0_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u 0)
vseed1 seed1_src 0 pwl(0 0 9.2u 0 9.202u {vdd})
vseed2 seed2_src 0 pwl(0 0 9.2u 0 9.202u 0)
vseed3 seed3_src 0 pwl(0 0 9.2u 0 9.202u {vdd})
vseed4 seed4_src 0 pwl(0 0 9.2u 0 9.202u {vdd})
vseed5 seed5_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u 0)
vseed6 seed6_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u {vdd})
vseed7 seed7_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u 0)
vseed8 seed8_src 0 pwl(0 0 9.2u 0 9.202u 0)
vseed9 seed9_src 0 pwl(0 0 9.2u 0 9.202u 0)
vseed10 seed10_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u {vdd})
vseed11 seed11_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u {vdd})
vseed12 seed12_src 0 pwl(0 0 9.2u 0 9.202u {vdd})
vseed13 seed13_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u {vdd})
vseed14 seed14_src 0 pwl(0 0 9.2u 0 9.202u 0)
vseed15 seed15_src 0 pwl(0 {vdd} 9.2u {vdd} 9.202u 0)

* photocurrents: sixteen unequal levels up to 0.9 nA, which keep every line inside
* its range at every sample, drift through both passes included
iphoto0 diode0 0 0.0563n
iphoto1 diode1 0 0.4500n
iphoto2 diode2 0 0.8438n
iphoto3 diode3 0 0.3375n
iphoto4 diode4 0 0.7313n
iphoto5 diode5 0 0.2250n
iphoto6 diode6 0 0.6188n
iphoto7 diode7 0 0.1125n
iphoto8 diode8 0 0.5062n
iphoto9 diode9 0 0.9000n
iphoto10 diode10 0 0.3937n
iphoto11 diode11 0 0.7875n
iphoto12 diode12 0 0.2812n
iphoto13 diode13 0 0.6750n
iphoto14 diode14 0 0.1688n
iphoto15 diode15 0 0.5625n

* pixels start just reset: a pixel left dark-saturated at power-up, reset through the
* co-simulated logic, stalls ngspice's time step (see the design notes)
.ic v(diode0)={vdd-0.2} v(diode1)={vdd-0.2} v(diode2)={vdd-0.2} v(diode3)={vdd-0.2} v(diode4)={vdd-0.2} v(diode5)={vdd-0.2} v(diode6)={vdd-0.2} v(diode7)={vdd-0.2}
+ v(diode8)={vdd-0.2} v(diode9)={vdd-0.2} v(diode10)={vdd-0.2} v(diode11)={vdd-0.2} v(diode12)={vdd-0.2} v(diode13)={vdd-0.2} v(diode14)={vdd-0.2} v(diode15)={vdd-0.2}

* KLU: the sparse solver's figures in less time (design notes, Sign-off time); .noise needs the sparse solver
.options klu
.tran 1n 18u
.control
run
let vout = v(vout)
let valid = v(valid)
let busy = v(busy)
let pass = v(pass)
let range_q = v(range_q)
let phi1e = v(xdut.xintegrator.phi1e)
let line0 = v(xdut.line0)
let line1 = v(xdut.line1)
let line2 = v(xdut.line2)
let line3 = v(xdut.line3)
let line4 = v(xdut.line4)
let line5 = v(xdut.line5)
let line6 = v(xdut.line6)
let line7 = v(xdut.line7)
let line8 = v(xdut.line8)
let line9 = v(xdut.line9)
let line10 = v(xdut.line10)
let line11 = v(xdut.line11)
let line12 = v(xdut.line12)
let line13 = v(xdut.line13)
let line14 = v(xdut.line14)
let line15 = v(xdut.line15)
write frame.raw vout valid busy pass range_q phi1e line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
.endc
.end
