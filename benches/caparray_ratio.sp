caparray_ratio: (Cf_a + Cf_b) / Cf_a of the array as the summing node sees it

* The summing plates (every Cs bottom plate and cfa_vg) sit on one source at the reference
* level, cfb_vg on its own, and the current through them is the charge from the driven output
* plates. The low range drives cfa_out alone with Cf_b parked; the high range adds cfb_vg to the
* summing node and drives cfb_out too. Line-side plates and the parked Cf_b plates stay at vref.
.param level={vdd/2} freq=1meg

vsum sum 0 dc {level} ac 0
vcfb_vg cfb_vg 0 dc {level} ac 0
vline line 0 dc {level}

* output plates through a source resistance; the figures divide by the voltage at the plate
vdrive_a drive_a 0 dc {level} ac 1
vdrive_b drive_b 0 dc {level} ac 0
rdrive_a drive_a cfa_out 1k
rdrive_b drive_b cfb_out 1k

xdut
+ line sum line sum line sum line sum line sum line sum line sum line sum
+ line sum line sum line sum line sum line sum line sum line sum line sum
+ sum cfa_out cfb_vg cfb_out 0 caparray

.ac lin 1 {freq} {freq}
.control
run
let cf_low = imag(vsum#branch / v(cfa_out)) / (2 * pi * frequency)
* the second run opens a new plot, so the low-range figure is carried in a variable
set cf_low_value = $&cf_low
alter vdrive_b acmag = 1
run
let cf_high = imag((vsum#branch + vcfb_vg#branch) / v(cfa_out)) / (2 * pi * frequency)
let cf_low_ff = $cf_low_value * 1e15
let cf_high_ff = cf_high * 1e15
let ratio_value = cf_high / $cf_low_value
echo "cf_low_ff = $&cf_low_ff"
echo "cf_high_ff = $&cf_high_ff"
echo "ratio = $&ratio_value"
.endc
.end
