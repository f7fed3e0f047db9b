v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=top0}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=bottom0}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=top1}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=bottom1}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=top2}
C {iopin.sym} -300 0 0 0 {name=p6 lab=bottom2}
C {iopin.sym} -300 20 0 0 {name=p7 lab=top3}
C {iopin.sym} -300 40 0 0 {name=p8 lab=bottom3}
C {iopin.sym} -300 60 0 0 {name=p9 lab=top4}
C {iopin.sym} -300 80 0 0 {name=p10 lab=bottom4}
C {iopin.sym} -300 100 0 0 {name=p11 lab=top5}
C {iopin.sym} -300 120 0 0 {name=p12 lab=bottom5}
C {iopin.sym} -300 140 0 0 {name=p13 lab=top6}
C {iopin.sym} -300 160 0 0 {name=p14 lab=bottom6}
C {iopin.sym} -300 180 0 0 {name=p15 lab=top7}
C {iopin.sym} -300 200 0 0 {name=p16 lab=bottom7}
C {iopin.sym} -300 220 0 0 {name=p17 lab=top8}
C {iopin.sym} -300 240 0 0 {name=p18 lab=bottom8}
C {iopin.sym} -300 260 0 0 {name=p19 lab=top9}
C {iopin.sym} -300 280 0 0 {name=p20 lab=bottom9}
C {iopin.sym} -300 300 0 0 {name=p21 lab=top10}
C {iopin.sym} -300 320 0 0 {name=p22 lab=bottom10}
C {iopin.sym} -300 340 0 0 {name=p23 lab=top11}
C {iopin.sym} -300 360 0 0 {name=p24 lab=bottom11}
C {iopin.sym} -300 380 0 0 {name=p25 lab=top12}
C {iopin.sym} -300 400 0 0 {name=p26 lab=bottom12}
C {iopin.sym} -300 420 0 0 {name=p27 lab=top13}
C {iopin.sym} -300 440 0 0 {name=p28 lab=bottom13}
C {iopin.sym} -300 460 0 0 {name=p29 lab=top14}
C {iopin.sym} -300 480 0 0 {name=p30 lab=bottom14}
C {iopin.sym} -300 500 0 0 {name=p31 lab=top15}
C {iopin.sym} -300 520 0 0 {name=p32 lab=bottom15}
C {iopin.sym} -300 540 0 0 {name=p33 lab=cfa_vg}
C {iopin.sym} -300 560 0 0 {name=p34 lab=cfa_out}
C {iopin.sym} -300 580 0 0 {name=p35 lab=cfb_vg}
C {iopin.sym} -300 600 0 0 {name=p36 lab=cfb_out}
C {iopin.sym} -300 640 0 0 {name=p101 lab=vss}
T {vss ties the dummy ring of the drawn array} -260 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=p37 lab=bottom0}
C {lab_pin.sym} 0 30 0 1 {name=p38 lab=top0}
T {Cs unit 100 fF (6.92 um square); capm plate on the summing side} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CS1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=p39 lab=bottom1}
C {lab_pin.sym} 400 30 0 1 {name=p40 lab=top1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CS2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p41 lab=bottom2}
C {lab_pin.sym} 800 30 0 1 {name=p42 lab=top2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CS3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p43 lab=bottom3}
C {lab_pin.sym} 1200 30 0 1 {name=p44 lab=top3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CS4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=p45 lab=bottom4}
C {lab_pin.sym} 1600 30 0 1 {name=p46 lab=top4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CS5 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=p47 lab=bottom5}
C {lab_pin.sym} 2000 30 0 1 {name=p48 lab=top5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CS6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=p49 lab=bottom6}
C {lab_pin.sym} 2400 30 0 1 {name=p50 lab=top6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CS7 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=p51 lab=bottom7}
C {lab_pin.sym} 2800 30 0 1 {name=p52 lab=top7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CS8 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=p53 lab=bottom8}
C {lab_pin.sym} 0 290 0 1 {name=p54 lab=top8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=CS9 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=p55 lab=bottom9}
C {lab_pin.sym} 400 290 0 1 {name=p56 lab=top9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 260 0 0 {name=CS10 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=p57 lab=bottom10}
C {lab_pin.sym} 800 290 0 1 {name=p58 lab=top10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=CS11 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=p59 lab=bottom11}
C {lab_pin.sym} 1200 290 0 1 {name=p60 lab=top11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=CS12 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 1 {name=p61 lab=bottom12}
C {lab_pin.sym} 1600 290 0 1 {name=p62 lab=top12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 260 0 0 {name=CS13 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 230 0 1 {name=p63 lab=bottom13}
C {lab_pin.sym} 2000 290 0 1 {name=p64 lab=top13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 260 0 0 {name=CS14 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 230 0 1 {name=p65 lab=bottom14}
C {lab_pin.sym} 2400 290 0 1 {name=p66 lab=top14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 260 0 0 {name=CS15 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 230 0 1 {name=p67 lab=bottom15}
C {lab_pin.sym} 2800 290 0 1 {name=p68 lab=top15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CFA0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=p69 lab=cfa_vg}
C {lab_pin.sym} 0 550 0 1 {name=p70 lab=cfa_out}
T {Cf_a: eight units, each its own instance for mismatch} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=CFA1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 490 0 1 {name=p71 lab=cfa_vg}
C {lab_pin.sym} 400 550 0 1 {name=p72 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 520 0 0 {name=CFA2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=p73 lab=cfa_vg}
C {lab_pin.sym} 800 550 0 1 {name=p74 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=CFA3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=p75 lab=cfa_vg}
C {lab_pin.sym} 1200 550 0 1 {name=p76 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=CFA4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=p77 lab=cfa_vg}
C {lab_pin.sym} 1600 550 0 1 {name=p78 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=CFA5 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 1 {name=p79 lab=cfa_vg}
C {lab_pin.sym} 2000 550 0 1 {name=p80 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 520 0 0 {name=CFA6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 490 0 1 {name=p81 lab=cfa_vg}
C {lab_pin.sym} 2400 550 0 1 {name=p82 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 520 0 0 {name=CFA7 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 490 0 1 {name=p83 lab=cfa_vg}
C {lab_pin.sym} 2800 550 0 1 {name=p84 lab=cfa_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CFB0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=p85 lab=cfb_vg}
C {lab_pin.sym} 0 810 0 1 {name=p86 lab=cfb_out}
T {Cf_b: eight units, each its own instance for mismatch} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 780 0 0 {name=CFB1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=p87 lab=cfb_vg}
C {lab_pin.sym} 400 810 0 1 {name=p88 lab=cfb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 780 0 0 {name=CFB2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=p89 lab=cfb_vg}
C {lab_pin.sym} 800 810 0 1 {name=p90 lab=cfb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 780 0 0 {name=CFB3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=p91 lab=cfb_vg}
C {lab_pin.sym} 1200 810 0 1 {name=p92 lab=cfb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 780 0 0 {name=CFB4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 1 {name=p93 lab=cfb_vg}
C {lab_pin.sym} 1600 810 0 1 {name=p94 lab=cfb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 780 0 0 {name=CFB5 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 1 {name=p95 lab=cfb_vg}
C {lab_pin.sym} 2000 810 0 1 {name=p96 lab=cfb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 780 0 0 {name=CFB6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 750 0 1 {name=p97 lab=cfb_vg}
C {lab_pin.sym} 2400 810 0 1 {name=p98 lab=cfb_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 780 0 0 {name=CFB7 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 750 0 1 {name=p99 lab=cfb_vg}
C {lab_pin.sym} 2800 810 0 1 {name=p100 lab=cfb_out}
