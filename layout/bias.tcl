# bias: iref mirror, bias diodes, sleep clamps and the wake boost in rows of fingers

set out build/layout/bias.gds

drc off
snap internal
cellname rename (UNNAMED) bias
load bias

source layout/rows.tcl

# one m3 strap per net, left of the rows
set nets {vss vdd vbn vbn_cas vbp vbp_cas iref bias_en sleep sink_p sink_pc src_nc boost_src wake_timer}
set ports {vdd vss iref bias_en vbn vbn_cas vbp vbp_cas}
set strap [dict create]
foreach net $nets {
    dict set strap $net [expr {-3.0 - 1.0 * [lsearch $nets $net]}]
}

set width 34.0
set well 17.0

# vbn mirror row
# The two diodes share the middle drain, and each group of four sinks is split about them.
set y 0.0
tap p $y -2.0 $width vss
set y 1.5
set drains {sink_p sink_pc vbn sink_pc sink_p}
set right [island nfet 0 $y 2.0 2.0 [sources $drains vss] [repeat {{vbn bottom}} 10]]
set top [channel $y 2.0 {vss sink_p sink_pc vbn} [expr {$right + 2.5}]]

# switches and sleep clamps
# Islands gated from the top strip are aligned to the row's top edge, where that strip runs.
set y [expr {$top + 1.2}]
set x 0
set x [island nfet $x $y 0.5 0.15 {sleep vss} {{bias_en bottom}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] $y 2.0 0.15 {vbn iref} {{bias_en bottom}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] [expr {$y + 1.0}] 1.0 0.15 {iref vss vbn} {{sleep top} {sleep top}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] $y 1.0 0.15 {sink_p vbp} {{bias_en bottom}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] $y 1.0 0.15 {sink_pc vbp_cas} {{bias_en bottom}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] [expr {$y + 1.0}] 1.0 0.15 {vbn_cas vss} {{sleep top}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] [expr {$y + 1.58}] 0.42 0.15 {wake_timer vss} {{sleep top}} {"" ""}]
set top [channel $y 2.0 {vss iref vbn vbn_cas sink_p sink_pc vbp vbp_cas sleep wake_timer bias_en} [expr {$x + 0.5}]]

# timer capacitor and vbn_cas diode
set y [expr {$top + 1.2}]
set x [island nfet 0 $y 4.0 4.0 {vss vss vss vss} {{wake_timer bottom} {wake_timer bottom} {wake_timer bottom}} {"" ""}]
set x [island nfet [expr {$x + 0.6}] [expr {$y + 3.0}] 1.0 2.71 {vbn_cas vss} {{vbn_cas top}} {"" ""}]
set top [channel $y 4.0 {vss wake_timer vbn_cas} [expr {$x + 0.5}]]

set y [expr {$top + 0.7}]
tap p $y -2.0 $width vss

# vbn filter
set y [expr {$y + 1.5}]
set right [island nfet 0 $y 24.0 10.0 {vss vss vss vss} [repeat {{vbn bottom}} 3] {"" ""}]
set top [channel $y 24.0 {vss vbn} [expr {$right + 0.5}]]

set y [expr {$top + 0.7}]
tap p $y -2.0 $width vss

# n-well for every pfet, tapped at both ends
set well_bottom [expr {$y + 1.2}]
set y [expr {$well_bottom + 0.5}]
tap n $y -2.0 $well vdd

# vbp diode, vbn_cas source and boost
set y [expr {$y + 1.6}]
set x [island pfet 0 $y 4.0 1.0 {vdd vbp vdd} {{vbp bottom} {vbp bottom}}]
set x [island pfet [expr {$x + 1.7}] $y 4.0 1.0 {vbn_cas src_nc} {{vbp bottom}} {"" ""}]
set x [island pfet [expr {$x + 0.6}] $y 4.0 1.0 {boost_src vbn} {{wake_timer top}} {"" ""}]
set top [channel $y 4.0 {vdd vbp src_nc vbn_cas boost_src vbn wake_timer} [expr {$x + 0.5}]]

# inverter, clamps, sleep switches and timer pull-up
set y [expr {$top + 1.2}]
set x [island pfet 0 $y 1.0 0.15 {sleep vdd vbp} {{bias_en bottom} {bias_en bottom}} {"" ""}]
set x [island pfet [expr {$x + 0.6}] $y 1.0 0.15 {vdd vbp_cas} {{bias_en bottom}} {"" ""}]
set x [island pfet [expr {$x + 0.6}] $y 1.0 0.15 {src_nc vdd boost_src} {{sleep top} {sleep top}} {"" ""}]
set x [island pfet [expr {$x + 0.6}] [expr {$y + 0.58}] 0.42 8.0 {vdd wake_timer} {{sleep top}} {"" ""}]
set top [channel $y 1.0 {vdd sleep vbp vbp_cas src_nc boost_src wake_timer bias_en} [expr {$x + 0.5}]]

# vbp_cas diode
set y [expr {$top + 1.2}]
set x [island pfetlvt 0 $y 1.0 0.52 {vdd vbp_cas} {{vbp_cas bottom}}]
set top [channel $y 1.0 {vdd vbp_cas} [expr {$x + 1.5}]]

set y [expr {$top + 0.7}]
tap n $y -2.0 $well vdd
p nwell -2.5 $well_bottom [expr {$well + 0.5}] [expr {$y + 1.0}]

finish $out
