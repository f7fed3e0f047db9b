* analog top, sequencer and run of the model bench's segments

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp
.include benches/logic_fixture.sp

xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p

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
