power: supply current asleep, then supply power through one pass

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp
.include benches/logic_fixture.sp

xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p

* asleep until 2.5 us with start pending, then WAKE and the reset pass
vpower_down power_down_src 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
vstart start_src 0 pwl(0 0 1.0u 0 1.002u {vdd} 4.0u {vdd} 4.002u 0)
vrange range_src 0 {vdd}
* seed 0xACE1 in every frame
vseed0 seed0_src 0 {vdd}
vseed1 seed1_src 0 0
vseed2 seed2_src 0 0
vseed3 seed3_src 0 0
vseed4 seed4_src 0 0
vseed5 seed5_src 0 {vdd}
vseed6 seed6_src 0 {vdd}
vseed7 seed7_src 0 {vdd}
vseed8 seed8_src 0 0
vseed9 seed9_src 0 0
vseed10 seed10_src 0 {vdd}
vseed11 seed11_src 0 {vdd}
vseed12 seed12_src 0 0
vseed13 seed13_src 0 {vdd}
vseed14 seed14_src 0 0
vseed15 seed15_src 0 {vdd}

* moderate light on every pixel
iphoto0 diode0 0 0.5n
iphoto1 diode1 0 0.5n
iphoto2 diode2 0 0.5n
iphoto3 diode3 0 0.5n
iphoto4 diode4 0 0.5n
iphoto5 diode5 0 0.5n
iphoto6 diode6 0 0.5n
iphoto7 diode7 0 0.5n
iphoto8 diode8 0 0.5n
iphoto9 diode9 0 0.5n
iphoto10 diode10 0 0.5n
iphoto11 diode11 0 0.5n
iphoto12 diode12 0 0.5n
iphoto13 diode13 0 0.5n
iphoto14 diode14 0 0.5n
iphoto15 diode15 0 0.5n

* pixels start just reset: a pixel left dark-saturated at power-up, reset through the
* co-simulated logic, stalls ngspice's time step (see the design notes)
.ic v(diode0)={vdd-0.2} v(diode1)={vdd-0.2} v(diode2)={vdd-0.2} v(diode3)={vdd-0.2} v(diode4)={vdd-0.2} v(diode5)={vdd-0.2} v(diode6)={vdd-0.2} v(diode7)={vdd-0.2}
+ v(diode8)={vdd-0.2} v(diode9)={vdd-0.2} v(diode10)={vdd-0.2} v(diode11)={vdd-0.2} v(diode12)={vdd-0.2} v(diode13)={vdd-0.2} v(diode14)={vdd-0.2} v(diode15)={vdd-0.2}

* KLU: the sparse solver's figures in less time (design notes, Sign-off time); .noise needs the sparse solver
.options klu
.tran 1n 6.5u
.control
run
* the logic is co-simulated and draws nothing from vsupply; the iref rail is apart
meas tran sleep_current avg i(vsupply) from=1.5u to=2.5u
meas tran pass_start when v(busy)=0.9 rise=1
meas tran pass_end when v(busy)=0.9 fall=1
let from_time = pass_start + 10n
let to_time = pass_end - 10n
meas tran active_current avg i(vsupply) from=$&from_time to=$&to_time
let sleep_ua = -sleep_current * 1e6
let active_mw = -active_current * v(vdd)[0] * 1e3
echo "sleep_ua = $&sleep_ua"
echo "active_mw = $&active_mw"
.endc
.end
