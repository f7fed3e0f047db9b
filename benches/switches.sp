switches: on-resistance of each branch and feedback switch at its working level

* the real bias and reference set vref, so the levels follow the corner
vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
venable bias_en 0 {vdd}
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xreference vdd 0 vbn vref reference

* test levels: each closed switch carries 1 mV from a copy of its working level
.param low_level=0.45
elevel_ref ref 0 vref 0 1
vdrop ref ref_dn 1m
vhigh high 0 {vdd}
vlow low 0 0
vline_low line_low 0 {low_level}
vline_low_dn line_low_dn 0 {low_level-1m}

* branch switches, one instance each: line vref vg top bottom sel phi1 phi1_b phi1e_b phi2 phi2_b
xbottom_ref vdd 0 ref vref ref ref bottom_ref low low high low low high branch
vbottom_ref bottom_ref ref_dn 0
xbottom_vg vdd 0 ref vref ref ref bottom_vg low low high high high low branch
vbottom_vg bottom_vg ref_dn 0
xtop_ref vdd 0 ref vref ref top_ref ref low low high high high high branch
vtop_ref top_ref ref_dn 0
xline_high vdd 0 ref vref ref line_high ref high high low high low high branch
vline_high line_high ref_dn 0
xline_low vdd 0 line_low vref ref line_low_top ref high high low high low high branch
vline_low_top line_low_top line_low_dn 0

* feedback switches: vg out vref phi1 phi1_b range_q cfb_vg cfb_out
xreset vdd 0 ref reset_out vref high low low ref ref feedback
vreset_out reset_out ref_dn 0
xrange_vg vdd 0 ref ref vref low high high range_vg ref feedback
vrange_vg range_vg ref_dn 0
xrange_out vdd 0 ref ref vref low high high ref range_out feedback
vrange_out range_out ref_dn 0
xrange_out_low vdd 0 ref line_low vref low high high ref range_out_low feedback
vrange_out_low range_out_low line_low_dn 0

.control
op
let vref_level = v(vref)
let bottom_ref_kohm = 1e-6 / i(vbottom_ref)
let bottom_vg_kohm = 1e-6 / i(vbottom_vg)
let top_ref_kohm = 1e-6 / i(vtop_ref)
let line_high_kohm = 1e-6 / i(vline_high)
let line_low_kohm = 1e-6 / i(vline_low_top)
let reset_kohm = 1e-6 / i(vreset_out)
let range_vg_kohm = 1e-6 / i(vrange_vg)
let range_out_high_kohm = 1e-6 / i(vrange_out)
let range_out_low_kohm = 1e-6 / i(vrange_out_low)
echo "vref_v = $&vref_level"
echo "bottom_ref_kohm = $&bottom_ref_kohm"
echo "bottom_vg_kohm = $&bottom_vg_kohm"
echo "top_ref_kohm = $&top_ref_kohm"
echo "line_high_kohm = $&line_high_kohm"
echo "line_low_kohm = $&line_low_kohm"
echo "reset_kohm = $&reset_kohm"
echo "range_vg_kohm = $&range_vg_kohm"
echo "range_out_high_kohm = $&range_out_high_kohm"
echo "range_out_low_kohm = $&range_out_low_kohm"
.endc
.end
