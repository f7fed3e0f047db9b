model wake: the bias block and the pixel array released from sleep, pixels held in reset

.include spice/pixel_array.sp

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xpixels vdd 0 vbn bias_en pixel_reset vref
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ pixel_array

* the branches' top plates and wires on vref, as in the integrator
cload_vref vref 0 1.6p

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
let vref = v(vref)
let bias_en = v(bias_en)
write wake.raw vref bias_en
.endc
.end
