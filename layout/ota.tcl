# ota: folded-cascode OTA in rows of fingers, routed on m1 stripes, m2 rails and m3 straps

set out [expr {[info exists env(OTA_GDS)] ? $env(OTA_GDS) : "build/layout/ota.gds"}]

drc off
snap internal
cellname rename (UNNAMED) ota
load ota

source layout/rows.tcl

# one m3 strap per net, left of the rows
set nets {vss vdd tail fold_a fold_b mirror out sink_a sink_b inp inn vbn vbn_cas vbp vbp_cas}
set ports {vdd vss inp inn out vbn vbn_cas vbp vbp_cas}
set strap [dict create]
foreach net $nets {
    dict set strap $net [expr {-3.0 - 1.2 * [lsearch $nets $net]}]
}

proc pair_gates {drains gate_a gate_b} {
    set gates {}
    set first [lindex $drains 0]
    foreach drain $drains {
        set gate [expr {$drain eq $first ? $gate_a : $gate_b}]
        lappend gates $gate $gate
    }
    return $gates
}

# One diffusion island: one net per source/drain region, one {net side} per finger. Every gate
# here is long enough for its contact on the strip itself, so this takes the place of the island
# in layout/rows.tcl, which widens the heads of short gates.
proc island {kind x0 y0 w l sdnets gates {dummies {bottom bottom}}} {
    global sd stripes pads
    switch $kind {
        nfet    {set diff ndiff; set cont ndc; set fet nfet}
        nfetlvt {set diff ndiff; set cont ndc; set fet nfetlvt}
        pfet    {set diff pdiff; set cont pdc; set fet pfet}
        pfetlvt {set diff pdiff; set cont pdc; set fet pfetlvt}
    }
    set pitch [expr {$l + $sd}]
    set fingers [llength $gates]
    set x1 [expr {$x0 + ($fingers + 1) * $sd + $fingers * $l}]
    set y1 [expr {$y0 + $w}]
    p $diff $x0 $y0 $x1 $y1

    set i 0
    foreach net $sdnets {
        set cx [expr {$x0 + $i * $pitch}]
        p li [expr {$cx + 0.06}] [expr {$y0 + 0.02}] [expr {$cx + 0.23}] [expr {$y1 - 0.02}]
        p $cont [expr {$cx + 0.06}] [expr {$y0 + 0.1}] [expr {$cx + 0.23}] [expr {$y1 - 0.1}]
        p mcon [expr {$cx + 0.06}] [expr {$y0 + 0.1}] [expr {$cx + 0.23}] [expr {$y1 - 0.1}]
        lappend stripes [list [expr {$cx + 0.015}] $net]
        incr i
    }

    set i 0
    foreach gate $gates {
        lassign $gate net side
        set gx [expr {$x0 + $sd + $i * $pitch}]
        set gx1 [expr {$gx + $l}]
        p $fet $gx $y0 $gx1 $y1
        if {$side eq "top"} {
            p poly $gx [expr {$y0 - 0.13}] $gx1 $y0
            p poly $gx $y1 $gx1 [expr {$y1 + 0.63}]
            p pc [expr {$gx + 0.08}] [expr {$y1 + 0.3}] [expr {$gx1 - 0.08}] [expr {$y1 + 0.55}]
        } else {
            p poly $gx $y1 $gx1 [expr {$y1 + 0.13}]
            p poly $gx [expr {$y0 - 0.63}] $gx1 $y0
            p pc [expr {$gx + 0.08}] [expr {$y0 - 0.55}] [expr {$gx1 - 0.08}] [expr {$y0 - 0.3}]
        }
        dict set pads $side $net
        incr i
    }

    # poly dummies on the field keep the end fingers' surroundings like the inner ones; each is
    # tied to a gate strip of its row, so that nothing floats
    foreach side $dummies gx [list [expr {$x0 - 0.1 - $l}] [expr {$x1 + 0.1}]] {
        if {$side eq ""} continue
        set gx1 [expr {$gx + $l}]
        if {$side eq "top"} {
            p poly $gx [expr {$y0 - 0.13}] $gx1 [expr {$y1 + 0.63}]
            p pc [expr {$gx + 0.08}] [expr {$y1 + 0.3}] [expr {$gx1 - 0.08}] [expr {$y1 + 0.55}]
        } else {
            p poly $gx [expr {$y0 - 0.63}] $gx1 [expr {$y1 + 0.13}]
            p pc [expr {$gx + 0.08}] [expr {$y0 - 0.55}] [expr {$gx1 - 0.08}] [expr {$y0 - 0.3}]
        }
    }
    return $x1
}

