v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=vg}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vref}
C {ipin.sym} -300 0 0 0 {name=p6 lab=phi1}
C {ipin.sym} -300 20 0 0 {name=p7 lab=phi1_b}
C {ipin.sym} -300 40 0 0 {name=p8 lab=range_q}
C {iopin.sym} -300 60 0 0 {name=p9 lab=cfb_vg}
C {iopin.sym} -300 80 0 0 {name=p10 lab=cfb_out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRANGE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=range_b}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=range_q}
C {lab_pin.sym} 20 -30 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vdd}
T {range complement} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNRANGE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p15 lab=range_b}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=range_q}
C {lab_pin.sym} 420 30 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRESETN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p19 lab=vg}
C {lab_pin.sym} 780 0 0 0 {name=p20 lab=phi1}
C {lab_pin.sym} 820 30 0 1 {name=p21 lab=out}
C {lab_pin.sym} 820 0 0 1 {name=p22 lab=vss}
T {Cf reset, transmission gate: out starts the reset anywhere in its swing} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MRESETP L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=p23 lab=vg}
C {lab_pin.sym} 1180 0 0 0 {name=p24 lab=phi1_b}
C {lab_pin.sym} 1220 -30 0 1 {name=p25 lab=out}
C {lab_pin.sym} 1220 0 0 1 {name=p26 lab=vref}
T {reset pfet, well on vref: 1.2 kOhm at tt, 2.5 kOhm at ss, 1.62 V, 0 C against a 5 kOhm budget} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MBVG L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=p27 lab=cfb_vg}
C {lab_pin.sym} 1580 0 0 0 {name=p28 lab=range_b}
C {lab_pin.sym} 1620 -30 0 1 {name=p29 lab=vg}
C {lab_pin.sym} 1620 0 0 1 {name=p30 lab=vref}
T {Cf_b to vg in the high range} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBOUTN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p31 lab=cfb_out}
C {lab_pin.sym} 1980 0 0 0 {name=p32 lab=range_q}
C {lab_pin.sym} 2020 30 0 1 {name=p33 lab=out}
C {lab_pin.sym} 2020 0 0 1 {name=p34 lab=vss}
T {Cf_b to out, transmission gate: out moves} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MBOUTP L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p35 lab=cfb_out}
C {lab_pin.sym} -20 260 0 0 {name=p36 lab=range_b}
C {lab_pin.sym} 20 230 0 1 {name=p37 lab=out}
C {lab_pin.sym} 20 260 0 1 {name=p38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=MPARKVG L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=p39 lab=cfb_vg}
C {lab_pin.sym} 380 260 0 0 {name=p40 lab=range_q}
C {lab_pin.sym} 420 230 0 1 {name=p41 lab=vref}
C {lab_pin.sym} 420 260 0 1 {name=p42 lab=vref}
T {low range: both Cf_b plates parked at vref} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 260 0 0 {name=MPARKOUT L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=p43 lab=cfb_out}
C {lab_pin.sym} 780 260 0 0 {name=p44 lab=range_q}
C {lab_pin.sym} 820 230 0 1 {name=p45 lab=vref}
C {lab_pin.sym} 820 260 0 1 {name=p46 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=CLOAD0 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 1 {name=p47 lab=out}
C {lab_pin.sym} 1200 290 0 1 {name=p48 lab=vss}
T {output load, 8 x 1.03 pF: narrows the OTA noise band; the OTA is compensated for it} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=CLOAD1 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 1 {name=p49 lab=out}
C {lab_pin.sym} 1600 290 0 1 {name=p50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 260 0 0 {name=CLOAD2 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 230 0 1 {name=p51 lab=out}
C {lab_pin.sym} 2000 290 0 1 {name=p52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CLOAD3 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=p53 lab=out}
C {lab_pin.sym} 0 550 0 1 {name=p54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=CLOAD4 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 490 0 1 {name=p55 lab=out}
C {lab_pin.sym} 400 550 0 1 {name=p56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 520 0 0 {name=CLOAD5 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=p57 lab=out}
C {lab_pin.sym} 800 550 0 1 {name=p58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=CLOAD6 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=p59 lab=out}
C {lab_pin.sym} 1200 550 0 1 {name=p60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=CLOAD7 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 1 {name=p61 lab=out}
C {lab_pin.sym} 1600 550 0 1 {name=p62 lab=vss}
