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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFOLLOW0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p9 lab=drain}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=p11 lab=vref}
C {lab_pin.sym} 420 0 0 1 {name=p12 lab=vss}
T {ten pixel followers, each a pixel-size instance: same Vgs at ten times the current. Gates on vdd, the level of a pixel in hard reset; a held-on reset switch there only added its channel noise to vref} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MFOLLOW1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p13 lab=drain}
C {lab_pin.sym} 780 0 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=p15 lab=vref}
C {lab_pin.sym} 820 0 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MFOLLOW2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p17 lab=drain}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=p19 lab=vref}
C {lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MFOLLOW3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p21 lab=drain}
C {lab_pin.sym} 1580 0 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=p23 lab=vref}
C {lab_pin.sym} 1620 0 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MFOLLOW4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p25 lab=drain}
C {lab_pin.sym} 1980 0 0 0 {name=p26 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=p27 lab=vref}
C {lab_pin.sym} 2020 0 0 1 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MFOLLOW5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p29 lab=drain}
C {lab_pin.sym} 2380 0 0 0 {name=p30 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=p31 lab=vref}
C {lab_pin.sym} 2420 0 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MFOLLOW6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=p33 lab=drain}
C {lab_pin.sym} 2780 0 0 0 {name=p34 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=p35 lab=vref}
C {lab_pin.sym} 2820 0 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MFOLLOW7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=p37 lab=drain}
C {lab_pin.sym} 3180 0 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=p39 lab=vref}
C {lab_pin.sym} 3220 0 0 1 {name=p40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MFOLLOW8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=p41 lab=drain}
C {lab_pin.sym} 3580 0 0 0 {name=p42 lab=vdd}
C {lab_pin.sym} 3620 30 0 1 {name=p43 lab=vref}
C {lab_pin.sym} 3620 0 0 1 {name=p44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MFOLLOW9 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p45 lab=drain}
C {lab_pin.sym} -20 260 0 0 {name=p46 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=p47 lab=vref}
C {lab_pin.sym} 20 260 0 1 {name=p48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MSELECT0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=p49 lab=drain}
C {lab_pin.sym} 380 260 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 420 260 0 1 {name=p52 lab=vdd}
T {replica selects, held on} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MSELECT1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=p53 lab=drain}
C {lab_pin.sym} 780 260 0 0 {name=p54 lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=p55 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=p56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MSELECT2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=p57 lab=drain}
C {lab_pin.sym} 1180 260 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 1220 230 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=p60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MSELECT3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=p61 lab=drain}
C {lab_pin.sym} 1580 260 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 1620 260 0 1 {name=p64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MSELECT4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=p65 lab=drain}
C {lab_pin.sym} 1980 260 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 2020 230 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 2020 260 0 1 {name=p68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 260 0 0 {name=MSELECT5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=p69 lab=drain}
C {lab_pin.sym} 2380 260 0 0 {name=p70 lab=vss}
C {lab_pin.sym} 2420 230 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 2420 260 0 1 {name=p72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=MSELECT6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=p73 lab=drain}
C {lab_pin.sym} 2780 260 0 0 {name=p74 lab=vss}
C {lab_pin.sym} 2820 230 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 2820 260 0 1 {name=p76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 260 0 0 {name=MSELECT7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=p77 lab=drain}
C {lab_pin.sym} 3180 260 0 0 {name=p78 lab=vss}
C {lab_pin.sym} 3220 230 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 3220 260 0 1 {name=p80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 260 0 0 {name=MSELECT8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=p81 lab=drain}
C {lab_pin.sym} 3580 260 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 3620 230 0 1 {name=p83 lab=vdd}
C {lab_pin.sym} 3620 260 0 1 {name=p84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSELECT9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p85 lab=drain}
C {lab_pin.sym} -20 520 0 0 {name=p86 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=p87 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=p88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MSINK0 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p89 lab=vref}
C {lab_pin.sym} 380 520 0 0 {name=p90 lab=vbn}
C {lab_pin.sym} 420 550 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=p92 lab=vss}
T {ten line sinks: 50 uA} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MSINK1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=p93 lab=vref}
C {lab_pin.sym} 780 520 0 0 {name=p94 lab=vbn}
C {lab_pin.sym} 820 550 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=p96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MSINK2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=p97 lab=vref}
C {lab_pin.sym} 1180 520 0 0 {name=p98 lab=vbn}
C {lab_pin.sym} 1220 550 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=p100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MSINK3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=p101 lab=vref}
C {lab_pin.sym} 1580 520 0 0 {name=p102 lab=vbn}
C {lab_pin.sym} 1620 550 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=p104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MSINK4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=p105 lab=vref}
C {lab_pin.sym} 1980 520 0 0 {name=p106 lab=vbn}
C {lab_pin.sym} 2020 550 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=p108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=MSINK5 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=p109 lab=vref}
C {lab_pin.sym} 2380 520 0 0 {name=p110 lab=vbn}
C {lab_pin.sym} 2420 550 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=p112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 520 0 0 {name=MSINK6 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=p113 lab=vref}
C {lab_pin.sym} 2780 520 0 0 {name=p114 lab=vbn}
C {lab_pin.sym} 2820 550 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 2820 520 0 1 {name=p116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 520 0 0 {name=MSINK7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 490 0 1 {name=p117 lab=vref}
C {lab_pin.sym} 3180 520 0 0 {name=p118 lab=vbn}
C {lab_pin.sym} 3220 550 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 3220 520 0 1 {name=p120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 520 0 0 {name=MSINK8 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 490 0 1 {name=p121 lab=vref}
C {lab_pin.sym} 3580 520 0 0 {name=p122 lab=vbn}
C {lab_pin.sym} 3620 550 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 3620 520 0 1 {name=p124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MSINK9 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p125 lab=vref}
C {lab_pin.sym} -20 780 0 0 {name=p126 lab=vbn}
C {lab_pin.sym} 20 810 0 1 {name=p127 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=p128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MDECAP0 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=p130 lab=vref}
C {lab_pin.sym} 420 810 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=p132 lab=vss}
T {MOS decoupling, 9 x 200 um2 = 15 pF on vref} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=MDECAP1 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=p133 lab=vss}
C {lab_pin.sym} 780 780 0 0 {name=p134 lab=vref}
C {lab_pin.sym} 820 810 0 1 {name=p135 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=p136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MDECAP2 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=p137 lab=vss}
C {lab_pin.sym} 1180 780 0 0 {name=p138 lab=vref}
C {lab_pin.sym} 1220 810 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=p140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MDECAP3 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=p141 lab=vss}
C {lab_pin.sym} 1580 780 0 0 {name=p142 lab=vref}
C {lab_pin.sym} 1620 810 0 1 {name=p143 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=p144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MDECAP4 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=p145 lab=vss}
C {lab_pin.sym} 1980 780 0 0 {name=p146 lab=vref}
C {lab_pin.sym} 2020 810 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 2020 780 0 1 {name=p148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=MDECAP5 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=p149 lab=vss}
C {lab_pin.sym} 2380 780 0 0 {name=p150 lab=vref}
C {lab_pin.sym} 2420 810 0 1 {name=p151 lab=vss}
C {lab_pin.sym} 2420 780 0 1 {name=p152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=MDECAP6 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 2780 780 0 0 {name=p154 lab=vref}
C {lab_pin.sym} 2820 810 0 1 {name=p155 lab=vss}
C {lab_pin.sym} 2820 780 0 1 {name=p156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 780 0 0 {name=MDECAP7 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 750 0 1 {name=p157 lab=vss}
C {lab_pin.sym} 3180 780 0 0 {name=p158 lab=vref}
C {lab_pin.sym} 3220 810 0 1 {name=p159 lab=vss}
C {lab_pin.sym} 3220 780 0 1 {name=p160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 780 0 0 {name=MDECAP8 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 750 0 1 {name=p161 lab=vss}
C {lab_pin.sym} 3580 780 0 0 {name=p162 lab=vref}
C {lab_pin.sym} 3620 810 0 1 {name=p163 lab=vss}
C {lab_pin.sym} 3620 780 0 1 {name=p164 lab=vss}
