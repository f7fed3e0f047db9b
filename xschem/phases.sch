v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=sample}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=transfer}
C {opin.sym} -300 -20 0 0 {name=p5 lab=phi1}
C {opin.sym} -300 0 0 0 {name=p6 lab=phi1_b}
C {opin.sym} -300 20 0 0 {name=p7 lab=phi1e}
C {opin.sym} -300 40 0 0 {name=p8 lab=phi1e_b}
C {opin.sym} -300 60 0 0 {name=p9 lab=phi2}
C {opin.sym} -300 80 0 0 {name=p10 lab=phi2_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSAMPLE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=sample_n}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=sample}
C {lab_pin.sym} 20 -30 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vdd}
T {input buffers} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNSAMPLE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p15 lab=sample_n}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=sample}
C {lab_pin.sym} 420 30 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPSAMPLEB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p19 lab=sample_i}
C {lab_pin.sym} 780 0 0 0 {name=p20 lab=sample_n}
C {lab_pin.sym} 820 -30 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=p22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNSAMPLEB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p23 lab=sample_i}
C {lab_pin.sym} 1180 0 0 0 {name=p24 lab=sample_n}
C {lab_pin.sym} 1220 30 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPTRANSFER L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=p27 lab=transfer_n}
C {lab_pin.sym} 1580 0 0 0 {name=p28 lab=transfer}
C {lab_pin.sym} 1620 -30 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=p30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNTRANSFER L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p31 lab=transfer_n}
C {lab_pin.sym} 1980 0 0 0 {name=p32 lab=transfer}
C {lab_pin.sym} 2020 30 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPF1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=p35 lab=phi2_off_n}
C {lab_pin.sym} 2380 0 0 0 {name=p36 lab=phi2_b}
C {lab_pin.sym} 2420 -30 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=p38 lab=vdd}
T {phi2 off, delayed: the gap before phi1e} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNF1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=p39 lab=phi2_off_n}
C {lab_pin.sym} 2780 0 0 0 {name=p40 lab=phi2_b}
C {lab_pin.sym} 2820 30 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=p42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPF2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p43 lab=phi2_off}
C {lab_pin.sym} -20 260 0 0 {name=p44 lab=phi2_off_n}
C {lab_pin.sym} 20 230 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=p46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MNF2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=p47 lab=phi2_off}
C {lab_pin.sym} 380 260 0 0 {name=p48 lab=phi2_off_n}
C {lab_pin.sym} 420 290 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=p50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MPEA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=p51 lab=early_n}
C {lab_pin.sym} 780 260 0 0 {name=p52 lab=sample_i}
C {lab_pin.sym} 820 230 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=p54 lab=vdd}
T {phi1e: sample, only once phi2 is off} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPEB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=p55 lab=early_n}
C {lab_pin.sym} 1180 260 0 0 {name=p56 lab=phi2_off}
C {lab_pin.sym} 1220 230 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=p58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MNEA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=p59 lab=early_n}
C {lab_pin.sym} 1580 260 0 0 {name=p60 lab=sample_i}
C {lab_pin.sym} 1620 290 0 1 {name=p61 lab=e_mid}
C {lab_pin.sym} 1620 260 0 1 {name=p62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MNEB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=p63 lab=e_mid}
C {lab_pin.sym} 1980 260 0 0 {name=p64 lab=phi2_off}
C {lab_pin.sym} 2020 290 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=p66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=MPE1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=p67 lab=early_1}
C {lab_pin.sym} 2380 260 0 0 {name=p68 lab=early_n}
C {lab_pin.sym} 2420 230 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} 2420 260 0 1 {name=p70 lab=vdd}
T {phi1 fall delay: long-L inverters} 2440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 260 0 0 {name=MNE1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=p71 lab=early_1}
C {lab_pin.sym} 2780 260 0 0 {name=p72 lab=early_n}
C {lab_pin.sym} 2820 290 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 2820 260 0 1 {name=p74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPE2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p75 lab=early_2}
C {lab_pin.sym} -20 520 0 0 {name=p76 lab=early_1}
C {lab_pin.sym} 20 490 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=p78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNE2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p79 lab=early_2}
C {lab_pin.sym} 380 520 0 0 {name=p80 lab=early_1}
C {lab_pin.sym} 420 550 0 1 {name=p81 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=p82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=MPE3 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=p83 lab=early_3}
C {lab_pin.sym} 780 520 0 0 {name=p84 lab=early_2}
C {lab_pin.sym} 820 490 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 820 520 0 1 {name=p86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MNE3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=p87 lab=early_3}
C {lab_pin.sym} 1180 520 0 0 {name=p88 lab=early_2}
C {lab_pin.sym} 1220 550 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=p90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=MPE4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=p91 lab=early_4}
C {lab_pin.sym} 1580 520 0 0 {name=p92 lab=early_3}
C {lab_pin.sym} 1620 490 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 1620 520 0 1 {name=p94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MNE4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=p95 lab=early_4}
C {lab_pin.sym} 1980 520 0 0 {name=p96 lab=early_3}
C {lab_pin.sym} 2020 550 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=p98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 520 0 0 {name=MPP1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=p99 lab=late}
C {lab_pin.sym} 2380 520 0 0 {name=p100 lab=early_n}
C {lab_pin.sym} 2420 490 0 1 {name=p101 lab=vdd}
C {lab_pin.sym} 2420 520 0 1 {name=p102 lab=vdd}
T {phi1 = phi1e or its delayed copy} 2440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 520 0 0 {name=MPP1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=p103 lab=late}
C {lab_pin.sym} 2780 520 0 0 {name=p104 lab=early_4}
C {lab_pin.sym} 2820 490 0 1 {name=p105 lab=vdd}
C {lab_pin.sym} 2820 520 0 1 {name=p106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNP1A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p107 lab=late}
C {lab_pin.sym} -20 780 0 0 {name=p108 lab=early_n}
C {lab_pin.sym} 20 810 0 1 {name=p109 lab=p1_mid}
C {lab_pin.sym} 20 780 0 1 {name=p110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MNP1B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=p111 lab=p1_mid}
C {lab_pin.sym} 380 780 0 0 {name=p112 lab=early_4}
C {lab_pin.sym} 420 810 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=p114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MPP2A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=p115 lab=p2_mid}
C {lab_pin.sym} 780 780 0 0 {name=p116 lab=transfer_n}
C {lab_pin.sym} 820 750 0 1 {name=p117 lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=p118 lab=vdd}
T {phi2: transfer, only once phi1 is off} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MPP2B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=p119 lab=transfer_ok}
C {lab_pin.sym} 1180 780 0 0 {name=p120 lab=phi1}
C {lab_pin.sym} 1220 750 0 1 {name=p121 lab=p2_mid}
C {lab_pin.sym} 1220 780 0 1 {name=p122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MNP2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=p123 lab=transfer_ok}
C {lab_pin.sym} 1580 780 0 0 {name=p124 lab=transfer_n}
C {lab_pin.sym} 1620 810 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=p126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MNP2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=p127 lab=transfer_ok}
C {lab_pin.sym} 1980 780 0 0 {name=p128 lab=phi1}
C {lab_pin.sym} 2020 810 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 2020 780 0 1 {name=p130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=MPT1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=p131 lab=transfer_1}
C {lab_pin.sym} 2380 780 0 0 {name=p132 lab=transfer_ok}
C {lab_pin.sym} 2420 750 0 1 {name=p133 lab=vdd}
C {lab_pin.sym} 2420 780 0 1 {name=p134 lab=vdd}
T {phi2 rise delay} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=MNT1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=p135 lab=transfer_1}
C {lab_pin.sym} 2780 780 0 0 {name=p136 lab=transfer_ok}
C {lab_pin.sym} 2820 810 0 1 {name=p137 lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=p138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPP2DA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p139 lab=p2d_mid}
C {lab_pin.sym} -20 1040 0 0 {name=p140 lab=transfer_n}
C {lab_pin.sym} 20 1010 0 1 {name=p141 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=p142 lab=vdd}
T {phi2 rises late, falls at once} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=MPP2DB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=p143 lab=phi2_pre}
C {lab_pin.sym} 380 1040 0 0 {name=p144 lab=transfer_1}
C {lab_pin.sym} 420 1010 0 1 {name=p145 lab=p2d_mid}
C {lab_pin.sym} 420 1040 0 1 {name=p146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=MNP2DA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=p147 lab=phi2_pre}
C {lab_pin.sym} 780 1040 0 0 {name=p148 lab=transfer_n}
C {lab_pin.sym} 820 1070 0 1 {name=p149 lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=p150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MNP2DB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=p151 lab=phi2_pre}
C {lab_pin.sym} 1180 1040 0 0 {name=p152 lab=transfer_1}
C {lab_pin.sym} 1220 1070 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=p154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MPD1E L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=p155 lab=phi1e_pre}
C {lab_pin.sym} 1580 1040 0 0 {name=p156 lab=early_n}
C {lab_pin.sym} 1620 1010 0 1 {name=p157 lab=vdd}
C {lab_pin.sym} 1620 1040 0 1 {name=p158 lab=vdd}
T {drivers: 16 branches on each phase net} 1640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=MND1E L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=p159 lab=phi1e_pre}
C {lab_pin.sym} 1980 1040 0 0 {name=p160 lab=early_n}
C {lab_pin.sym} 2020 1070 0 1 {name=p161 lab=vss}
C {lab_pin.sym} 2020 1040 0 1 {name=p162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1040 0 0 {name=MPD2E L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=p163 lab=phi1e_b}
C {lab_pin.sym} 2380 1040 0 0 {name=p164 lab=phi1e_pre}
C {lab_pin.sym} 2420 1010 0 1 {name=p165 lab=vdd}
C {lab_pin.sym} 2420 1040 0 1 {name=p166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1040 0 0 {name=MND2E L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=p167 lab=phi1e_b}
C {lab_pin.sym} 2780 1040 0 0 {name=p168 lab=phi1e_pre}
C {lab_pin.sym} 2820 1070 0 1 {name=p169 lab=vss}
C {lab_pin.sym} 2820 1040 0 1 {name=p170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPD3E L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=p171 lab=phi1e}
C {lab_pin.sym} -20 1300 0 0 {name=p172 lab=phi1e_b}
C {lab_pin.sym} 20 1270 0 1 {name=p173 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=p174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MND3E L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=p175 lab=phi1e}
C {lab_pin.sym} 380 1300 0 0 {name=p176 lab=phi1e_b}
C {lab_pin.sym} 420 1330 0 1 {name=p177 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=p178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPD1P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=p179 lab=phi1_b}
C {lab_pin.sym} 780 1300 0 0 {name=p180 lab=late}
C {lab_pin.sym} 820 1270 0 1 {name=p181 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=p182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MND1P L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=p183 lab=phi1_b}
C {lab_pin.sym} 1180 1300 0 0 {name=p184 lab=late}
C {lab_pin.sym} 1220 1330 0 1 {name=p185 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=p186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MPD2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 1 {name=p187 lab=phi1}
C {lab_pin.sym} 1580 1300 0 0 {name=p188 lab=phi1_b}
C {lab_pin.sym} 1620 1270 0 1 {name=p189 lab=vdd}
C {lab_pin.sym} 1620 1300 0 1 {name=p190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MND2P L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=p191 lab=phi1}
C {lab_pin.sym} 1980 1300 0 0 {name=p192 lab=phi1_b}
C {lab_pin.sym} 2020 1330 0 1 {name=p193 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=p194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=MPD1T L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1330 0 1 {name=p195 lab=phi2_b}
C {lab_pin.sym} 2380 1300 0 0 {name=p196 lab=phi2_pre}
C {lab_pin.sym} 2420 1270 0 1 {name=p197 lab=vdd}
C {lab_pin.sym} 2420 1300 0 1 {name=p198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1300 0 0 {name=MND1T L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=p199 lab=phi2_b}
C {lab_pin.sym} 2780 1300 0 0 {name=p200 lab=phi2_pre}
C {lab_pin.sym} 2820 1330 0 1 {name=p201 lab=vss}
C {lab_pin.sym} 2820 1300 0 1 {name=p202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPD2T L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=p203 lab=phi2}
C {lab_pin.sym} -20 1560 0 0 {name=p204 lab=phi2_b}
C {lab_pin.sym} 20 1530 0 1 {name=p205 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=p206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MND2T L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=p207 lab=phi2}
C {lab_pin.sym} 380 1560 0 0 {name=p208 lab=phi2_b}
C {lab_pin.sym} 420 1590 0 1 {name=p209 lab=vss}
C {lab_pin.sym} 420 1560 0 1 {name=p210 lab=vss}
