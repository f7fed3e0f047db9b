v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -40 0 0 {name=p4 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFOLLOW0 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p9 lab=drain}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=p11 lab=vref}
C {lab_pin.sym} 420 0 0 1 {name=p12 lab=vss}
T {thirty pixel followers, twenty pixel-size instances with the first ten doubled (mult=2): same Vgs at thirty times the current, so vref recovers from the transfer's charge dump within the phase at ss, 1.62 V, 70 C. Gates on vdd, the level of a pixel in hard reset; a held-on reset switch there only added its channel noise to vref} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MFOLLOW1 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p13 lab=drain}
C {lab_pin.sym} 780 0 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=p15 lab=vref}
C {lab_pin.sym} 820 0 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MFOLLOW2 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p17 lab=drain}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=p19 lab=vref}
C {lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MFOLLOW3 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p21 lab=drain}
C {lab_pin.sym} 1580 0 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=p23 lab=vref}
C {lab_pin.sym} 1620 0 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MFOLLOW4 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p25 lab=drain}
C {lab_pin.sym} 1980 0 0 0 {name=p26 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=p27 lab=vref}
C {lab_pin.sym} 2020 0 0 1 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MFOLLOW5 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p29 lab=drain}
C {lab_pin.sym} 2380 0 0 0 {name=p30 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=p31 lab=vref}
C {lab_pin.sym} 2420 0 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MFOLLOW6 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=p33 lab=drain}
C {lab_pin.sym} 2780 0 0 0 {name=p34 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=p35 lab=vref}
C {lab_pin.sym} 2820 0 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MFOLLOW7 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=p37 lab=drain}
C {lab_pin.sym} 3180 0 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=p39 lab=vref}
C {lab_pin.sym} 3220 0 0 1 {name=p40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MFOLLOW8 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=p41 lab=drain}
C {lab_pin.sym} 3580 0 0 0 {name=p42 lab=vdd}
C {lab_pin.sym} 3620 30 0 1 {name=p43 lab=vref}
C {lab_pin.sym} 3620 0 0 1 {name=p44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MFOLLOW9 L=0.5 W=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p45 lab=drain}
C {lab_pin.sym} -20 260 0 0 {name=p46 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=p47 lab=vref}
C {lab_pin.sym} 20 260 0 1 {name=p48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MSELECT0 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=p49 lab=drain}
C {lab_pin.sym} 380 260 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 420 260 0 1 {name=p52 lab=vdd}
T {replica selects, held on} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MSELECT1 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=p53 lab=drain}
C {lab_pin.sym} 780 260 0 0 {name=p54 lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=p55 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=p56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MSELECT2 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=p57 lab=drain}
C {lab_pin.sym} 1180 260 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=p60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MSELECT3 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=p61 lab=drain}
C {lab_pin.sym} 1580 260 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 1620 260 0 1 {name=p64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MSELECT4 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=p65 lab=drain}
C {lab_pin.sym} 1980 260 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 2020 230 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 2020 260 0 1 {name=p68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=MSELECT5 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=p69 lab=drain}
C {lab_pin.sym} 2380 260 0 0 {name=p70 lab=vss}
C {lab_pin.sym} 2420 230 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 2420 260 0 1 {name=p72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=MSELECT6 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=p73 lab=drain}
C {lab_pin.sym} 2780 260 0 0 {name=p74 lab=vss}
C {lab_pin.sym} 2820 230 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 2820 260 0 1 {name=p76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 260 0 0 {name=MSELECT7 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=p77 lab=drain}
C {lab_pin.sym} 3180 260 0 0 {name=p78 lab=vss}
C {lab_pin.sym} 3220 230 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 3220 260 0 1 {name=p80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 260 0 0 {name=MSELECT8 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=p81 lab=drain}
C {lab_pin.sym} 3580 260 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 3620 230 0 1 {name=p83 lab=vdd}
C {lab_pin.sym} 3620 260 0 1 {name=p84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSELECT9 L=0.15 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p85 lab=drain}
C {lab_pin.sym} -20 520 0 0 {name=p86 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=p87 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=p88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MSINK0 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p89 lab=vref}
C {lab_pin.sym} 380 520 0 0 {name=p90 lab=vbn}
C {lab_pin.sym} 420 550 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=p92 lab=vss}
T {thirty line sinks, the first ten doubled: 150 uA} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MSINK1 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=p93 lab=vref}
C {lab_pin.sym} 780 520 0 0 {name=p94 lab=vbn}
C {lab_pin.sym} 820 550 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=p96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MSINK2 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=p97 lab=vref}
C {lab_pin.sym} 1180 520 0 0 {name=p98 lab=vbn}
C {lab_pin.sym} 1220 550 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=p100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MSINK3 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=p101 lab=vref}
C {lab_pin.sym} 1580 520 0 0 {name=p102 lab=vbn}
C {lab_pin.sym} 1620 550 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=p104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MSINK4 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=p105 lab=vref}
C {lab_pin.sym} 1980 520 0 0 {name=p106 lab=vbn}
C {lab_pin.sym} 2020 550 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=p108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=MSINK5 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=p109 lab=vref}
C {lab_pin.sym} 2380 520 0 0 {name=p110 lab=vbn}
C {lab_pin.sym} 2420 550 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=p112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 520 0 0 {name=MSINK6 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=p113 lab=vref}
C {lab_pin.sym} 2780 520 0 0 {name=p114 lab=vbn}
C {lab_pin.sym} 2820 550 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 2820 520 0 1 {name=p116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 520 0 0 {name=MSINK7 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=p117 lab=vref}
C {lab_pin.sym} 3180 520 0 0 {name=p118 lab=vbn}
C {lab_pin.sym} 3220 550 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 3220 520 0 1 {name=p120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 520 0 0 {name=MSINK8 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 490 0 1 {name=p121 lab=vref}
C {lab_pin.sym} 3580 520 0 0 {name=p122 lab=vbn}
C {lab_pin.sym} 3620 550 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 3620 520 0 1 {name=p124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MSINK9 L=2 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p125 lab=vref}
C {lab_pin.sym} -20 780 0 0 {name=p126 lab=vbn}
C {lab_pin.sym} 20 810 0 1 {name=p127 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=p128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MDECAP0 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=p130 lab=vref}
C {lab_pin.sym} 420 810 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=p132 lab=vss}
T {MOS decoupling, 9 x 3 x 200 um2 = 45 pF on vref: narrows the replica's noise; the thirty units recover it within the transfer} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MDECAP1 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=p133 lab=vss}
C {lab_pin.sym} 780 780 0 0 {name=p134 lab=vref}
C {lab_pin.sym} 820 810 0 1 {name=p135 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=p136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MDECAP2 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=p137 lab=vss}
C {lab_pin.sym} 1180 780 0 0 {name=p138 lab=vref}
C {lab_pin.sym} 1220 810 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=p140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MDECAP3 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=p141 lab=vss}
C {lab_pin.sym} 1580 780 0 0 {name=p142 lab=vref}
C {lab_pin.sym} 1620 810 0 1 {name=p143 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=p144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MDECAP4 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=p145 lab=vss}
C {lab_pin.sym} 1980 780 0 0 {name=p146 lab=vref}
C {lab_pin.sym} 2020 810 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 2020 780 0 1 {name=p148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=MDECAP5 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=p149 lab=vss}
C {lab_pin.sym} 2380 780 0 0 {name=p150 lab=vref}
C {lab_pin.sym} 2420 810 0 1 {name=p151 lab=vss}
C {lab_pin.sym} 2420 780 0 1 {name=p152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=MDECAP6 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 2780 780 0 0 {name=p154 lab=vref}
C {lab_pin.sym} 2820 810 0 1 {name=p155 lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=p156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 780 0 0 {name=MDECAP7 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=p157 lab=vss}
C {lab_pin.sym} 3180 780 0 0 {name=p158 lab=vref}
C {lab_pin.sym} 3220 810 0 1 {name=p159 lab=vss}
C {lab_pin.sym} 3220 780 0 1 {name=p160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 780 0 0 {name=MDECAP8 L=10 W=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 750 0 1 {name=p161 lab=vss}
C {lab_pin.sym} 3580 780 0 0 {name=p162 lab=vref}
C {lab_pin.sym} 3620 810 0 1 {name=p163 lab=vss}
C {lab_pin.sym} 3620 780 0 1 {name=p164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MFOLLOW10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=p165 lab=drain}
C {lab_pin.sym} 380 1200 0 0 {name=p166 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=p167 lab=vref}
C {lab_pin.sym} 420 1200 0 1 {name=p168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MFOLLOW11 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p169 lab=drain}
C {lab_pin.sym} 780 1200 0 0 {name=p170 lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=p171 lab=vref}
C {lab_pin.sym} 820 1200 0 1 {name=p172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MFOLLOW12 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=p173 lab=drain}
C {lab_pin.sym} 1180 1200 0 0 {name=p174 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=p175 lab=vref}
C {lab_pin.sym} 1220 1200 0 1 {name=p176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MFOLLOW13 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=p177 lab=drain}
C {lab_pin.sym} 1580 1200 0 0 {name=p178 lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=p179 lab=vref}
C {lab_pin.sym} 1620 1200 0 1 {name=p180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MFOLLOW14 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=p181 lab=drain}
C {lab_pin.sym} 1980 1200 0 0 {name=p182 lab=vdd}
C {lab_pin.sym} 2020 1230 0 1 {name=p183 lab=vref}
C {lab_pin.sym} 2020 1200 0 1 {name=p184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MFOLLOW15 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=p185 lab=drain}
C {lab_pin.sym} 2380 1200 0 0 {name=p186 lab=vdd}
C {lab_pin.sym} 2420 1230 0 1 {name=p187 lab=vref}
C {lab_pin.sym} 2420 1200 0 1 {name=p188 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1200 0 0 {name=MFOLLOW16 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=p189 lab=drain}
C {lab_pin.sym} 2780 1200 0 0 {name=p190 lab=vdd}
C {lab_pin.sym} 2820 1230 0 1 {name=p191 lab=vref}
C {lab_pin.sym} 2820 1200 0 1 {name=p192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1200 0 0 {name=MFOLLOW17 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=p193 lab=drain}
C {lab_pin.sym} 3180 1200 0 0 {name=p194 lab=vdd}
C {lab_pin.sym} 3220 1230 0 1 {name=p195 lab=vref}
C {lab_pin.sym} 3220 1200 0 1 {name=p196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1200 0 0 {name=MFOLLOW18 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=p197 lab=drain}
C {lab_pin.sym} 3580 1200 0 0 {name=p198 lab=vdd}
C {lab_pin.sym} 3620 1230 0 1 {name=p199 lab=vref}
C {lab_pin.sym} 3620 1200 0 1 {name=p200 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1460 0 0 {name=MFOLLOW19 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=p201 lab=drain}
C {lab_pin.sym} -20 1460 0 0 {name=p202 lab=vdd}
C {lab_pin.sym} 20 1490 0 1 {name=p203 lab=vref}
C {lab_pin.sym} 20 1460 0 1 {name=p204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1460 0 0 {name=MSELECT10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1490 0 1 {name=p205 lab=drain}
C {lab_pin.sym} 380 1460 0 0 {name=p206 lab=vss}
C {lab_pin.sym} 420 1430 0 1 {name=p207 lab=vdd}
C {lab_pin.sym} 420 1460 0 1 {name=p208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1460 0 0 {name=MSELECT11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1490 0 1 {name=p209 lab=drain}
C {lab_pin.sym} 780 1460 0 0 {name=p210 lab=vss}
C {lab_pin.sym} 820 1430 0 1 {name=p211 lab=vdd}
C {lab_pin.sym} 820 1460 0 1 {name=p212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1460 0 0 {name=MSELECT12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1490 0 1 {name=p213 lab=drain}
C {lab_pin.sym} 1180 1460 0 0 {name=p214 lab=vss}
C {lab_pin.sym} 1220 1430 0 1 {name=p215 lab=vdd}
C {lab_pin.sym} 1220 1460 0 1 {name=p216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1460 0 0 {name=MSELECT13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 1 {name=p217 lab=drain}
C {lab_pin.sym} 1580 1460 0 0 {name=p218 lab=vss}
C {lab_pin.sym} 1620 1430 0 1 {name=p219 lab=vdd}
C {lab_pin.sym} 1620 1460 0 1 {name=p220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1460 0 0 {name=MSELECT14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1490 0 1 {name=p221 lab=drain}
C {lab_pin.sym} 1980 1460 0 0 {name=p222 lab=vss}
C {lab_pin.sym} 2020 1430 0 1 {name=p223 lab=vdd}
C {lab_pin.sym} 2020 1460 0 1 {name=p224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1460 0 0 {name=MSELECT15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1490 0 1 {name=p225 lab=drain}
C {lab_pin.sym} 2380 1460 0 0 {name=p226 lab=vss}
C {lab_pin.sym} 2420 1430 0 1 {name=p227 lab=vdd}
C {lab_pin.sym} 2420 1460 0 1 {name=p228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1460 0 0 {name=MSELECT16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1490 0 1 {name=p229 lab=drain}
C {lab_pin.sym} 2780 1460 0 0 {name=p230 lab=vss}
C {lab_pin.sym} 2820 1430 0 1 {name=p231 lab=vdd}
C {lab_pin.sym} 2820 1460 0 1 {name=p232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1460 0 0 {name=MSELECT17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1490 0 1 {name=p233 lab=drain}
C {lab_pin.sym} 3180 1460 0 0 {name=p234 lab=vss}
C {lab_pin.sym} 3220 1430 0 1 {name=p235 lab=vdd}
C {lab_pin.sym} 3220 1460 0 1 {name=p236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1460 0 0 {name=MSELECT18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1490 0 1 {name=p237 lab=drain}
C {lab_pin.sym} 3580 1460 0 0 {name=p238 lab=vss}
C {lab_pin.sym} 3620 1430 0 1 {name=p239 lab=vdd}
C {lab_pin.sym} 3620 1460 0 1 {name=p240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=MSELECT19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=p241 lab=drain}
C {lab_pin.sym} -20 1720 0 0 {name=p242 lab=vss}
C {lab_pin.sym} 20 1690 0 1 {name=p243 lab=vdd}
C {lab_pin.sym} 20 1720 0 1 {name=p244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1720 0 0 {name=MSINK10 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=p245 lab=vref}
C {lab_pin.sym} 380 1720 0 0 {name=p246 lab=vbn}
C {lab_pin.sym} 420 1750 0 1 {name=p247 lab=vss}
C {lab_pin.sym} 420 1720 0 1 {name=p248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1720 0 0 {name=MSINK11 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1690 0 1 {name=p249 lab=vref}
C {lab_pin.sym} 780 1720 0 0 {name=p250 lab=vbn}
C {lab_pin.sym} 820 1750 0 1 {name=p251 lab=vss}
C {lab_pin.sym} 820 1720 0 1 {name=p252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1720 0 0 {name=MSINK12 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1690 0 1 {name=p253 lab=vref}
C {lab_pin.sym} 1180 1720 0 0 {name=p254 lab=vbn}
C {lab_pin.sym} 1220 1750 0 1 {name=p255 lab=vss}
C {lab_pin.sym} 1220 1720 0 1 {name=p256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1720 0 0 {name=MSINK13 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1690 0 1 {name=p257 lab=vref}
C {lab_pin.sym} 1580 1720 0 0 {name=p258 lab=vbn}
C {lab_pin.sym} 1620 1750 0 1 {name=p259 lab=vss}
C {lab_pin.sym} 1620 1720 0 1 {name=p260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1720 0 0 {name=MSINK14 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1690 0 1 {name=p261 lab=vref}
C {lab_pin.sym} 1980 1720 0 0 {name=p262 lab=vbn}
C {lab_pin.sym} 2020 1750 0 1 {name=p263 lab=vss}
C {lab_pin.sym} 2020 1720 0 1 {name=p264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1720 0 0 {name=MSINK15 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1690 0 1 {name=p265 lab=vref}
C {lab_pin.sym} 2380 1720 0 0 {name=p266 lab=vbn}
C {lab_pin.sym} 2420 1750 0 1 {name=p267 lab=vss}
C {lab_pin.sym} 2420 1720 0 1 {name=p268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1720 0 0 {name=MSINK16 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1690 0 1 {name=p269 lab=vref}
C {lab_pin.sym} 2780 1720 0 0 {name=p270 lab=vbn}
C {lab_pin.sym} 2820 1750 0 1 {name=p271 lab=vss}
C {lab_pin.sym} 2820 1720 0 1 {name=p272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1720 0 0 {name=MSINK17 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1690 0 1 {name=p273 lab=vref}
C {lab_pin.sym} 3180 1720 0 0 {name=p274 lab=vbn}
C {lab_pin.sym} 3220 1750 0 1 {name=p275 lab=vss}
C {lab_pin.sym} 3220 1720 0 1 {name=p276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1720 0 0 {name=MSINK18 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1690 0 1 {name=p277 lab=vref}
C {lab_pin.sym} 3580 1720 0 0 {name=p278 lab=vbn}
C {lab_pin.sym} 3620 1750 0 1 {name=p279 lab=vss}
C {lab_pin.sym} 3620 1720 0 1 {name=p280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MSINK19 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=p281 lab=vref}
C {lab_pin.sym} -20 1980 0 0 {name=p282 lab=vbn}
C {lab_pin.sym} 20 2010 0 1 {name=p283 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=p284 lab=vss}
