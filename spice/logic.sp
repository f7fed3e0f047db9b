* lucentblock logic, its RTL co-simulated in Icarus through d_cosim

.subckt logic vdd vss clk rst_n power_down start range_high
+ seed0 seed1 seed2 seed3 seed4 seed5 seed6 seed7 seed8 seed9 seed10 seed11 seed12 seed13 seed14 seed15
+ bias_en pixel_reset sample transfer
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ range_q valid pass index0 index1 index2 busy

* Pins to logic levels at half the supply
a_inputs
+ [%vd(clk vss) %vd(rst_n vss) %vd(power_down vss) %vd(start vss) %vd(range_high vss)
+ %vd(seed15 vss) %vd(seed14 vss) %vd(seed13 vss) %vd(seed12 vss)
+ %vd(seed11 vss) %vd(seed10 vss) %vd(seed9 vss) %vd(seed8 vss)
+ %vd(seed7 vss) %vd(seed6 vss) %vd(seed5 vss) %vd(seed4 vss)
+ %vd(seed3 vss) %vd(seed2 vss) %vd(seed1 vss) %vd(seed0 vss)]
+ [clk_d rst_n_d power_down_d start_d range_high_d
+ seed15_d seed14_d seed13_d seed12_d seed11_d seed10_d seed9_d seed8_d
+ seed7_d seed6_d seed5_d seed4_d seed3_d seed2_d seed1_d seed0_d]
+ to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Each vector goes most significant bit first, as the bridge to Icarus takes it. The delay
* stands for clock to output of a flip-flop.
a_logic
+ [clk_d rst_n_d power_down_d start_d range_high_d
+ seed15_d seed14_d seed13_d seed12_d seed11_d seed10_d seed9_d seed8_d
+ seed7_d seed6_d seed5_d seed4_d seed3_d seed2_d seed1_d seed0_d]
+ [bias_en_d pixel_reset_d sample_d transfer_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ range_q_d valid_d pass_d index2_d index1_d index0_d busy_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/logic/lucentblock_logic.vvp"]

* Logic levels to the supply, each through the drive of a logic cell
a_outputs
+ [bias_en_d pixel_reset_d sample_d transfer_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ range_q_d valid_d pass_d index2_d index1_d index0_d busy_d]
+ [%vd(bias_en_out vss) %vd(pixel_reset_out vss) %vd(sample_out vss) %vd(transfer_out vss)
+ %vd(sel15_out vss) %vd(sel14_out vss) %vd(sel13_out vss) %vd(sel12_out vss)
+ %vd(sel11_out vss) %vd(sel10_out vss) %vd(sel9_out vss) %vd(sel8_out vss)
+ %vd(sel7_out vss) %vd(sel6_out vss) %vd(sel5_out vss) %vd(sel4_out vss)
+ %vd(sel3_out vss) %vd(sel2_out vss) %vd(sel1_out vss) %vd(sel0_out vss)
+ %vd(range_q_out vss) %vd(valid_out vss) %vd(pass_out vss)
+ %vd(index2_out vss) %vd(index1_out vss) %vd(index0_out vss) %vd(busy_out vss)]
+ to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.3n t_fall=0.3n

r_bias_en bias_en_out bias_en 500
r_pixel_reset pixel_reset_out pixel_reset 500
r_sample sample_out sample 500
r_transfer transfer_out transfer 500
r_sel0 sel0_out sel0 500
r_sel1 sel1_out sel1 500
r_sel2 sel2_out sel2 500
r_sel3 sel3_out sel3 500
r_sel4 sel4_out sel4 500
r_sel5 sel5_out sel5 500
r_sel6 sel6_out sel6 500
r_sel7 sel7_out sel7 500
r_sel8 sel8_out sel8 500
r_sel9 sel9_out sel9 500
r_sel10 sel10_out sel10 500
r_sel11 sel11_out sel11 500
r_sel12 sel12_out sel12 500
r_sel13 sel13_out sel13 500
r_sel14 sel14_out sel14 500
r_sel15 sel15_out sel15 500
r_range_q range_q_out range_q 500
r_valid valid_out valid 500
r_pass pass_out pass 500
r_index0 index0_out index0 500
r_index1 index1_out index1 500
r_index2 index2_out index2 500
r_busy busy_out busy 500

.ends logic
