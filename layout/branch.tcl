# branch: switches of one Cs and its select gating, three rows of fingers between m2 channels

set out [expr {[info exists env(BRANCH_GDS)] ? $env(BRANCH_GDS) : "build/layout/branch.gds"}]

drc off
snap internal
cellname rename (UNNAMED) branch
load branch

proc p {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# source/drain length, the 0.29 um that the schematic's junction areas assume
set sd 0.29
set width 11.5
set pitch 0.5
set stripes {}
set rail_y [dict create]
set reach [dict create]

# rails that run the full width, so that abutted cells form the buses
set buses {
    drains {vss vdd}
    gates_p {phi1 phi1_b phi2 phi2_b phi1e_b}
    plates {vss vg vref}
}

# one rail per net, from the bottom up ("" leaves a track free); returns the top rail's centre
proc channel {name y nets} {
    global rail_y pitch
    set i 0
    foreach net $nets {
        if {$net ne ""} {dict set rail_y $name $net [expr {$y + $pitch * $i}]}
        incr i
    }
    return [expr {$y + $pitch * ($i - 1)}]
}

# One diffusion island: a net per source/drain region ("" leaves it bare) and one per finger.
# Side -1 puts the gate contacts below and sends the source/drain stripes up, side 1 the reverse.
proc island {kind x0 y0 w l sdnets gates side gate_channel sd_channel} {
    global sd stripes
    switch $kind {
        nfet    {set diff ndiff; set cont ndc}
        pfet    {set diff pdiff; set cont pdc}
        pfetlvt {set diff pdiff; set cont pdc}
    }
    set step [expr {$l + $sd}]
    set x1 [expr {$x0 + ([llength $gates] + 1) * $sd + [llength $gates] * $l}]
    set y1 [expr {$y0 + $w}]
    set gate_edge [expr {$side < 0 ? $y0 : $y1}]
    set far_edge [expr {$side < 0 ? $y1 : $y0}]
    p $diff $x0 $y0 $x1 $y1

    set i 0
    foreach net $sdnets {
        set cx [expr {$x0 + $i * $step}]
        if {$net ne ""} {
            p li [expr {$cx + 0.06}] [expr {$y0 + 0.02}] [expr {$cx + 0.23}] [expr {$y1 - 0.02}]
            p $cont [expr {$cx + 0.06}] [expr {$y0 + 0.1}] [expr {$cx + 0.23}] [expr {$y1 - 0.1}]
            p mcon [expr {$cx + 0.06}] [expr {$y0 + 0.1}] [expr {$cx + 0.23}] [expr {$y1 - 0.1}]
            lappend stripes [list [expr {$cx + 0.145}] $net $sd_channel [expr {$gate_edge - $side * 0.04}]]
        }
        incr i
    }

    # Fingers shorter than a poly pad alternate near and far contacts, so that the pads keep
    # their spacing at the 0.44 um finger pitch.
    set i 0
    foreach net $gates {
        set gx [expr {$x0 + $sd + $i * $step}]
        set xc [expr {$gx + $l / 2.0}]
        set half [expr {max($l, 0.27) / 2.0}]
        set cut [expr {$gate_edge + $side * ($l < 0.27 && $i % 2 ? 0.88 : 0.3)}]
        set cut_out [expr {$cut + $side * 0.17}]
        p $kind $gx $y0 [expr {$gx + $l}] $y1
        p poly $gx $far_edge [expr {$gx + $l}] [expr {$far_edge - $side * 0.13}]
        p poly $gx $gate_edge [expr {$gx + $l}] $cut
        p poly [expr {$xc - $half}] [expr {$cut - $side * 0.08}] [expr {$xc + $half}] [expr {$cut_out + $side * 0.08}]
        p li [expr {$xc - 0.085}] [expr {$cut - $side * 0.08}] [expr {$xc + 0.085}] [expr {$cut_out + $side * 0.08}]
        p pc [expr {$xc - 0.085}] $cut [expr {$xc + 0.085}] $cut_out
        p mcon [expr {$xc - 0.085}] $cut [expr {$xc + 0.085}] $cut_out
        lappend stripes [list $xc $net $gate_channel [expr {$cut - $side * 0.06}]]
        incr i
    }
    return $x1
}

# substrate or well tap column, with its stripe like a source/drain region's
proc tap {kind x0 y0 h net channel side} {
    global stripes
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    p $diff $x0 $y0 [expr {$x0 + 0.41}] [expr {$y0 + $h}]
    p li [expr {$x0 + 0.12}] [expr {$y0 + 0.04}] [expr {$x0 + 0.29}] [expr {$y0 + $h - 0.04}]
    p $cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x0 + 0.29}] [expr {$y0 + $h - 0.12}]
    p mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x0 + 0.29}] [expr {$y0 + $h - 0.12}]
    set y [expr {$side < 0 ? $y0 + 0.04 : $y0 + $h - 0.04}]
    lappend stripes [list [expr {$x0 + 0.205}] $net $channel $y]
}

