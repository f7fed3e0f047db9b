noise: correlated-pair output noise, all sixteen pixels selected, an estimate from .noise plus sampled kT/C

.include spice/pixel_array.sp
.include spice/integrator.sp
.include spice/lucentblock.sp

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u
xdut vdd 0 iref bias_en pixel_reset sample transfer range_q vout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ lucentblock
cadc vout 0 1p

* frozen phase: the control block sets sample or transfer high
venable bias_en 0 {vdd}
vreset pixel_reset 0 0
vsample sample_src 0 0
vtransfer transfer_src 0 0
rsample sample_src sample 500
rtransfer transfer_src transfer 500
vrange range_src 0 {vdd*range_high}
rrange range_src range_q 500
vselect select_src 0 {vdd}
rselect0 select_src sel0 500
rselect1 select_src sel1 500
rselect2 select_src sel2 500
rselect3 select_src sel3 500
rselect4 select_src sel4 500
rselect5 select_src sel5 500
rselect6 select_src sel6 500
rselect7 select_src sel7 500
rselect8 select_src sel8 500
rselect9 select_src sel9 500
rselect10 select_src sel10 500
rselect11 select_src sel11 500
rselect12 select_src sel12 500
rselect13 select_src sel13 500
rselect14 select_src sel14 500
rselect15 select_src sel15 500

* DC paths that a held circuit lacks: the integrating diodes, and the summing node tied to the
* output. The 10 TH inductors carry DC, add no noise and are open from 1 Hz, below the 10 Hz
* start of the analyses.
vdiode_level diode_level 0 {vdd-0.05}
ldiode0 diode0 diode_level 10T
ldiode1 diode1 diode_level 10T
ldiode2 diode2 diode_level 10T
ldiode3 diode3 diode_level 10T
ldiode4 diode4 diode_level 10T
ldiode5 diode5 diode_level 10T
ldiode6 diode6 diode_level 10T
ldiode7 diode7 diode_level 10T
ldiode8 diode8 diode_level 10T
ldiode9 diode9 diode_level 10T
ldiode10 diode10 diode_level 10T
ldiode11 diode11 diode_level 10T
ldiode12 diode12 diode_level 10T
ldiode13 diode13 diode_level 10T
ldiode14 diode14 diode_level 10T
ldiode15 diode15 diode_level 10T
lsumming xdut.xintegrator.vg vout 10T

* noise input reference, needed by the noise command only
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* sum of the sixteen branch voltages as phi1e opens, a noiseless probe
bbranches branches 0 v =
+ v(xdut.xintegrator.top0) - v(xdut.xintegrator.bottom0) + v(xdut.xintegrator.top1) - v(xdut.xintegrator.bottom1)
+ + v(xdut.xintegrator.top2) - v(xdut.xintegrator.bottom2) + v(xdut.xintegrator.top3) - v(xdut.xintegrator.bottom3)
+ + v(xdut.xintegrator.top4) - v(xdut.xintegrator.bottom4) + v(xdut.xintegrator.top5) - v(xdut.xintegrator.bottom5)
+ + v(xdut.xintegrator.top6) - v(xdut.xintegrator.bottom6) + v(xdut.xintegrator.top7) - v(xdut.xintegrator.bottom7)
+ + v(xdut.xintegrator.top8) - v(xdut.xintegrator.bottom8) + v(xdut.xintegrator.top9) - v(xdut.xintegrator.bottom9)
+ + v(xdut.xintegrator.top10) - v(xdut.xintegrator.bottom10) + v(xdut.xintegrator.top11) - v(xdut.xintegrator.bottom11)
+ + v(xdut.xintegrator.top12) - v(xdut.xintegrator.bottom12) + v(xdut.xintegrator.top13) - v(xdut.xintegrator.bottom13)
+ + v(xdut.xintegrator.top14) - v(xdut.xintegrator.bottom14) + v(xdut.xintegrator.top15) - v(xdut.xintegrator.bottom15)

