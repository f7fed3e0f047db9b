v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=diode}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=reset_b}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=select_b}
C {iopin.sym} -300 0 0 0 {name=p6 lab=line}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MRESET L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=diode}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=reset_b}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vdd}
T {hard reset to vdd, minimum width for a small charge kick. L=0.35: at ff, 70 C a 0.15 um channel leaks about 0.2 nA into the diode, more than a dim pixel collects; 0.35 um leaks 0.3 pA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFOLLOW L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p11 lab=drain}
C {lab_pin.sym} 380 0 0 0 {name=p12 lab=diode}
C {lab_pin.sym} 420 30 0 1 {name=p13 lab=line}
C {lab_pin.sym} 420 0 0 1 {name=p14 lab=vss}
T {lvt follower: 0.8 V Vgs at 5 uA leaves the line near 1 V at reset; L=0.5 for 1/f and matching} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MSELECT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p15 lab=drain}
C {lab_pin.sym} 780 0 0 0 {name=p16 lab=select_b}
C {lab_pin.sym} 820 -30 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=p18 lab=vdd}
T {select in the drain, where a pfet has full overdrive} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 0 0 0 {name=DPHOTO model=diode_pw2nd_05v5 area=25 perim=20 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1200 -30 0 1 {name=p20 lab=diode}
T {photodiode junction, about 20 fF with the follower gate} 1240 40 0 0 0.2 0.2 {}
