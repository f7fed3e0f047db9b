* integrator: charge-summing switched-capacitor stage with its phase generator and OTA
.subckt integrator vdd vss vref vout sample transfer range_q vbn vbn_cas vbp vbp_cas
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15

xphases vdd vss sample transfer phi1 phi1_b phi1e phi1e_b phi2 phi2_b phases

* branches
xbranch0 vdd vss line0 vref vg top0 bottom0 sel0 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch1 vdd vss line1 vref vg top1 bottom1 sel1 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch2 vdd vss line2 vref vg top2 bottom2 sel2 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch3 vdd vss line3 vref vg top3 bottom3 sel3 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch4 vdd vss line4 vref vg top4 bottom4 sel4 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch5 vdd vss line5 vref vg top5 bottom5 sel5 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch6 vdd vss line6 vref vg top6 bottom6 sel6 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch7 vdd vss line7 vref vg top7 bottom7 sel7 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch8 vdd vss line8 vref vg top8 bottom8 sel8 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch9 vdd vss line9 vref vg top9 bottom9 sel9 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch10 vdd vss line10 vref vg top10 bottom10 sel10 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch11 vdd vss line11 vref vg top11 bottom11 sel11 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch12 vdd vss line12 vref vg top12 bottom12 sel12 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch13 vdd vss line13 vref vg top13 bottom13 sel13 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch14 vdd vss line14 vref vg top14 bottom14 sel14 phi1 phi1_b phi1e_b phi2 phi2_b branch
xbranch15 vdd vss line15 vref vg top15 bottom15 sel15 phi1 phi1_b phi1e_b phi2 phi2_b branch

xcaps
+ top0 bottom0 top1 bottom1 top2 bottom2 top3 bottom3 top4 bottom4 top5 bottom5 top6 bottom6 top7 bottom7
+ top8 bottom8 top9 bottom9 top10 bottom10 top11 bottom11 top12 bottom12 top13 bottom13 top14 bottom14 top15 bottom15
+ vg vout cfb_vg cfb_out vss caparray

xfeedback vdd vss vg vout vref phi1 phi1_b range_q cfb_vg cfb_out feedback
* loop probe: a zero-volt source where the loop bench breaks the loop at the OTA input
vloop vg ota_in 0
xota vdd vss vref ota_in vout vbn vbn_cas vbp vbp_cas ota

* Wire loads between blocks, estimated. The drawn cells bring their own from extraction, the
* branches' vg and phase buses among them (eight branches abut in each of two rows). Left are
* the runs from the two rows to the OTA and feedback cell, and from the phase generator.
cwire_vg vg vss 30f
cwire_vout vout vss 50f
cwire_phi1 phi1 vss 30f
cwire_phi1_b phi1_b vss 30f
cwire_phi1e_b phi1e_b vss 30f
cwire_phi2 phi2 vss 30f
cwire_phi2_b phi2_b vss 30f
cwire_top0 top0 vss 5f
cwire_top1 top1 vss 5f
cwire_top2 top2 vss 5f
cwire_top3 top3 vss 5f
cwire_top4 top4 vss 5f
cwire_top5 top5 vss 5f
cwire_top6 top6 vss 5f
cwire_top7 top7 vss 5f
cwire_top8 top8 vss 5f
cwire_top9 top9 vss 5f
cwire_top10 top10 vss 5f
cwire_top11 top11 vss 5f
cwire_top12 top12 vss 5f
cwire_top13 top13 vss 5f
cwire_top14 top14 vss 5f
cwire_top15 top15 vss 5f
.ends integrator
