bias_settle: the four bias lines from asleep to their working levels after bias_en rises

vsupply vdd 0 {vdd}
vrail iref_rail 0 {vdd}
iref iref_rail iref 10u

* asleep at the operating point; bias_en rises through a logic cell's drive
.param release=100n edge=0.3n stop=3u
venable enable_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
renable enable_src bias_en 500
xdut vdd 0 iref bias_en vbn vbn_cas vbp vbp_cas bias

* loads: the gates that each line drives in the readout, drawn as those devices with their
* drains on fixed levels, and the wires across the block (estimated)
vsink_drain sink_drain 0 0.5
vtail tail 0 0.3
vcas_drain cas_drain 0 1.0
vcas_source cas_source 0 0.2
vfold fold 0 {vdd-0.5}
vpcas_drain pcas_drain 0 1.0
xsinks sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=92 nf=46 ad=13.34 as=13.63 pd=105.34 ps=107.64
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.18 pd=91.6 ps=96.18
xcascodes cas_drain vbn_cas cas_source 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.45
xfolding fold vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=192 nf=48 ad=27.84 as=28.42 pd=219.84 ps=224.42
xpcascodes pcas_drain vbp_cas fold vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=112 nf=8 ad=16.24 as=20.3 pd=128.16 ps=160.2
cwire_vbn vbn 0 50f
cwire_vbn_cas vbn_cas 0 50f
cwire_vbp vbp 0 50f
cwire_vbp_cas vbp_cas 0 50f

.options reltol=1e-4 chgtol=1e-15
.tran 1n {stop}
.control
run
meas tran released when v(bias_en)={vdd/2} rise=1
set released_value = "$&released"
linearize v(vbn) v(vbn_cas) v(vbp) v(vbp_cas)
* the last instant at which any line is more than 1 mV from its level at the end (settled to
* 0.1 uV by 3 us at ss_cold), counted from bias_en's crossing
let outside = 0 * time
foreach line vbn vbn_cas vbp vbp_cas
  let final = v($line)[length(time) - 1]
  let outside = outside + (abs(v($line) - final) gt 1m)
end
let late = vecmax(time * (outside gt 0))
let settle_ns = (late - $released_value) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
