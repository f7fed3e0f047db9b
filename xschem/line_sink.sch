v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=line}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=vbn}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSINK L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p4 lab=line}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=vss}
T {same size as each of the two bias diodes that carry 10 uA: 5 uA; long L for output resistance} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CLINE model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=p8 lab=line}
C {lab_pin.sym} 200 30 0 1 {name=p9 lab=vss}
T {line filter, 1.5 pF: narrows the follower and sink noise sampled on Cs} 240 40 0 0 0.2 0.2 {}
