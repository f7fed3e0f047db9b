gain: low-range over high-range gain, DC lines through a source resistance

.include benches/integrator_fixture.sp

* timing: one slot of 375 ns is sample, transfer and hold, after 0.1 us from the operating point
.param period=125n edge=0.3n start=0.1u slot={3*period}
.param level_a={vdd-0.8} level_b={vdd-1.0}

* slots 0 and 1 high range, the range changes inside the sample of slot 2, slots 2 and 3 low range
vsample sample_src 0 pulse(0 {vdd} {start} {edge} {edge} {period-edge} {slot})
vtransfer transfer_src 0 pulse(0 {vdd} {start+period} {edge} {edge} {2*period-edge} {slot})
rsample sample_src sample 500
rtransfer transfer_src transfer 500
vrange range_src 0 pwl(0 {vdd} {start+2*slot+20n} {vdd} {start+2*slot+20n+edge} 0)
rrange range_src range_q 500

* lines step by 0.2 V during the hold of slot 0 and back during the hold of slot 2
vline line_src 0 pwl(0 {level_a}
+ {start+0.9*slot} {level_a} {start+0.9*slot+10n} {level_b}
+ {start+2.9*slot} {level_b} {start+2.9*slot+10n} {level_a})

* ADC sampling marker: high from the start of hold to mid-hold, as valid; each reading is
* taken as it falls, so the instants follow the timing above
vvalid valid 0 pulse(0 {vdd} {start+2*period} {edge} {edge} {period/2-edge} {slot})

* KLU: the sparse solver's figures in less time (design notes, Sign-off time); .noise needs the sparse solver
.options klu

* steps stay at 1 ns: at 2 ns the ratio moved by up to 0.7% at ff_hot (design notes, Sign-off time).
* The run ends a quarter period after the last reading.
.tran 1n {start+3*slot+2.75*period}
.control
run
meas tran high_a find v(vout) when v(valid)=0.9 fall=1
meas tran high_b find v(vout) when v(valid)=0.9 fall=2
meas tran low_a find v(vout) when v(valid)=0.9 fall=4
meas tran low_b find v(vout) when v(valid)=0.9 fall=3
meas tran line_high_a find v(line_src) when v(valid)=0.9 fall=1
meas tran line_high_b find v(line_src) when v(valid)=0.9 fall=2
meas tran line_low_a find v(line_src) when v(valid)=0.9 fall=4
meas tran line_low_b find v(line_src) when v(valid)=0.9 fall=3
let gain_high = (high_a - high_b) / (16 * (line_high_a - line_high_b))
let gain_low = (low_a - low_b) / (16 * (line_low_a - line_low_b))
let ratio_value = gain_low / gain_high
echo "gain_high = $&gain_high"
echo "gain_low = $&gain_low"
echo "ratio = $&ratio_value"
.endc
.end