# Stripes stop at their rail, so the nets that set the second pole take the nearest rails.

# tail: 20 fingers of 4/1
set y 0.0
tap p $y -2.0 28.0 vss
set y 1.5
set right [island nfet 0 $y 4.0 1.0 [sources [repeat tail 10] vss] [repeat {{vbn bottom}} 20]]
set top [channel $y 4.0 {vss tail vbn} [expr {$right + 0.5}]]

# input pair: 20 fingers of 8/0.5 each around shared tail regions, drains in ABBA order
set y [expr {$top + 1.2}]
set drains [repeat {fold_a fold_b fold_b fold_a} 5]
set right [island nfetlvt 0 $y 8.0 0.5 [sources $drains tail] [pair_gates $drains {inp top} {inn bottom}] {top bottom}]
set top [channel $y 8.0 {fold_a fold_b tail inp inn} [expr {$right + 0.5}]]

set y [expr {$top + 0.7}]
tap p $y -2.0 34.0 vss

# mirror: two fingers of 7/1 each, ABBA around shared vss regions
set y [expr {$y + 1.5}]
set right [island nfetlvt 0 $y 7.0 1.0 {sink_a vss sink_b vss sink_a} [repeat {{mirror bottom}} 4]]
set top [channel $y 7.0 {sink_a sink_b vss mirror} [expr {$right + 0.5}]]

# mirror cascodes: one finger of 8/1 per island, ABBA
set y [expr {$top + 1.2}]
set x 0
set order {{mirror sink_a} {sink_b out} {out sink_b} {sink_a mirror}}
foreach unit $order index {0 1 2 3} {
    set x [island nfet $x $y 8.0 1.0 $unit {{vbn_cas bottom}} [list [expr {$index == 0 ? "bottom" : ""}] [expr {$index == 3 ? "bottom" : ""}]]]
    set x [expr {$x + 0.6}]
}
set top [channel $y 8.0 {mirror out sink_a sink_b vbn_cas} [expr {$x + 0.5}]]

set y [expr {$top + 0.7}]
tap p $y -2.0 34.0 vss

# n-well for every pfet, with taps at both ends
set well_bottom [expr {$y + 1.2}]
set y [expr {$well_bottom + 0.5}]
tap n $y -2.0 64.0 vdd

# p cascodes: two fingers of 14/0.8 per island around the drain, ABBA
set y [expr {$y + 1.6}]
set x 0
set order {{fold_a mirror fold_a} {fold_b out fold_b} {fold_b out fold_b} {fold_a mirror fold_a}}
foreach unit $order index {0 1 2 3} {
    set x [island pfetlvt $x $y 14.0 0.8 $unit {{vbp_cas bottom} {vbp_cas bottom}} [list [expr {$index == 0 ? "bottom" : ""}] [expr {$index == 3 ? "bottom" : ""}]]]
    set x [expr {$x + 0.6}]
}
set top [channel $y 14.0 {mirror out fold_a fold_b vbp_cas} [expr {$x + 0.5}]]

# folding sources: 24 fingers of 4/1 each around shared vdd regions, drains in ABBA order
set y [expr {$top + 1.2}]
set drains [repeat {fold_a fold_b fold_b fold_a} 6]
set right [island pfet 0 $y 4.0 1.0 [sources $drains vdd] [repeat {{vbp bottom}} 48]]
set top [channel $y 4.0 {fold_a fold_b vdd vbp} [expr {$right + 0.5}]]

set y [expr {$top + 0.7}]
tap n $y -2.0 64.0 vdd
p nwell -2.5 $well_bottom 64.5 [expr {$y + 1.0}]

finish $out
