settle: full-scale transfer step, all selected, phi2 held to find the final value

.include benches/integrator_fixture.sp

* a warm-up measurement, then a full-scale one; phi2 is held for 1.2 us in both
.param period=125n edge=0.3n start=0.5u hold=1.2u
.param full_scale={0.2+0.2*range_high}
.param level_a={vdd-0.8} level_full={vdd-0.8-full_scale}
.param second={start+2*period+hold}
vrange range_src 0 {vdd*range_high}
rrange range_src range_q 500

vsample sample_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+period} {vdd} {start+period+edge} 0
+ {second} 0 {second+edge} {vdd} {second+period} {vdd} {second+period+edge} 0)
vtransfer transfer_src 0 pwl(0 0 {start+period} 0 {start+period+edge} {vdd} {start+period+hold} {vdd}
+ {start+period+hold+edge} 0 {second+period} 0 {second+period+edge} {vdd} {second+period+hold} {vdd}
+ {second+period+hold+edge} 0)
rsample sample_src sample 500
rtransfer transfer_src transfer 500
vline line_src 0 pwl(0 {level_a} {second-period} {level_a} {second-period+10n} {level_full})

.options reltol=1e-4
* KLU: the sparse solver's figures in less time (design notes, Sign-off time); .noise needs the sparse solver
.options klu
.tran 1n {second+period+hold+100n}
.control
run
let vout = v(vout)
let transfer = v(transfer)
let phi2 = v(xint.phi2)
write settle.raw vout transfer phi2
.endc
.end