* held output from the sample: (Cs/Cf) times that sum, less the charge that the plates' own
* parasitic and the summing node's Cp hold at the sample, over Cf. The gains are DC sources set
* once the capacitances are measured, so the product with them is linear in the noise analysis.
vsampled_gain sampled_gain 0 0
vplate_gain plate_gain 0 0
vmemory_gain memory_gain 0 0
bsampled sampled 0 v = v(sampled_gain) * v(branches) - v(plate_gain) * v(plates)
+ - v(memory_gain) * v(xdut.xintegrator.vg)

* the state just after phi1e opens, for the plate node's capacitance: phi1e_b held high through
* rforce_phi1e, which is 1 Tohm except in that measurement. The bottom plates then float near vref,
* between the open MBOTREF and MBOTVG.
vforce_phi1e force_phi1e 0 {vdd}
rforce_phi1e force_phi1e xdut.xintegrator.phi1e_b 1T
iprobe_plate 0 xdut.xintegrator.bottom0 dc 0 ac 0
iprobe_top 0 xdut.xintegrator.top0 dc 0 ac 0
bplates plates 0 v =
+ v(xdut.xintegrator.bottom0) + v(xdut.xintegrator.bottom1) + v(xdut.xintegrator.bottom2) + v(xdut.xintegrator.bottom3)
+ + v(xdut.xintegrator.bottom4) + v(xdut.xintegrator.bottom5) + v(xdut.xintegrator.bottom6) + v(xdut.xintegrator.bottom7)
+ + v(xdut.xintegrator.bottom8) + v(xdut.xintegrator.bottom9) + v(xdut.xintegrator.bottom10) + v(xdut.xintegrator.bottom11)
+ + v(xdut.xintegrator.bottom12) + v(xdut.xintegrator.bottom13) + v(xdut.xintegrator.bottom14) + v(xdut.xintegrator.bottom15)

* shared sources: currents into vref and vbn, driven in their own .ac only
iprobe_vref 0 xdut.vref dc 0 ac 0
iprobe_vbn 0 xdut.vbn dc 0 ac 0
iprobe_vg 0 xdut.xintegrator.vg dc 0 ac 0

* temperature of the run, read back by the control block
btemperature temperature 0 v=temper

.control
op
let vdd_level = v(vdd)
let range_level = v(range_src) / vdd_level
let kelvin = v(temperature) + 273.15
set vdd_value = "$&vdd_level"
set range_value = "$&range_level"
set kelvin_value = "$&kelvin"

* both phases off, as the reset opens: the summing node's Cp from the gain 1 + Cp/Cf from
* vref to vout, at 1 kHz where the floating plates' leakage plays no part
alter @iprobe_vref[acmag] = 1
ac lin 1 1k 1k
let reset_gain = real(v(vout) / v(xdut.vref))
set reset_gain_value = "$&reset_gain"
alter @iprobe_vref[acmag] = 0

