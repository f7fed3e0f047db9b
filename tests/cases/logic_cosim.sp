lucentblock logic through d_cosim, one reset pass

.param vdd=1.8
.include ../../spice/logic.sp

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclock clock_source clk 100
vreset rst_n 0 pwl(0 0 400n 0 401n {vdd})
vsleep power_down 0 0
vstart start 0 pwl(0 0 800n 0 801n {vdd})
vhigh high 0 {vdd}

* Seed 16'hACE1, range high
xlogic vdd 0 clk rst_n power_down start high
+ high 0 0 0 0 high high high 0 0 high high 0 high 0 high
+ bias_en pixel_reset sample transfer
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ range_q valid pass index0 index1 index2 busy logic

.control
set num_threads=1
tran 0.1n 5u
wrdata cosim.txt v(clk) v(sample) v(valid) v(bias_en) v(pixel_reset)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
.endc

.end
