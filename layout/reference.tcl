# reference: thirty replica pixel units in rows of fingers, with the vref decoupling above

set out build/layout/reference.gds

drc off
snap internal
cellname rename (UNNAMED) reference
load reference

source layout/rows.tcl

# one m3 strap per net, left of the rows
set nets {vss vdd vref vbn drain}
set ports {vdd vss vbn vref}
set strap [dict create]
foreach net $nets {
    dict set strap $net [expr {-3.0 - 1.2 * [lsearch $nets $net]}]
}

set width 96.0
set units 74.0
set well 17.0

# sinks, thirty 2/2 fingers
set y 0.0
tap p $y -2.0 $units vss
set y 1.5
set right [island nfet 0 $y 2.0 2.0 [sources [repeat vref 15] vss] [repeat {{vbn bottom}} 30]]
set top [channel $y 2.0 {vss vref vbn} [expr {$right + 2.5}]]

# followers, thirty 1/0.5 fingers
set y [expr {$top + 1.2}]
set right [island nfetlvt 0 $y 1.0 0.5 [sources [repeat vref 15] drain] [repeat {{vdd bottom}} 30]]
set top [channel $y 1.0 {drain vref vdd} [expr {$right + 1.0}]]

set y [expr {$top + 0.7}]
tap p $y -2.0 $units vss

# selects in their own n-well
set well_bottom [expr {$y + 1.2}]
set y [expr {$well_bottom + 0.5}]
tap n $y -2.0 $well vdd
set y [expr {$y + 1.6}]
set right [island pfet 0 $y 1.0 0.15 [sources [repeat drain 15] vdd] [repeat {{vss bottom}} 30]]
set top [channel $y 1.0 {drain vdd vss} [expr {$right + 1.0}]]
set y [expr {$top + 0.7}]
tap n $y -2.0 $well vdd
p nwell -2.5 $well_bottom [expr {$well + 0.5}] [expr {$y + 1.0}]

# vref decoupling, 27 gates of 20/10
set y [expr {$y + 2.2}]
for {set row 0} {$row < 3} {incr row} {
    tap p $y -2.0 $width vss
    set y [expr {$y + 1.5}]
    set right [island nfet 0 $y 20.0 10.0 [repeat vss 10] [repeat {{vref bottom}} 9] {"" ""}]
    set top [channel $y 20.0 {vss vref} [expr {$right + 0.5}]]
    set y [expr {$top + 0.7}]
}
tap p $y -2.0 $width vss

finish $out
