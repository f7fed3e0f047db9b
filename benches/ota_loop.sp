ota_loop: drawn OTA alone, loop gain by Tian's method in the transfer or the Cf reset loop

.include build/xschem/bias.spice
.include build/xschem/reference.spice

* supplies, reference current and the reference level on the non-inverting input
vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
venable enable_src 0 {vdd}
renable enable_src bias_en 500
xbias vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias
xreference vdd 0 vbn vref reference

* loop probe between the summing node and the inverting input
vloop vg ota_in 0
xdut vdd 0 vref ota_in vout vbn vbn_cas vbp vbp_cas ota
iinject 0 vg dc 0 ac 0

* phase levels: transfer (reset_loop = 0) or sample with the Cf reset closed (reset_loop = 1)
vreset reset_src 0 {vdd*reset_loop}
vreset_b reset_b_src 0 {vdd*(1-reset_loop)}
rreset reset_src reset 500
rreset_b reset_b_src reset_b 500

* feedback: 8 units of Cf_a, and Cf_b's 8 more in the high range
xcf vg vout sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m={8+8*range_high}

* Cf reset, sized as in the feedback cell
xreset_n vg reset vout 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p vg reset_b vout vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sixteen Cs with the branches' bottom-plate switches side by side: on vg in transfer, on vref in sample.
* One wide device stands for sixteen switches; the kit bins it on its total width, so its
* resistance is near the branches' rather than equal to it.
xcs bottom top sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=16
xbottom_vg bottom reset vg vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xbottom_ref bottom reset_b vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xtop_ref top 0 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* loads: the ADC, and the feedback cell's 6 x 1.03 pF
cadc vout 0 1p
xload vout 0 sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1 m=6

* wire loads, estimated as in the integrator
cwire_vg vg 0 100f
cwire_vout vout 0 50f

* DC path for the summing node in transfer: 1 GH carries DC and is open above 1 kHz
lsumming vg vout 1G

.control
op
alter @vloop[acmag] = 1
ac dec 20 1k 2G
let voltage_run_v = v(vg)
let voltage_run_i = i(vloop)
alter @vloop[acmag] = 0
alter iinject acmag = 1
ac dec 20 1k 2G
let loop_gain = -1/(1 - 1/(2*(ac1.voltage_run_i*v(vg) - ac1.voltage_run_v*i(vloop)) + ac1.voltage_run_v + i(vloop)))
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
meas ac loop_gain_1k_db find loop_db at=1e3
let pm_deg = 180 + phase_at_unity
let unity_mhz = unity / 1e6
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"
.endc
.end
