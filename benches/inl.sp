inl: linearity over full scale, all sixteen pixels selected and lit alike

.include spice/pixel_array.sp
.include spice/integrator.sp

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xpixels vdd 0 vbn bias_en pixel_reset vref
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ pixel_array
xint vdd 0 vref vout sample transfer range_q vbn vbn_cas vbp vbp_cas
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ integrator
cadc vout 0 1p

* timing: a 250 ns pixel reset ending at 0.5 us, then 20 measurements of 375 ns
.param period=125n edge=0.3n reset_end=0.5u start={reset_end+period} slot={3*period} count=20
venable enable_src 0 {vdd}
renable enable_src bias_en 500
vreset reset_src 0 pwl(0 0 {reset_end-2*period} 0 {reset_end-2*period+edge} {vdd} {reset_end} {vdd} {reset_end+edge} 0)
rreset reset_src pixel_reset 500
vsample sample_src 0 pulse(0 {vdd} {start} {edge} {edge} {period-edge} {slot})
vtransfer transfer_src 0 pulse(0 {vdd} {start+period} {edge} {edge} {2*period-edge} {slot})
rsample sample_src sample 500
rtransfer transfer_src transfer 500
vrange range_src 0 {vdd*range_high}
rrange range_src range_q 500
vselect select_src 0 {vdd}
rselect0 select_src sel0 500
rselect1 select_src sel1 500
rselect2 select_src sel2 500
rselect3 select_src sel3 500
rselect4 select_src sel4 500
rselect5 select_src sel5 500
rselect6 select_src sel6 500
rselect7 select_src sel7 500
rselect8 select_src sel8 500
rselect9 select_src sel9 500
rselect10 select_src sel10 500
rselect11 select_src sel11 500
rselect12 select_src sel12 500
rselect13 select_src sel13 500
rselect14 select_src sel14 500
rselect15 select_src sel15 500

* ADC sampling marker: high from the start of hold to mid-hold, as valid
vvalid valid 0 pulse(0 {vdd} {start+2*period} {edge} {edge} {period/2-edge} {slot})

* photocurrent: the lines fall through about full scale in 20 measurements
.param photo={0.75n+0.75n*range_high}
iphoto0 diode0 0 {photo}
iphoto1 diode1 0 {photo}
iphoto2 diode2 0 {photo}
iphoto3 diode3 0 {photo}
iphoto4 diode4 0 {photo}
iphoto5 diode5 0 {photo}
iphoto6 diode6 0 {photo}
iphoto7 diode7 0 {photo}
iphoto8 diode8 0 {photo}
iphoto9 diode9 0 {photo}
iphoto10 diode10 0 {photo}
iphoto11 diode11 0 {photo}
iphoto12 diode12 0 {photo}
iphoto13 diode13 0 {photo}
iphoto14 diode14 0 {photo}
iphoto15 diode15 0 {photo}

* KLU: the sparse solver's figures in less time (design notes, Sign-off time); .noise needs the sparse solver
.options klu
.tran 1n {start+count*slot}
.control
run
let vout = v(vout)
let valid = v(valid)
let phi1e = v(xint.phi1e)
let line0 = v(line0)
let line1 = v(line1)
let line2 = v(line2)
let line3 = v(line3)
let line4 = v(line4)
let line5 = v(line5)
let line6 = v(line6)
let line7 = v(line7)
let line8 = v(line8)
let line9 = v(line9)
let line10 = v(line10)
let line11 = v(line11)
let line12 = v(line12)
let line13 = v(line13)
let line14 = v(line14)
let line15 = v(line15)
write inl.raw vout valid phi1e line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
.endc
.end
