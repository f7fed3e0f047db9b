model segment, high range: the first six measurements of a reset pass, woken from sleep, under bright light

.include benches/model/segment_fixture.sp

* host: asleep from the start with start raised, released at 500 ns into WAKE and the reset pass,
* which is cut after its sixth measurement; the model's harness reads these times from here
.param release=500n start_rise=100n start_fall=2u stop=3.3u
vpower_down power_down_src 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
vstart start_src 0 pwl(0 0 {start_rise} 0 {start_rise+2n} {vdd} {start_fall} {vdd} {start_fall+2n} 0)
vrange range_src 0 {vdd}

* seed 0x3F56: 7, 6, 10, 7, 9 and 12 lines selected, so the held output moves more than 0.2 V
vseed0 seed0_src 0 0
vseed1 seed1_src 0 {vdd}
vseed2 seed2_src 0 {vdd}
vseed3 seed3_src 0 0
vseed4 seed4_src 0 {vdd}
vseed5 seed5_src 0 0
vseed6 seed6_src 0 {vdd}
vseed7 seed7_src 0 0
vseed8 seed8_src 0 {vdd}
vseed9 seed9_src 0 {vdd}
vseed10 seed10_src 0 {vdd}
vseed11 seed11_src 0 {vdd}
vseed12 seed12_src 0 {vdd}
vseed13 seed13_src 0 {vdd}
vseed14 seed14_src 0 0
vseed15 seed15_src 0 0

* light: a broad glow over row 0, column 1 of the block, 4.50 to 4.99 nA, so that every line falls
* 0.35 to 0.39 V at tt, near the high range's full scale, by the sixth measurement
iphoto0 diode0 0 4.957n
iphoto1 diode1 0 4.992n
iphoto2 diode2 0 4.939n
iphoto3 diode3 0 4.795n
iphoto4 diode4 0 4.948n
iphoto5 diode5 0 4.983n
iphoto6 diode6 0 4.930n
iphoto7 diode7 0 4.786n
iphoto8 diode8 0 4.849n
iphoto9 diode9 0 4.885n
iphoto10 diode10 0 4.831n
iphoto11 diode11 0 4.688n
iphoto12 diode12 0 4.661n
iphoto13 diode13 0 4.697n
iphoto14 diode14 0 4.643n
iphoto15 diode15 0 4.500n

.end
