branch_charge: charge that one branch takes from the summing node in a measurement, line at vref

.include build/xschem/bias.spice
.include build/xschem/reference.spice
.include build/xschem/phases.spice

* the real bias and reference set the level; vref and the line are held at it, and the summing
* node too, as the OTA holds it in transfer
vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
venable bias_en 0 {vdd}
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xreference vdd 0 vbn vref_level reference
evref vref 0 vref_level 0 1
evg vg_level 0 vref_level 0 1
vsum vg_level vg 0
eline line_level 0 vref_level 0 1
rline line_level line 10k

* three measurements: sample one clock, transfer and hold two; sel follows the row's selected
.param period=125n edge=0.3n start=0.3u cycle={3*period}
vsample sample_src 0 pulse(0 {vdd} {start} {edge} {edge} {period-edge} {cycle})
vtransfer transfer_src 0 pulse(0 {vdd} {start+period} {edge} {edge} {2*period-edge} {cycle})
rsample sample_src sample 500
rtransfer transfer_src transfer 500
xphases vdd 0 sample transfer phi1 phi1_b phi1e phi1e_b phi2 phi2_b phases
vselect select_src 0 {vdd*selected}
rselect select_src sel 500

xdut vdd 0 line vref vg top bottom sel phi1 phi1_b phi1e_b phi2 phi2_b branch
xcs bottom top sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1

.options reltol=1e-5 chgtol=1e-16
.tran 0.1n {start+3*cycle+50n}
.control
run
* the window of the third measurement: from the Cf reset's opening to valid's fall,
* 62 ns before phi2 opens
meas tran open when v(phi1)={vdd/2} fall=3
meas tran transfer_fall when v(transfer)={vdd/2} fall=3
let close = transfer_fall - 62n
meas tran taken integ i(vsum) from=open to=close
let charge_fc = taken * 1e15
echo "charge_fc = $&charge_fc"
.endc
.end
