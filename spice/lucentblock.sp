* lucentblock: analog top, pixel array, integrator and bias
.subckt lucentblock vdd vss iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15

xbias vdd vss iref bias_en vbn vbn_cas vbp vbp_cas bias
xpixels vdd vss vbn bias_en pixel_reset vref
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ pixel_array
xintegrator vdd vss vref vout sample transfer range_q vbn vbn_cas vbp vbp_cas
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ integrator

* bias wires across the block
cwire_vbn vbn vss 50f
cwire_vbn_cas vbn_cas vss 50f
cwire_vbp vbp vss 50f
cwire_vbp_cas vbp_cas vss 50f
.ends lucentblock
