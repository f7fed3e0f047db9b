* supplies, reference current, 8 MHz clock and the sequencer, shared by the benches that run the logic
.include spice/logic.sp

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u

* 8 MHz clock with 1 ns edges, rising edges at 62.5 ns + k 125 ns
vclock clock_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclock clock_src clk 100

xlogic vdd 0 clk rst_n power_down start range_high
+ seed0 seed1 seed2 seed3 seed4 seed5 seed6 seed7 seed8 seed9 seed10 seed11 seed12 seed13 seed14 seed15
+ bias_en pixel_reset sample transfer
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ range_q valid pass index0 index1 index2 busy logic

* host inputs, each through 1 kOhm
* a reset pulse, so the logic sees the edge of its asynchronous reset
vrst rst_src 0 pwl(0 {vdd} 50n {vdd} 52n 0 0.3u 0 0.302u {vdd})
rrst rst_src rst_n 1k
rpower_down power_down_src power_down 1k
rstart start_src start 1k
rrange range_src range_high 1k
rseed0 seed0_src seed0 1k
rseed1 seed1_src seed1 1k
rseed2 seed2_src seed2 1k
rseed3 seed3_src seed3 1k
rseed4 seed4_src seed4 1k
rseed5 seed5_src seed5 1k
rseed6 seed6_src seed6 1k
rseed7 seed7_src seed7 1k
rseed8 seed8_src seed8 1k
rseed9 seed9_src seed9 1k
rseed10 seed10_src seed10 1k
rseed11 seed11_src seed11 1k
rseed12 seed12_src seed12 1k
rseed13 seed13_src seed13 1k
rseed14 seed14_src seed14 1k
rseed15 seed15_src seed15 1k
