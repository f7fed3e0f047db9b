* pixel_array: sixteen pixels with their line sinks, the replica reference and wire loads
.subckt pixel_array vdd vss vbn bias_en pixel_reset vref
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15

* row drivers
* reset_b is the pixel_reset complement; select_b goes low whenever the bias is on
xdrvreset_p reset_b pixel_reset vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvreset_n reset_b pixel_reset vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvselect_p select_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvselect_n select_b bias_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pixels and line sinks
xpixel0 vdd vss diode0 reset_b select_b line0 pixel
xpixel1 vdd vss diode1 reset_b select_b line1 pixel
xpixel2 vdd vss diode2 reset_b select_b line2 pixel
xpixel3 vdd vss diode3 reset_b select_b line3 pixel
xpixel4 vdd vss diode4 reset_b select_b line4 pixel
xpixel5 vdd vss diode5 reset_b select_b line5 pixel
xpixel6 vdd vss diode6 reset_b select_b line6 pixel
xpixel7 vdd vss diode7 reset_b select_b line7 pixel
xpixel8 vdd vss diode8 reset_b select_b line8 pixel
xpixel9 vdd vss diode9 reset_b select_b line9 pixel
xpixel10 vdd vss diode10 reset_b select_b line10 pixel
xpixel11 vdd vss diode11 reset_b select_b line11 pixel
xpixel12 vdd vss diode12 reset_b select_b line12 pixel
xpixel13 vdd vss diode13 reset_b select_b line13 pixel
xpixel14 vdd vss diode14 reset_b select_b line14 pixel
xpixel15 vdd vss diode15 reset_b select_b line15 pixel
xsink0 line0 vbn vss line_sink
xsink1 line1 vbn vss line_sink
xsink2 line2 vbn vss line_sink
xsink3 line3 vbn vss line_sink
xsink4 line4 vbn vss line_sink
xsink5 line5 vbn vss line_sink
xsink6 line6 vbn vss line_sink
xsink7 line7 vbn vss line_sink
xsink8 line8 vbn vss line_sink
xsink9 line9 vbn vss line_sink
xsink10 line10 vbn vss line_sink
xsink11 line11 vbn vss line_sink
xsink12 line12 vbn vss line_sink
xsink13 line13 vbn vss line_sink
xsink14 line14 vbn vss line_sink
xsink15 line15 vbn vss line_sink

xreference vdd vss vbn vref reference

* wire loads, estimated: 40 fF a line to the integrator, 60 fF on the reset and select rows
cwire_line0 line0 vss 40f
cwire_line1 line1 vss 40f
cwire_line2 line2 vss 40f
cwire_line3 line3 vss 40f
cwire_line4 line4 vss 40f
cwire_line5 line5 vss 40f
cwire_line6 line6 vss 40f
cwire_line7 line7 vss 40f
cwire_line8 line8 vss 40f
cwire_line9 line9 vss 40f
cwire_line10 line10 vss 40f
cwire_line11 line11 vss 40f
cwire_line12 line12 vss 40f
cwire_line13 line13 vss 40f
cwire_line14 line14 vss 40f
cwire_line15 line15 vss 40f
cwire_reset reset_b vss 60f
cwire_select select_b vss 60f
cwire_vref vref vss 100f
.ends pixel_array
