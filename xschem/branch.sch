v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=line}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vref}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vg}
C {iopin.sym} -300 0 0 0 {name=p6 lab=top}
C {iopin.sym} -300 20 0 0 {name=p7 lab=bottom}
C {ipin.sym} -300 40 0 0 {name=p8 lab=sel}
C {ipin.sym} -300 60 0 0 {name=p9 lab=phi1}
C {ipin.sym} -300 80 0 0 {name=p10 lab=phi1_b}
C {ipin.sym} -300 100 0 0 {name=p11 lab=phi1e_b}
C {ipin.sym} -300 120 0 0 {name=p12 lab=phi2}
C {ipin.sym} -300 140 0 0 {name=p13 lab=phi2_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSINA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=sample_b}
C {lab_pin.sym} -20 0 0 0 {name=p15 lab=phi1}
C {lab_pin.sym} 20 -30 0 1 {name=p16 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p17 lab=vdd}
T {sample gate: phi1 and select} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPSINB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p18 lab=sample_b}
C {lab_pin.sym} 380 0 0 0 {name=p19 lab=sel}
C {lab_pin.sym} 420 -30 0 1 {name=p20 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=p21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNSINA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p22 lab=sample_b}
C {lab_pin.sym} 780 0 0 0 {name=p23 lab=phi1}
C {lab_pin.sym} 820 30 0 1 {name=p24 lab=sin_mid}
C {lab_pin.sym} 820 0 0 1 {name=p25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNSINB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p26 lab=sin_mid}
C {lab_pin.sym} 1180 0 0 0 {name=p27 lab=sel}
C {lab_pin.sym} 1220 30 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPSIN L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=p30 lab=sample_en}
C {lab_pin.sym} 1580 0 0 0 {name=p31 lab=sample_b}
C {lab_pin.sym} 1620 -30 0 1 {name=p32 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=p33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNSIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p34 lab=sample_en}
C {lab_pin.sym} 1980 0 0 0 {name=p35 lab=sample_b}
C {lab_pin.sym} 2020 30 0 1 {name=p36 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPUNSELA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p38 lab=unsel_mid}
C {lab_pin.sym} -20 260 0 0 {name=p39 lab=phi1_b}
C {lab_pin.sym} 20 230 0 1 {name=p40 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=p41 lab=vdd}
T {phi1 with select low} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPUNSELB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=p42 lab=unselected}
C {lab_pin.sym} 380 260 0 0 {name=p43 lab=sel}
C {lab_pin.sym} 420 230 0 1 {name=p44 lab=unsel_mid}
C {lab_pin.sym} 420 260 0 1 {name=p45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MNUNSELA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=p46 lab=unselected}
C {lab_pin.sym} 780 260 0 0 {name=p47 lab=phi1_b}
C {lab_pin.sym} 820 290 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=p49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNUNSELB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=p50 lab=unselected}
C {lab_pin.sym} 1180 260 0 0 {name=p51 lab=sel}
C {lab_pin.sym} 1220 290 0 1 {name=p52 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=p53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MPTREFA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=p54 lab=tref_mid}
C {lab_pin.sym} 1580 260 0 0 {name=p55 lab=phi2}
C {lab_pin.sym} 1620 230 0 1 {name=p56 lab=vdd}
C {lab_pin.sym} 1620 260 0 1 {name=p57 lab=vdd}
T {top plate to vref in phi2, or in phi1 when not selected} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MPTREFB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=p58 lab=top_ref_b}
C {lab_pin.sym} 1980 260 0 0 {name=p59 lab=unselected}
C {lab_pin.sym} 2020 230 0 1 {name=p60 lab=tref_mid}
C {lab_pin.sym} 2020 260 0 1 {name=p61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNTREFA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p62 lab=top_ref_b}
C {lab_pin.sym} -20 520 0 0 {name=p63 lab=phi2}
C {lab_pin.sym} 20 550 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=p65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNTREFB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p66 lab=top_ref_b}
C {lab_pin.sym} 380 520 0 0 {name=p67 lab=unselected}
C {lab_pin.sym} 420 550 0 1 {name=p68 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=p69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MTOPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=p70 lab=top}
C {lab_pin.sym} 780 520 0 0 {name=p71 lab=sample_en}
C {lab_pin.sym} 820 550 0 1 {name=p72 lab=line}
C {lab_pin.sym} 820 520 0 1 {name=p73 lab=vss}
T {line switch, transmission gate: line moves 0.45 to 1 V} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=MTOPP L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=p74 lab=top}
C {lab_pin.sym} 1180 520 0 0 {name=p75 lab=sample_b}
C {lab_pin.sym} 1220 490 0 1 {name=p76 lab=line}
C {lab_pin.sym} 1220 520 0 1 {name=p77 lab=vdd}
T {lvt half: carries the line near vref, where the nfet is weak} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=MTOPREF L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=p78 lab=top}
C {lab_pin.sym} 1580 520 0 0 {name=p79 lab=top_ref_b}
C {lab_pin.sym} 1620 490 0 1 {name=p80 lab=vref}
C {lab_pin.sym} 1620 520 0 1 {name=p81 lab=vref}
T {switches at vref: pfet lvt, well on vref for 0.25 V more overdrive; 2.5 kOhm at tt, 5.5 kOhm at ss, 1.62 V, 0 C} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 520 0 0 {name=MBOTREF L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=p82 lab=bottom}
C {lab_pin.sym} 1980 520 0 0 {name=p83 lab=phi1e_b}
C {lab_pin.sym} 2020 490 0 1 {name=p84 lab=vref}
C {lab_pin.sym} 2020 520 0 1 {name=p85 lab=vref}
T {bottom plate to vref in phi1e; opens first} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MBOTVG L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=p86 lab=bottom}
C {lab_pin.sym} -20 780 0 0 {name=p87 lab=phi2_b}
C {lab_pin.sym} 20 750 0 1 {name=p88 lab=vg}
C {lab_pin.sym} 20 780 0 1 {name=p89 lab=vref}
T {bottom plate to vg in phi2; well on vref, which vg follows} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 780 0 0 {name=MBOTDUM L=0.35 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=p90 lab=bottom}
C {lab_pin.sym} 380 780 0 0 {name=p91 lab=phi2}
C {lab_pin.sym} 420 750 0 1 {name=p92 lab=bottom}
C {lab_pin.sym} 420 780 0 1 {name=p93 lab=vref}
T {dummy, shorted on bottom: turned off as phi2 rises, it returns the channel charge that MBOTVG takes from the summing node. 2.5 um, not 4, because MBOTREF and the Cf reset already inject about a quarter of that charge the other way: at ff_hot, low range, 2 um left +32 mV on vout and 4 um -85 mV} 440 820 0 0 0.2 0.2 {}