# via stacks
proc via12 {x y} {
    p m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    p m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    p via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via23 {x y} {
    p m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    p m3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    p via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# nfet gates
set top [channel gates_n 0.45 {phi1 sel sample_b phi1_b phi2 unselected sample_en}]

# nfets: sample_b NAND stack, inverters and NORs, line switch
set y [expr {$top + 1.3}]
island nfet 0.5 $y 0.42 0.15 {sample_en vss unselected vss top_ref_b vss} {sample_b phi1_b sel phi2 unselected} -1 gates_n drains
island nfet 3.5 $y 0.84 0.15 {sample_b "" vss} {phi1 sel} -1 gates_n drains
island nfet 5.5 $y 1.0 0.15 {top line} {sample_en} -1 gates_n drains
tap p 7.0 $y 1.0 vss drains -1

# Drains of both logic rows. Stripes come up from the nfets and down from the pfets in shared
# columns, so where two nets share a column the one from below takes the lower rail
# (unselected under sample_b). A wrong order shorts them with no DRC error.
set top [channel drains [expr {$y + 1.6}] {vss sample_en unselected sample_b line top_ref_b top vdd}]

# pfets in the vdd well
set y [expr {$top + 0.6}]
island pfet 0.5 $y 0.84 0.15 {sample_en vdd sample_b vdd} {sample_b phi1 sel} 1 gates_p drains
island pfet 2.7 $y 1.68 0.15 {unselected "" vdd "" top_ref_b} {sel phi1_b phi2 unselected} 1 gates_p drains
island pfetlvt 5.5 $y 3.0 0.35 {top line} {sample_b} 1 gates_p drains
tap n 7.0 $y 1.0 vdd drains 1
p nwell 0 [expr {$y - 0.5}] $width [expr {$y + 3.5}]

# Phase buses. The pfet gates come up to the lower rails and the plate switches' gates down to
# the upper ones, meeting only on phi2.
set top [channel gates_p [expr {$y + 3.9}] {sample_b sel phi1 phi1_b unselected phi2 phi2_b phi1e_b top_ref_b}]

# Plate switches in the vref well, one finger each at one spacing. MBOTDUM is placed between
# MBOTVG and MTOPREF, so both see a 4 um island on either side, and it has the same plate-side
# region, contacts and gate extension as MBOTVG. The pedestal cancels only as well as they match.
set y [expr {$top + 0.8}]
island pfetlvt 0.6 $y 4.0 0.35 {bottom vref} {phi1e_b} -1 gates_p plates
island pfetlvt 2.03 $y 4.0 0.35 {vg bottom} {phi2_b} -1 gates_p plates
island pfetlvt 3.46 $y 2.5 0.35 {bottom bottom} {phi2} -1 gates_p plates
island pfetlvt 4.89 $y 4.0 0.35 {vref top} {top_ref_b} -1 gates_p plates
tap n 6.3 $y 4.0 vref plates -1
p nwell 0 [expr {$y - 0.5}] $width [expr {$y + 4.5}]

# Plate rails. vg goes on top, a free track away from vref and past every other stripe, with
# vss between it and the phase buses.
set top [channel plates [expr {$y + 4.6}] {top bottom vss vref "" vg}]
set cell_top [expr {$top + 0.45}]

# stripes to their rails
foreach stripe $stripes {
    lassign $stripe x net channel y
    set yr [dict get $rail_y $channel $net]
    p m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yr > $y ? $yr + 0.16 : $yr - 0.16}]
    via12 $x $yr
    dict lappend reach $channel/$net $x
}

# m3 straps between channels, and out to the cell edges for the per-branch ports
set straps {
    {0.5  sel        {bottom gates_n gates_p}}
    {1.35 phi1       {gates_n gates_p}}
    {2.2  phi1_b     {gates_n gates_p}}
    {3.05 sample_en  {gates_n drains}}
    {3.05 bottom     {plates top}}
    {4.75 sample_b   {gates_n drains gates_p}}
    {5.66 line       {bottom drains}}
    {5.66 top        {drains plates top}}
    {6.55 unselected {gates_n drains gates_p}}
    {7.4  top_ref_b  {drains gates_p}}
    {8.25 vss        {drains plates}}
    {9.1  phi2       {gates_n gates_p}}
}
set edge_labels [dict create]
foreach strap $straps {
    lassign $strap x net stops
    set low {}
    set high {}
    foreach stop $stops {
        switch $stop {
            bottom {
                lappend low 0; lappend high 0
                dict set edge_labels $net [list $x 0 0.4]
            }
            top {
                lappend low $cell_top; lappend high $cell_top
                dict set edge_labels $net [list $x [expr {$cell_top - 0.4}] $cell_top]
            }
            default {
                set y [dict get $rail_y $stop $net]
                via23 $x $y
                lappend low [expr {$y - 0.2}]; lappend high [expr {$y + 0.2}]
                dict lappend reach $stop/$net $x
            }
        }
    }
    p m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$low] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$high]
}

# rails: buses edge to edge, the rest just past their last stripe or strap
dict for {channel nets} $rail_y {
    dict for {net y} $nets {
        if {[dict exists $buses $channel] && $net in [dict get $buses $channel]} {
            set x1 0
            set x2 $width
        } else {
            set xs [dict get $reach $channel/$net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        }
        p m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# ports: buses labelled at their left end, the others at the cell edge on their strap
set bus_labels {vdd drains vss drains vref plates vg plates phi1 gates_p phi1_b gates_p
    phi1e_b gates_p phi2 gates_p phi2_b gates_p}
foreach net {vdd vss line vref vg top bottom sel phi1 phi1_b phi1e_b phi2 phi2_b} {
    if {[dict exists $bus_labels $net]} {
        set y [dict get $rail_y [dict get $bus_labels $net] $net]
        p m2 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
        label $net c metal2
    } else {
        lassign [dict get $edge_labels $net] x y1 y2
        p m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        label $net c metal3
    }
    port make
}

drc on
select top cell
drc check
drc catchup
puts "drc_count: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) at [lrange $boxes 0 3]"
}
puts "size: $width x [format %.2f $cell_top] um"

file mkdir [file dirname $out]
gds write $out
quit -noprompt
