# rows: fingers in islands, m1 stripes to m2 rails, m3 straps; shared by the OTA, feedback, reference
# and bias scripts

proc p {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# source/drain length, the 0.29 um that the schematic's junction areas assume
set sd 0.29
set stripes {}
set pads [dict create]
set rails [dict create]

# patterns
proc repeat {items count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {set result [concat $result $items]}
    return $result
}
proc sources {drains source} {
    set result [list $source]
    foreach drain $drains {lappend result $drain $source}
    return $result
}

# Gate head past the diffusion. Gates under 0.33 um get a wider head for the contact, and
# neighbouring heads of one net are joined, since they would sit closer than the poly spacing.
proc head {gx gx1 y0 y1 side net} {
    global heads
    set grow [expr {max(0.0, (0.33 - ($gx1 - $gx)) / 2)}]
    set mid [expr {($gx + $gx1) / 2}]
    set half [expr {max(0.085, ($gx1 - $gx) / 2 - 0.08)}]
    if {$side eq "top"} {
        set ya [expr {$y1 + 0.22}]
        set yb [expr {$y1 + 0.63}]
        set yc [expr {$y1 + 0.3}]
    } else {
        set ya [expr {$y0 - 0.63}]
        set yb [expr {$y0 - 0.22}]
        set yc [expr {$y0 - 0.55}]
    }
    p poly [expr {$gx - $grow}] $ya [expr {$gx1 + $grow}] $yb
    p pc [expr {$mid - $half}] $yc [expr {$mid + $half}] [expr {$yc + 0.25}]
    p li [expr {$mid - $half - 0.08}] $yc [expr {$mid + $half + 0.08}] [expr {$yc + 0.25}]
    dict lappend heads $side [list [expr {$gx - $grow}] [expr {$gx1 + $grow}] $ya $yb $net]
}

# one diffusion island: one net per source/drain region, one {net side} per finger
proc island {kind x0 y0 w l sdnets gates {dummies {bottom bottom}}} {
    global sd stripes pads heads
    switch $kind {
        nfet    {set diff ndiff; set cont ndc; set fet nfet}
        nfetlvt {set diff ndiff; set cont ndc; set fet nfetlvt}
        pfet    {set diff pdiff; set cont pdc; set fet pfet}
        pfetlvt {set diff pdiff; set cont pdc; set fet pfetlvt}
    }
    set heads [dict create]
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
        } else {
            p poly $gx $y1 $gx1 [expr {$y1 + 0.13}]
            p poly $gx [expr {$y0 - 0.63}] $gx1 $y0
        }
        head $gx $gx1 $y0 $y1 $side $net
        dict set pads $side $net
        incr i
    }

    # poly dummies on the field, tied to the gate strip of their side
    foreach side $dummies gx [list [expr {$x0 - 0.1 - $l}] [expr {$x1 + 0.1}]] {
        if {$side eq ""} continue
        set gx1 [expr {$gx + $l}]
        if {$side eq "top"} {
            p poly $gx [expr {$y0 - 0.13}] $gx1 [expr {$y1 + 0.63}]
        } else {
            p poly $gx [expr {$y0 - 0.63}] $gx1 [expr {$y1 + 0.13}]
        }
        head $gx $gx1 $y0 $y1 $side [dict get $pads $side]
    }

    dict for {side list} $heads {
        set list [lsort -real -index 0 $list]
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            if {[lindex $a 4] eq [lindex $b 4] && [lindex $b 0] - [lindex $a 1] < 0.5} {
                p poly [lindex $a 1] [lindex $a 2] [lindex $b 0] [lindex $a 3]
            }
        }
    }
    return $x1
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

# close a row: m2 rails above it, m1 stripes up to their own rails, gate strips on li to theirs
proc channel {y0 w nets xright} {
    global stripes pads rails strap
    set y1 [expr {$y0 + $w}]
    set base [expr {$y1 + 1.0}]
    set top [expr {$base + 0.8 * [llength $nets] - 0.4}]
    set row [dict create]
    set i 0
    foreach net $nets {
        set y [expr {$base + 0.8 * $i}]
        p m2 [expr {[dict get $strap $net] - 0.2}] $y $xright [expr {$y + 0.4}]
        via23 [dict get $strap $net] [expr {$y + 0.2}]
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

    # the bottom strip is taken up at x = -0.8, the top one at x = -1.6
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

# substrate or well tap strip, tied to its strap
proc tap {kind y x1 x2 net} {
    global strap rails
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    p $diff $x1 $y $x2 [expr {$y + 0.5}]
    p li [expr {$x1 + 0.04}] [expr {$y + 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.335}]
    p $cont [expr {$x1 + 0.12}] [expr {$y + 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.335}]
    p mcon [expr {$x1 + 0.12}] [expr {$y + 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.335}]
    set xs [dict get $strap $net]
    p m1 [expr {$xs - 0.13}] [expr {$y + 0.09}] [expr {$x2 - 0.09}] [expr {$y + 0.41}]
    via12 $xs [expr {$y + 0.25}]
    via23 $xs [expr {$y + 0.25}]
    dict lappend rails $net [expr {$y + 0.25}]
}

# straps over every rail of their net, ports labelled on them, then DRC and the GDS
proc finish {out} {
    global nets ports strap rails
    foreach net $nets {
        set ys [lsort -real [dict get $rails $net]]
        set x [dict get $strap $net]
        p m3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.6}]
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

    file mkdir [file dirname $out]
    gds write $out
    quit -noprompt
}
