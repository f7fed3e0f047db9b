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

* DC paths that a held circuit lacks, through 1 GH inductors that are open above 1 kHz
* and add no noise: the integrating diodes, and the summing node tied to the output at DC
vdiode_level diode_level 0 {vdd-0.05}
ldiode0 diode0 diode_level 1G
ldiode1 diode1 diode_level 1G
ldiode2 diode2 diode_level 1G
ldiode3 diode3 diode_level 1G
ldiode4 diode4 diode_level 1G
ldiode5 diode5 diode_level 1G
ldiode6 diode6 diode_level 1G
ldiode7 diode7 diode_level 1G
ldiode8 diode8 diode_level 1G
ldiode9 diode9 diode_level 1G
ldiode10 diode10 diode_level 1G
ldiode11 diode11 diode_level 1G
ldiode12 diode12 diode_level 1G
ldiode13 diode13 diode_level 1G
ldiode14 diode14 diode_level 1G
ldiode15 diode15 diode_level 1G
lsumming xdut.xintegrator.vg vout 1G

* noise input reference, needed by the noise command only
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* temperature of the run, read back by the control block
btemperature temperature 0 v=temper

* the pair: two samples 5 us apart, rounded up from the 4.5 to 4.7 us of the frame bench. Its
* variance weights each noise density by 2 (1 - cos(2 pi f T)); the weight used,
* 2 x^2 / (2 + x^2) with x = 2 pi f T, follows it below 1/T and takes its average of 2 above,
* where dec 20 points can't follow the ripple. Noise that builds up on the integrating diodes
* over a longer integration is not included.

.control
* scalars kept as variables, because each analysis starts a new plot
op
let vdd_level = v(vdd)
let range_level = v(range_src) / vdd_level
let kelvin = v(temperature) + 273.15
set vdd_value = "$&vdd_level"
set range_value = "$&range_level"
set kelvin_value = "$&kelvin"
define pair_weight(f) 2 * (2*pi*f*5e-6)^2 / (2 + (2*pi*f*5e-6)^2)

* transfer and hold: OTA, switches, bias and vref noise on the held output
alter vtransfer dc = $vdd_value
noise v(vout) vnoise_input dec 20 1k 10G
setplot noise1
let pair_v2 = integ(onoise_spectrum^2 * pair_weight(frequency))
let held_v2 = pair_v2[length(pair_v2) - 1]
set held_v2 = "$&held_v2"

* sample: the charge that each Cs freezes at phi1e is Cs (line - vref)
alter vtransfer dc = 0
alter vsample dc = $vdd_value
noise v(xdut.xintegrator.top0, xdut.xintegrator.bottom0) vnoise_input dec 20 1k 10G
setplot noise3
let pair_v2 = integ(onoise_spectrum^2 * pair_weight(frequency))
let branch_v2 = pair_v2[length(pair_v2) - 1]
set branch_v2 = "$&branch_v2"
noise v(xdut.vref) vnoise_input dec 20 1k 10G
setplot noise5
let pair_v2 = integ(onoise_spectrum^2 * pair_weight(frequency))
let vref_v2 = pair_v2[length(pair_v2) - 1]
set vref_v2 = "$&vref_v2"

* the pair: the sixteen line terms add in power, the shared vref term in amplitude, and the
* Cf reset freezes kT (Cf + Cp), Cp at its 0.4 pF bound, fresh in each sample
let cf = 0.8e-12 + 0.8e-12 * $range_value
let gain = 100e-15 / cf
let line_v2 = $branch_v2 - $vref_v2
let sampled_v2 = gain^2 * (16 * line_v2 + 256 * $vref_v2)
let reset_v2 = 2 * 1.380649e-23 * $kelvin_value * (cf + 0.4e-12) / cf^2
let total_v2 = $held_v2 + sampled_v2 + reset_v2
let held_uv = sqrt($held_v2) * 1e6
let sampled_uv = sqrt(sampled_v2) * 1e6
let reset_uv = sqrt(reset_v2) * 1e6
let noise_uv = sqrt(total_v2) * 1e6
echo "held_uv = $&held_uv"
echo "sampled_uv = $&sampled_uv"
echo "reset_uv = $&reset_uv"
echo "noise_uv = $&noise_uv"
echo "note: pair noise estimated from .noise (1 kHz to 10 GHz) plus sampled kT/C, not a periodic noise analysis"
.endc
.end
