v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=bias_en}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vbn_cas}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vbp}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vbp_cas}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=bias_en}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=sleep}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {sleep is the inverse of bias_en} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=sleep}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=bias_en}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MSWN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=iref}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=bias_en}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=vss}
T {opens the vbn diode from iref asleep} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDNA L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vss}
T {vbn diode, two separate 2/2 units at 5 uA each. nf=2 would bin on the total width and give 5.4 uA per unit} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MDNB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MCLI L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 2380 300 0 0 {name=l30 lab=sleep}
C {lab_pin.sym} 2420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l32 lab=vss}
T {iref and vbn to vss asleep} 2460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCLN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=sleep}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSP1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l37 lab=sink_p}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1220 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l40 lab=vss}
T {four 2/2 units from vbn: 20 uA into the vbp diode} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MSP2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l41 lab=sink_p}
C {lab_pin.sym} 2380 600 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 2420 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSP3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l45 lab=sink_p}
C {lab_pin.sym} -20 900 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 20 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSP4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l49 lab=sink_p}
C {lab_pin.sym} 1180 900 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1220 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MSWP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l53 lab=sink_p}
C {lab_pin.sym} 2380 900 0 0 {name=l54 lab=bias_en}
C {lab_pin.sym} 2420 930 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 2420 900 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MDP L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=vbp}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=vdd}
T {vbp diode, same 4 um fingers as the folding sources (ratio 10)} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MCLP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l62 lab=bias_en}
C {lab_pin.sym} 1220 1230 0 1 {name=l63 lab=vbp}
C {lab_pin.sym} 1220 1200 0 1 {name=l64 lab=vdd}
T {vbp and vbp_cas to vdd asleep, so the pfet diodes carry nothing} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MSPC1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l65 lab=sink_pc}
C {lab_pin.sym} 2380 1200 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 2420 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l68 lab=vss}
T {four 2/2 units: 20 uA into the vbp_cas diode} 2460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSPC2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l69 lab=sink_pc}
C {lab_pin.sym} -20 1500 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 20 1530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MSPC3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l73 lab=sink_pc}
C {lab_pin.sym} 1180 1500 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1220 1530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MSPC4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l77 lab=sink_pc}
C {lab_pin.sym} 2380 1500 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 2420 1530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MSWPC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l81 lab=sink_pc}
C {lab_pin.sym} -20 1800 0 0 {name=l82 lab=bias_en}
C {lab_pin.sym} 20 1830 0 1 {name=l83 lab=vbp_cas}
C {lab_pin.sym} 20 1800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MDPC L=0.52 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l86 lab=vbp_cas}
C {lab_pin.sym} 1220 1830 0 1 {name=l87 lab=vbp_cas}
C {lab_pin.sym} 1220 1800 0 1 {name=l88 lab=vdd}
T {lvt diode at 20 uA/um sets the folding source Vsd near 0.34 V} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MCLPC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l90 lab=bias_en}
C {lab_pin.sym} 2420 1830 0 1 {name=l91 lab=vbp_cas}
C {lab_pin.sym} 2420 1800 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MSWNC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l94 lab=sleep}
C {lab_pin.sym} 20 2130 0 1 {name=l95 lab=src_nc}
C {lab_pin.sym} 20 2100 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MSNC L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l97 lab=src_nc}
C {lab_pin.sym} 1180 2100 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 1220 2130 0 1 {name=l99 lab=vbn_cas}
C {lab_pin.sym} 1220 2100 0 1 {name=l100 lab=vdd}
T {about 8 uA from vbp into the vbn_cas diode} 1260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=MDNC L=2.71 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l101 lab=vbn_cas}
C {lab_pin.sym} 2380 2100 0 0 {name=l102 lab=vbn_cas}
C {lab_pin.sym} 2420 2130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2420 2100 0 1 {name=l104 lab=vss}
T {long diode sets the mirror Vds near 0.21 V} 2460 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MCLNC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l105 lab=vbn_cas}
C {lab_pin.sym} -20 2400 0 0 {name=l106 lab=sleep}
C {lab_pin.sym} 20 2430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MDLP L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l110 lab=sleep}
C {lab_pin.sym} 1220 2430 0 1 {name=l111 lab=wake_timer}
C {lab_pin.sym} 1220 2400 0 1 {name=l112 lab=vdd}
T {wake timer: weak pull-up charges the gate capacitor} 1260 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MDLN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l113 lab=wake_timer}
C {lab_pin.sym} 2380 2400 0 0 {name=l114 lab=sleep}
C {lab_pin.sym} 2420 2430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MDLC L=4 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l117 lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l118 lab=wake_timer}
C {lab_pin.sym} 20 2730 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l120 lab=vss}
T {timer capacitor, three 4/4 gates: one gate ended the boost before vbn and its 6 pF filter were halfway up} 60 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MBA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l122 lab=sleep}
C {lab_pin.sym} 1220 2730 0 1 {name=l123 lab=boost_src}
C {lab_pin.sym} 1220 2700 0 1 {name=l124 lab=vdd}
T {boost is off asleep} 1260 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=MBB L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l125 lab=boost_src}
C {lab_pin.sym} 2380 2700 0 0 {name=l126 lab=wake_timer}
C {lab_pin.sym} 2420 2730 0 1 {name=l127 lab=vbn}
C {lab_pin.sym} 2420 2700 0 1 {name=l128 lab=vdd}
T {boost charges vbn until the timer rises. W=4 lands vbn within 2 mV of its level at ff_hot; at ss_cold it stops about 0.2 V short and the diodes finish. Wider overshoots at ff_hot} 2460 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MDECAPN L=10 W=24 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l129 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 20 3030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l132 lab=vss}
T {vbn filter, 3 x 240 um2 MOS capacitor, about 6 pF: narrows the diodes' noise that every sink shares} 60 3040 0 0 0.2 0.2 {}
