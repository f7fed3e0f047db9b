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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRESET L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p5 lab=diode}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=vdd}
T {replica reset, held on: follower gate at vdd like a pixel in reset} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFOLLOW L=0.5 W=10 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p9 lab=drain}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=diode}
C {lab_pin.sym} 420 30 0 1 {name=p11 lab=vref}
C {lab_pin.sym} 420 0 0 1 {name=p12 lab=vss}
T {ten pixel followers side by side (nf=10) at ten times the current: same Vgs as a pixel} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSELECT L=0.15 W=10 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p13 lab=drain}
C {lab_pin.sym} 780 0 0 0 {name=p14 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=p16 lab=vdd}
T {replica select, held on} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSINK L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p17 lab=vref}
C {lab_pin.sym} 1180 0 0 0 {name=p18 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p20 lab=vss}
T {ten line sinks: 50 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDECAP0 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=p22 lab=vref}
C {lab_pin.sym} 1620 30 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=p24 lab=vss}
T {MOS decoupling, 9 x 200 um2 = 15 pF on vref} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MDECAP1 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p25 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=p26 lab=vref}
C {lab_pin.sym} 20 290 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MDECAP2 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=p30 lab=vref}
C {lab_pin.sym} 420 290 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MDECAP3 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=p34 lab=vref}
C {lab_pin.sym} 820 290 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MDECAP4 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 1180 260 0 0 {name=p38 lab=vref}
C {lab_pin.sym} 1220 290 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=p40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MDECAP5 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 1580 260 0 0 {name=p42 lab=vref}
C {lab_pin.sym} 1620 290 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=p44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MDECAP6 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p45 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=p46 lab=vref}
C {lab_pin.sym} 20 550 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=p48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MDECAP7 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 380 520 0 0 {name=p50 lab=vref}
C {lab_pin.sym} 420 550 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=p52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MDECAP8 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 780 520 0 0 {name=p54 lab=vref}
C {lab_pin.sym} 820 550 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=p56 lab=vss}
