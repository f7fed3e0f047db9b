# feedback: Cf reset gate, range and park switches in rows of fingers, and the MIM output load

drc off
snap internal
cellname rename (UNNAMED) feedback

source layout/rows.tcl

# m3 straps left of the rows, and out on the right beside the load. The vg strap is placed next
# to the rows and only spans the two taps between its rails, so no m2 rail runs under it.
set nets {vss vref vdd cfb_vg cfb_out range_q range_b phi1 phi1_b}
set ports {vdd vss vg out vref phi1 phi1_b range_q cfb_vg cfb_out}
set strap [dict create vg -2.4 out 6.0]
foreach net $nets {
    dict set strap $net [expr {-3.6 - 1.2 * [lsearch $nets $net]}]
}

# One diffusion island: one net per source/drain region, one {net side} per finger. It takes the
# place of the island in layout/rows.tcl: a 0.15 um gate widens under its contact here, and no
# poly dummies load phi1 and phi1_b.
proc island {kind x0 y0 w l sdnets gates} {
    global sd stripes pads
    switch $kind {
        nfet    {set diff ndiff; set cont ndc; set fet nfet}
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

    # a 0.15 um gate widens to 0.35 um under its contact
    set i 0
    foreach gate $gates {
        lassign $gate net side
        set gx [expr {$x0 + $sd + $i * $pitch}]
        set gx1 [expr {$gx + $l}]
        set mid [expr {($gx + $gx1) / 2.0}]
        set half [expr {max($l / 2.0, 0.175)}]
        p $fet $gx $y0 $gx1 $y1
        if {$side eq "top"} {
            p poly $gx [expr {$y0 - 0.13}] $gx1 $y0
            p poly $gx $y1 $gx1 [expr {$y1 + 0.22}]
            p poly [expr {$mid - $half}] [expr {$y1 + 0.22}] [expr {$mid + $half}] [expr {$y1 + 0.63}]
            p pc [expr {$mid - 0.095}] [expr {$y1 + 0.3}] [expr {$mid + 0.095}] [expr {$y1 + 0.55}]
        } else {
            p poly $gx $y1 $gx1 [expr {$y1 + 0.13}]
            p poly $gx [expr {$y0 - 0.22}] $gx1 $y0
            p poly [expr {$mid - $half}] [expr {$y0 - 0.63}] [expr {$mid + $half}] [expr {$y0 - 0.22}]
            p pc [expr {$mid - 0.095}] [expr {$y0 - 0.55}] [expr {$mid + 0.095}] [expr {$y0 - 0.3}]
        }
        dict set pads $side $net
        incr i
    }
    return $x1
}

# Close a row, in place of the channel in layout/rows.tcl: m2 rails above it, m1 stripes up to
# their own rails, gate strips on li to theirs. Each rail runs only from its strap to its last
# stripe, and a rail with nothing to pick up is a vss shield and spans the row.
proc channel {y0 w nets xright} {
    global stripes pads rails strap
    set y1 [expr {$y0 + $w}]
    set base [expr {$y1 + 1.0}]
    set top [expr {$base + 0.8 * [llength $nets] - 0.4}]
    set pickups [dict create]
    foreach side {bottom top} xg {-0.8 -1.6} {
        if {[dict exists $pads $side]} {dict lappend pickups [dict get $pads $side] $xg}
    }

    set row [dict create]
    set i 0
    foreach net $nets {
        set y [expr {$base + 0.8 * $i}]
        set xs [dict get $strap $net]
        set lo [expr {$xs - 0.25}]
        set hi [expr {$xs + 0.25}]
        set ends {}
        foreach stripe $stripes {
            if {[lindex $stripe 1] eq $net} {lappend ends [lindex $stripe 0]}
        }
        if {[dict exists $pickups $net]} {set ends [concat $ends [dict get $pickups $net]]}
        if {$ends eq ""} {set ends [list $xright]}
        foreach x $ends {
            set lo [expr {min($lo, $x - 0.05)}]
            set hi [expr {max($hi, $x + 0.31)}]
        }
        p m2 $lo $y $hi [expr {$y + 0.4}]
        via23 $xs [expr {$y + 0.2}]
        dict set row $net [expr {$y + 0.2}]
        dict lappend rails $net [expr {$y + 0.2}]
        incr i
    }

    foreach stripe $stripes {
        lassign $stripe x net
        p m1 $x [expr {$y0 + 0.04}] [expr {$x + 0.26}] [expr {[dict get $row $net] + 0.16}]
        via12 [expr {$x + 0.13}] [dict get $row $net]
    }
    set stripes {}

    foreach side {bottom top} xg {-0.8 -1.6} xs {-1.25 -1.7} {
        if {![dict exists $pads $side]} continue
        set net [dict get $pads $side]
        set ys [expr {$side eq "top" ? $y1 + 0.3 : $y0 - 0.55}]
        p li $xs $ys [expr {$xright + 1.2}] [expr {$ys + 0.25}]
        p mcon [expr {$xg + 0.045}] [expr {$ys + 0.04}] [expr {$xg + 0.215}] [expr {$ys + 0.21}]
        p m1 $xg [expr {$ys - 0.02}] [expr {$xg + 0.26}] [expr {[dict get $row $net] + 0.16}]
        via12 [expr {$xg + 0.13}] [dict get $row $net]
    }
    set pads [dict create]
    return $top
}

# MIM load unit from the kit's generator, origin at the m3 plate centre: m3 +-12.23 by +-11.5,
# top plate m4 -11.83..10.37 by +-11.1, bottom plate contact stripe m4 11.73..12.21 by +-11.44
load feedback_load
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict create w 22.6 l 22.6 nx 1 ny 1 val 1021 \
    carea 2.00 cperi 0.19 class capacitor dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 \
    wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100]
