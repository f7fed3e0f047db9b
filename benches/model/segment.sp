model segment: the first six measurements of a reset pass, woken from sleep, under a light spot

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp
.include benches/logic_fixture.sp

xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p

* host: asleep from the start with start raised, released at 500 ns into WAKE and the reset pass,
* which is cut after its sixth measurement;
* the harness of the model reads these times from the same lines
.param release=500n start_rise=100n start_fall=2u stop=3.55u
vpower_down power_down_src 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
vstart start_src 0 pwl(0 0 {start_rise} 0 {start_rise+2n} {vdd} {start_fall} {vdd} {start_fall+2n} 0)
vrange range_src 0 0

* seed 0x1D2B
vseed0 seed0_src 0 {vdd}
vseed1 seed1_src 0 {vdd}
vseed2 seed2_src 0 0
vseed3 seed3_src 0 {vdd}
vseed4 seed4_src 0 0
vseed5 seed5_src 0 {vdd}
vseed6 seed6_src 0 0
vseed7 seed7_src 0 0
vseed8 seed8_src 0 {vdd}
vseed9 seed9_src 0 0
vseed10 seed10_src 0 {vdd}
vseed11 seed11_src 0 {vdd}
vseed12 seed12_src 0 {vdd}
vseed13 seed13_src 0 0
vseed14 seed14_src 0 0
vseed15 seed15_src 0 0

* light: a spot over row 1, column 2 of the block, up to 2.3 nA, so the brightest line falls
* about 0.2 V by the sixth measurement
iphoto0 diode0 0 0.678n
iphoto1 diode1 0 1.327n
iphoto2 diode2 0 1.733n
iphoto3 diode3 0 1.327n
iphoto4 diode4 0 0.827n
iphoto5 diode5 0 1.733n
iphoto6 diode6 0 2.300n
iphoto7 diode7 0 1.733n
iphoto8 diode8 0 0.678n
iphoto9 diode9 0 1.327n
iphoto10 diode10 0 1.733n
iphoto11 diode11 0 1.327n
iphoto12 diode12 0 0.439n
iphoto13 diode13 0 0.678n
iphoto14 diode14 0 0.827n
iphoto15 diode15 0 0.678n

* pixels start just reset, as in the frame bench (design notes)
.ic v(diode0)={vdd-0.2} v(diode1)={vdd-0.2} v(diode2)={vdd-0.2} v(diode3)={vdd-0.2} v(diode4)={vdd-0.2} v(diode5)={vdd-0.2} v(diode6)={vdd-0.2} v(diode7)={vdd-0.2}
+ v(diode8)={vdd-0.2} v(diode9)={vdd-0.2} v(diode10)={vdd-0.2} v(diode11)={vdd-0.2} v(diode12)={vdd-0.2} v(diode13)={vdd-0.2} v(diode14)={vdd-0.2} v(diode15)={vdd-0.2}

* KLU: the sparse solver's figures in less time (design notes, Sign-off time). The default
* charge tolerance of 1e-14 C lets a transfer lose about 1 fC, 1.2 mV of held output in the low
* range at ff_hot; at 1e-15 the held values stay within 0.2 mV of those at 1e-16 (design notes,
* Model agreement)
.options klu chgtol=1e-15
* steps up to 5 ns between the logic's edges: the held values moved under 0.01 mV at ff_hot
.tran 1n {stop} 0 5n
.control
run
let vout = v(vout)
let valid = v(valid)
let phi1e = v(xdut.xintegrator.phi1e)
let vref = v(xdut.vref)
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
write segment.raw vout valid phi1e vref line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
.endc
.end
