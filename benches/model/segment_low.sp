model segment, low range: the first six measurements of a reset pass, woken from sleep, under bright light

.include benches/model/segment_fixture.sp

* host: asleep from the start with start raised, released at 500 ns into WAKE and the reset pass,
* which is cut after its sixth measurement; the model's harness reads these times from here
.param release=500n start_rise=100n start_fall=2u stop=3.3u
vpower_down power_down_src 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
vstart start_src 0 pwl(0 0 {start_rise} 0 {start_rise+2n} {vdd} {start_fall} {vdd} {start_fall+2n} 0)
vrange range_src 0 0

* seed 0xC25F: 8, 5, 6, 8, 9 and 12 lines selected, so the held output moves more than 0.2 V
vseed0 seed0_src 0 {vdd}
vseed1 seed1_src 0 {vdd}
vseed2 seed2_src 0 {vdd}
vseed3 seed3_src 0 {vdd}
vseed4 seed4_src 0 {vdd}
vseed5 seed5_src 0 0
vseed6 seed6_src 0 {vdd}
vseed7 seed7_src 0 0
vseed8 seed8_src 0 0
vseed9 seed9_src 0 {vdd}
vseed10 seed10_src 0 0
vseed11 seed11_src 0 0
vseed12 seed12_src 0 0
vseed13 seed13_src 0 0
vseed14 seed14_src 0 {vdd}
vseed15 seed15_src 0 {vdd}

* light: a broad glow over row 3, column 2 of the block, 2.21 to 2.45 nA, so that every line falls
* 0.17 to 0.19 V at tt, near the low range's full scale, by the sixth measurement
iphoto0 diode0 0 2.205n
iphoto1 diode1 0 2.274n
iphoto2 diode2 0 2.302n
iphoto3 diode3 0 2.290n
iphoto4 diode4 0 2.294n
iphoto5 diode5 0 2.363n
iphoto6 diode6 0 2.391n
iphoto7 diode7 0 2.379n
iphoto8 diode8 0 2.342n
iphoto9 diode9 0 2.411n
iphoto10 diode10 0 2.439n
iphoto11 diode11 0 2.427n
iphoto12 diode12 0 2.350n
iphoto13 diode13 0 2.419n
iphoto14 diode14 0 2.447n
iphoto15 diode15 0 2.435n

.end
