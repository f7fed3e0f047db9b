* integrator with its bias and reference, lines behind a source resistance
.include spice/integrator.sp

* supplies and reference current
vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u

xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xreference vdd 0 vbn vref reference
xint vdd 0 vref vout sample transfer range_q vbn vbn_cas vbp vbp_cas
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ integrator
cadc vout 0 1p

* control inputs, through a logic cell's drive
venable enable_src 0 {vdd}
renable enable_src bias_en 500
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

* lines: one source behind each follower's output resistance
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