* just after phi1e opens: the plate node's capacitance Cs + Cpar from a current into bottom0, and
* the divider r = Cs / (Cs + Cpar) from a current into top0. The top plate sits on the line,
* whose follower is about 12 kOhm at 1 MHz, so it moves with the bottom plate by a = v(top0) /
* v(bottom0) and the current alone reads the node about 0.2 fF low. With Y = I / (j w v(bottom0))
* = Cs (1 - a) + Cpar, the node is Y / (1 - r a).
alter vsample dc = $vdd_value
alter rforce_phi1e = 1
alter @iprobe_plate[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let admittance = 1 / v(xdut.xintegrator.bottom0)
let moved = v(xdut.xintegrator.top0) / v(xdut.xintegrator.bottom0)
let y_re = imag(admittance) / omega
let y_im = -real(admittance) / omega
let a_re = real(moved)
let a_im = imag(moved)
set y_re_value = "$&y_re"
set y_im_value = "$&y_im"
set a_re_value = "$&a_re"
set a_im_value = "$&a_im"
alter @iprobe_plate[acmag] = 0
alter @iprobe_top[acmag] = 1
ac lin 1 1meg 1meg
let divider = v(xdut.xintegrator.bottom0) / v(xdut.xintegrator.top0)
let r_re = real(divider)
let r_im = imag(divider)
let d_re = 1 - (r_re * $a_re_value - r_im * $a_im_value)
let d_im = -(r_re * $a_im_value + r_im * $a_re_value)
let d_mag = d_re^2 + d_im^2
let plate_re = ($y_re_value * d_re + $y_im_value * d_im) / d_mag
let plate_im = ($y_im_value * d_re - $y_re_value * d_im) / d_mag
let plate = plate_re
let cs = r_re * plate_re - r_im * plate_im
set plate_value = "$&plate"
set cs_value = "$&cs"
alter @iprobe_top[acmag] = 0
alter rforce_phi1e = 1T
alter vsample dc = 0

* transfer: the held output
alter vtransfer dc = $vdd_value
noise v(vout) vnoise_input dec 20 10 10G 1
setplot previous
write noise_held.raw

* transfer: Cf from a current into vg, and the summing node's Cp with the bottom plates on it
alter @iprobe_vg[acmag] = 1
ac lin 1 1k 1k
let cf = 1 / (2*pi*frequency * imag(v(vout)))
set cf_value = "$&cf"
alter @iprobe_vg[acmag] = 0
alter @iprobe_vref[acmag] = 1
ac dec 20 10 10G
write response_vref_held.raw v(vout) v(xdut.vref)
let cp = $cf_value * (real(v(vout)[0] / v(xdut.vref)[0]) - 1)
let cp_reset = $cf_value * ($reset_gain_value - 1)
let sampled_gain = $cs_value / $cf_value
let plate_gain = ($plate_value - $cs_value) / $cf_value
let memory_gain = cp_reset / $cf_value
alter @iprobe_vref[acmag] = 0
echo "kelvin $kelvin_value" > noise_circuit.txt
echo "range_high $range_value" >> noise_circuit.txt
echo "cs $cs_value" >> noise_circuit.txt
echo "plate $plate_value" >> noise_circuit.txt
echo "cf $cf_value" >> noise_circuit.txt
echo "cp $&cp" >> noise_circuit.txt
echo "cp_reset $&cp_reset" >> noise_circuit.txt
alter vsampled_gain dc = $&sampled_gain
alter vplate_gain dc = $&plate_gain
alter vmemory_gain dc = $&memory_gain

* transfer: the held output's response to vbn and to the OTA's input
alter @iprobe_vbn[acmag] = 1
ac dec 20 10 10G
write response_vbn_held.raw v(vout) v(xdut.vbn)
alter @iprobe_vbn[acmag] = 0
alter @v.xdut.xintegrator.vloop[acmag] = 1
ac dec 20 10 10G
write response_ota_held.raw v(vout)
alter @v.xdut.xintegrator.vloop[acmag] = 0

* sample: the held output's part from the sample, and its response to the same sources
alter vtransfer dc = 0
alter vsample dc = $vdd_value
noise v(sampled) vnoise_input dec 20 10 10G 1
setplot previous
write noise_sampled.raw
alter @iprobe_vref[acmag] = 1
ac dec 20 10 10G
write response_vref_sample.raw v(sampled) v(xdut.vref)
alter @iprobe_vref[acmag] = 0
alter @iprobe_vbn[acmag] = 1
ac dec 20 10 10G
write response_vbn_sample.raw v(sampled) v(xdut.vbn)
alter @iprobe_vbn[acmag] = 0
alter @v.xdut.xintegrator.vloop[acmag] = 1
ac dec 20 10 10G
write response_ota_sample.raw v(sampled)
alter @v.xdut.xintegrator.vloop[acmag] = 0
.endc
.end