load feedback

# vdd well: range inverter pfet and the out-side range pfet
set y 0.0
set well_bottom [expr {$y - 0.5}]
tap n $y -2.0 5.0 vdd
set y [expr {$y + 1.6}]
set x [island pfet 0 $y 0.84 0.15 {vdd range_b} {{range_q bottom}}]
set right [island pfetlvt [expr {$x + 1.5}] $y 8.0 0.35 {cfb_out out} {{range_b top}}]
set top [channel $y 8.0 {range_q vdd range_b cfb_out out} $right]
set y [expr {$top + 0.7}]
tap n $y -2.0 5.0 vdd
p nwell -2.5 $well_bottom 5.5 [expr {$y + 1.0}]

# vref well: park switches, then the reset pfet sharing its vg region with the vg range switch
set y [expr {$y + 3.0}]
set well_bottom [expr {$y - 0.5}]
tap n $y -2.0 5.0 vref
set y [expr {$y + 1.6}]
set right [island pfetlvt 0 $y 1.0 0.35 {cfb_vg vref cfb_out} {{range_q bottom} {range_q bottom}}]
set top [channel $y 1.0 {range_q vref cfb_vg cfb_out} $right]

# vg sits on the top rail with vss below it, clear of out and phi1_b
set y [expr {$top + 1.2}]
set right [island pfetlvt 0 $y 8.0 0.35 {cfb_vg vg out} {{range_b top} {phi1_b bottom}}]
set top [channel $y 8.0 {out cfb_vg phi1_b range_b vss vg} $right]
set y [expr {$top + 0.7}]
tap n $y -2.0 5.0 vref
p nwell -2.5 $well_bottom 5.5 [expr {$y + 1.0}]

# substrate: reset nfet, with vg on the bottom rail under a vss shield
set y [expr {$y + 1.7}]
tap p $y -2.0 5.0 vss
set y [expr {$y + 1.5}]
set right [island nfet 0 $y 2.0 0.15 {vg out} {{phi1 bottom}}]
set top [channel $y 2.0 {vg vss out phi1} $right]

# range inverter nfet and the out-side range nfet
set y [expr {$top + 1.2}]
set x [island nfet 0 $y 0.42 0.15 {vss range_b} {{range_q bottom}}]
set right [island nfet [expr {$x + 1.5}] $y 4.0 0.15 {cfb_out out} {{range_q bottom}}]
set top [channel $y 4.0 {range_q vss range_b cfb_out out} $right]
set y [expr {$top + 1.2}]
tap p $y -2.0 5.0 vss

# load bank: 4 x 2 units on one m3 bottom plate, top plates joined by an m4 bus between the rows
set bank_left [expr {[dict get $strap out] + 2.0}]
set bank_bottom [expr {$y + 0.75 - 48.0}]
p m3 $bank_left $bank_bottom [expr {$bank_left + 3 * 25.5 + 24.46}] [expr {$bank_bottom + 48.0}]
set bus [expr {$bank_bottom + 23.5}]
p m4 [expr {[dict get $strap out] - 0.35}] $bus [expr {$bank_left + 3 * 25.5 + 22.6}] [expr {$bus + 1.0}]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set cx [expr {$bank_left + 12.23 + 25.5 * $column}]
        set cy [expr {$bank_bottom + 11.5 + 25.0 * $row}]
        box ${cx}um ${cy}um ${cx}um ${cy}um
        getcell feedback_load child 0 0
        identify load_${row}_${column}
        if {$row == 0} {
            p m4 [expr {$cx - 6.0}] [expr {$cy + 11.0}] [expr {$cx + 4.0}] $bus
        } else {
            p m4 [expr {$cx - 6.0}] [expr {$bus + 1.0}] [expr {$cx + 4.0}] [expr {$cy - 11.0}]
        }
    }
}

# out strap onto the load bus, vss bar from the top tap onto the bottom plate
set x [dict get $strap out]
p m3 [expr {$x - 0.35}] [expr {$bus + 0.15}] [expr {$x + 0.35}] [expr {$bus + 0.85}]
p via3 [expr {$x - 0.16}] [expr {$bus + 0.34}] [expr {$x + 0.16}] [expr {$bus + 0.66}]
dict lappend rails out [expr {$bus + 0.5}]
set ybar [lindex [lsort -real [dict get $rails vss]] end]
p m3 [expr {[dict get $strap vss] - 0.25}] [expr {$ybar - 0.2}] [expr {$bank_left + 1.0}] [expr {$ybar + 0.2}]

# straps over every rail of their net, ports labelled on them
foreach net [dict keys $strap] {
    set ys [lsort -real [dict get $rails $net]]
    set x [dict get $strap $net]
    p m3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.4}]
}
foreach net $ports {
    set y [lindex [lsort -real [dict get $rails $net]] 0]
    set x [dict get $strap $net]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
}
port makeall

drc on
select top cell
drc check
drc catchup
puts "drc_count: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) at [lrange $boxes 0 3]"
}

file mkdir build/layout
gds write build/layout/feedback.gds
quit -noprompt
