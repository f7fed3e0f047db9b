reference_recovery: vref at the end of a transfer that takes sixteen full-scale top plates to it

.include build/xschem/bias.spice
.include build/xschem/phases.spice

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
venable bias_en 0 {vdd}
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xdut vdd 0 vbn vref reference
* the block's vref wiring, estimated
cwire vref 0 100f

* three measurements, as the sequencer runs them
.param period=125n edge=0.3n start=1u cycle={3*period}
vsample sample_src 0 pulse(0 {vdd} {start} {edge} {edge} {period-edge} {cycle})
vtransfer transfer_src 0 pulse(0 {vdd} {start+period} {edge} {edge} {2*period-edge} {cycle})
rsample sample_src sample 500
rtransfer transfer_src transfer 500
xphases vdd 0 sample transfer phi1 phi1_b phi1e phi1e_b phi2 phi2_b phases

* sixteen Cs whose lines sit 0.4 V (the high range's full scale) under vref in sample. Their top
* plates go to vref in transfer through the branches' top-plate switches, one wide device for
* sixteen; the bottom plates sit on the summing node, a fixed level here.
eline line_level 0 vref 0 1
vswing line_level line 0.4
xtop_line top phi1 line 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xtop_ref top phi2_b vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xcs top summing sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=16
vsumming summing 0 0.9

.options reltol=1e-4 chgtol=1e-15
.tran 0.2n {start+3*cycle+50n}
.control
run
* quiescent vref just before the first transfer; error 125 ns into the third
meas tran first_transfer when v(phi2)={vdd/2} rise=1
let before = first_transfer - 2n
meas tran quiet find v(vref) at=before
meas tran transfer_start when v(phi2)={vdd/2} rise=3
let transfer_end = transfer_start + 125n
meas tran settled find v(vref) at=transfer_end
let error_mv = abs(settled - quiet) * 1000
echo "error_mv = $&error_mv"
.endc
.end
