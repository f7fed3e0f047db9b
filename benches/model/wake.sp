model wake: the analog top released from sleep, pixels held in reset

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u

* the whole analog top, so that vref carries the integrator's own load; phases idle, nothing selected
xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p
rsample sample 0 500
rtransfer transfer 0 500
rrange range_q 0 500
rselect0 sel0 0 500
rselect1 sel1 0 500
rselect2 sel2 0 500
rselect3 sel3 0 500
rselect4 sel4 0 500
rselect5 sel5 0 500
rselect6 sel6 0 500
rselect7 sel7 0 500
rselect8 sel8 0 500
rselect9 sel9 0 500
rselect10 sel10 0 500
rselect11 sel11 0 500
rselect12 sel12 0 500
rselect13 sel13 0 500
rselect14 sel14 0 500
rselect15 sel15 0 500

* asleep from the operating point, released at 100 ns
.param release=100n edge=0.3n
venable enable_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
renable enable_src bias_en 500
vreset reset_src 0 {vdd}
rreset reset_src pixel_reset 500
iphoto0 diode0 0 1n
iphoto1 diode1 0 1n
iphoto2 diode2 0 1n
iphoto3 diode3 0 1n
iphoto4 diode4 0 1n
iphoto5 diode5 0 1n
iphoto6 diode6 0 1n
iphoto7 diode7 0 1n
iphoto8 diode8 0 1n
iphoto9 diode9 0 1n
iphoto10 diode10 0 1n
iphoto11 diode11 0 1n
iphoto12 diode12 0 1n
iphoto13 diode13 0 1n
iphoto14 diode14 0 1n
iphoto15 diode15 0 1n

* KLU: the sparse solver's figures in less time (design notes, Sign-off time)
.options klu
.tran 1n 1.2u
.control
run
let vref = v(xdut.vref)
let bias_en = v(bias_en)
write wake.raw vref bias_en
.endc
.end
