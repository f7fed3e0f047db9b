feedback_charge: charge that the Cf reset leaves on the summing node as it opens

.include build/xschem/bias.spice
.include build/xschem/reference.spice
.include build/xschem/phases.spice

* The real bias and reference set the level; vref, the summing node and the output are held at
* it. A summing node held by a source takes more of the opening's charge than one floating on Cf
* and Cp: -11.5 against -8.2 fC at ff_hot, 70 C, high range, so the figure is an upper estimate.
vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
venable bias_en 0 {vdd}
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xreference vdd 0 vbn vref_level reference
evref vref 0 vref_level 0 1
evg vg_level 0 vref_level 0 1
vsum vg_level vg 0
eout out 0 vref_level 0 1

* three measurements, as the sequencer runs them; the range is static
.param period=125n edge=0.3n start=0.3u cycle={3*period}
vsample sample_src 0 pulse(0 {vdd} {start} {edge} {edge} {period-edge} {cycle})
vtransfer transfer_src 0 pulse(0 {vdd} {start+period} {edge} {edge} {2*period-edge} {cycle})
rsample sample_src sample 500
rtransfer transfer_src transfer 500
xphases vdd 0 sample transfer phi1 phi1_b phi1e phi1e_b phi2 phi2_b phases
vrange range_src 0 {vdd*range_high}
rrange range_src range_q 500

* Cf_b on its plates; both park at vref in the low range
xdut vdd 0 vg out vref phi1 phi1_b range_q cfb_vg cfb_out feedback
xcfb cfb_vg cfb_out sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=8

.options reltol=1e-4 chgtol=1e-15
.tran 0.1n {start+3*cycle+50n}
.control
run
* from just before the third sample's end to valid's fall, 62 ns before phi2 opens
meas tran open when v(phi1)={vdd/2} fall=3
meas tran transfer_fall when v(transfer)={vdd/2} fall=3
let before = open - 5n
let close = transfer_fall - 62n
meas tran taken integ i(vsum) from=before to=close
let charge_fc = taken * 1e15
echo "charge_fc = $&charge_fc"
.endc
.end
