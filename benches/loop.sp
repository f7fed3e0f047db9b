loop: OTA loop gain by Tian's method at the OTA input, in transfer or in the Cf reset loop

.include benches/integrator_fixture.sp

* phase held by DC levels: transfer (phi2) or sample with the Cf reset closed (phi1)
vsample sample_src 0 {vdd*reset_loop}
vtransfer transfer_src 0 {vdd*(1-reset_loop)}
rsample sample_src sample 500
rtransfer transfer_src transfer 500
vrange range_src 0 {vdd*range_high}
rrange range_src range_q 500
vline line_src 0 {vdd-1.0}

* DC path for the summing node in transfer, where only capacitors close the loop:
* a 1 GH inductor ties it to the output at DC and is open above 1 kHz
lsumming xint.vg vout 1G

* current injection for the second of the two runs
iinject 0 xint.vg dc 0 ac 0

.control
op
alter @v.xint.vloop[acmag] = 1
ac dec 20 1k 2G
let voltage_run_v = v(xint.vg)
let voltage_run_i = i(v.xint.vloop)
alter @v.xint.vloop[acmag] = 0
alter iinject acmag = 1
ac dec 20 1k 2G
let loop_gain = -1/(1 - 1/(2*(ac1.voltage_run_i*v(xint.vg) - ac1.voltage_run_v*i(v.xint.vloop)) + ac1.voltage_run_v + i(v.xint.vloop)))
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
let pm_deg = 180 + phase_at_unity
let unity_mhz = unity / 1e6
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"
.endc
.end
