v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vbn_cas}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=vbp_cas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MINP L=0.5 W=160 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=fold_a}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vss}
T {lvt pair at 1.0 uA/um: gm/Id 18, 3.0 mS each at 160 uA at ss, 1.62 V, 70 C. L=0.5 keeps ro up and the load on vg near 0.35 pF} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MINN L=0.5 W=160 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=fold_b}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTAIL L=1 W=80 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l21 lab=vss}
T {tail 330 uA from vbn. L=1 rather than 2 keeps the gate load on vbn near 0.5 pF for wake} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MFA L=1 W=96 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1220 330 0 1 {name=l24 lab=fold_a}
C {lab_pin.sym} 1220 300 0 1 {name=l25 lab=vdd}
T {folding sources, twelve times the 8/1 vbp diode: 225 uA each, 62 uA left for the cascodes. 2.4 uA/um keeps vdsat near 0.24 V for the top of the swing} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MFB L=1 W=96 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=fold_b}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPCA L=0.8 W=56 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l30 lab=fold_a}
C {lab_pin.sym} 1180 600 0 0 {name=l31 lab=vbp_cas}
C {lab_pin.sym} 1220 630 0 1 {name=l32 lab=mirror}
C {lab_pin.sym} 1220 600 0 1 {name=l33 lab=vdd}
T {lvt cascodes at 62 uA. L=0.8 trades gain (gm*ro near 34) against the folding node pole (near 200 MHz)} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MPCB L=0.8 W=56 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l34 lab=fold_b}
C {lab_pin.sym} -20 900 0 0 {name=l35 lab=vbp_cas}
C {lab_pin.sym} 20 930 0 1 {name=l36 lab=out}
C {lab_pin.sym} 20 900 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNCA L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l38 lab=mirror}
C {lab_pin.sym} 1180 900 0 0 {name=l39 lab=vbn_cas}
C {lab_pin.sym} 1220 930 0 1 {name=l40 lab=sink_a}
C {lab_pin.sym} 1220 900 0 1 {name=l41 lab=vss}
T {wide-swing cascodes at 61 uA (tt, .op), L=1 for output resistance} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNCB L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l42 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l43 lab=vbn_cas}
C {lab_pin.sym} 20 1230 0 1 {name=l44 lab=sink_b}
C {lab_pin.sym} 20 1200 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MNMA L=1 W=14 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l46 lab=sink_a}
C {lab_pin.sym} 1180 1200 0 0 {name=l47 lab=mirror}
C {lab_pin.sym} 1220 1230 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l49 lab=vss}
T {lvt mirror at 61 uA (tt, .op), 4.3 uA/um against 4.2 in the first cut, so the same vdsat: lower model thermal noise than nfet_01v8 at equal gm. vdsat 0.16 V leaves room for a 0.4 V output at ss} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MNMB L=1 W=14 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l50 lab=sink_b}
C {lab_pin.sym} -20 1500 0 0 {name=l51 lab=mirror}
C {lab_pin.sym} 20 1530 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l53 lab=vss}
