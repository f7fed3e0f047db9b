# caparray: 32 MIM units in common centroid inside a ring of dummies; writes build/layout/caparray.gds

# Rows from top to bottom. Cs units exit straight through the dummy row next to them; the Cf
# units of the two middle rows reach four buses in the channel between those rows.
set placement {
    {cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7}
    {cfa cfb cfa cfb cfa cfb cfa cfb}
    {cfb cfa cfb cfa cfb cfa cfb cfa}
    {cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15}
}

# grid: column pitch, and row centres from the bottom dummy row up (the channel widens one gap)
set pitch 11.5
set columns 10
set row_y {0 8.6 17.2 31.4 40.0 48.6}
set rows [llength $row_y]
set wire_top [expr {[lindex $row_y end] + 4.7}]
set wire_bottom [expr {[lindex $row_y 0] - 4.7}]

# Cf buses in the channel, m3, 0.5 um tall. The order stays the same when the array is
# turned upside down and Cf_a and Cf_b swap, as the checkerboard does. A grounded line
# between each vg bus and its own out bus keeps the buses' coupling out of Cf, which would
# otherwise read a percent above Cs.
set bus_bottom [dict create cfa_out 26.1 cfa_vg 24.5 cfb_vg 23.6 cfb_out 22.0]
set shield_bottom {22.9 25.4}
set bus_left -6.5
set bus_right [expr {8 * $pitch + 2.5}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# rectangle at offsets a..b from a column centre x, mirrored when m is -1
proc column_rect {layer x m a b y1 y2} {
    rect $layer [expr {$x + $m * $a}] $y1 [expr {$x + $m * $b}] $y2
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc place {cell name x y m} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$m < 0} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Even columns are mirrored, so neighbouring units face plate to plate or contact stripe to
# contact stripe. No summing-side net then runs beside another unit's line-side net.
proc mirror {j} {
    expr {$j % 2 == 0 ? -1 : 1}
}

# unit cells from the kit's generator
# The capm plate, the one with the smaller parasitic to substrate, is the schematic's first pin
# and carries the summing side.
# Unit, origin at the m3 plate centre: m3 +-4.39 by +-3.66, capm -4.19..2.73 by +-3.46, top plate
# m4 -3.995..2.535 by +-3.265, bottom plate contact stripe m4 3.89..4.37 by +-3.6.
set unit_params [dict create w 6.92 l 6.92 nx 1 ny 1 val 100 carea 2.00 cperi 0.19 \
    class capacitor dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 \
    bconnect 1 tconnect 1 ccov 100]

load caparray_unit
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $unit_params

# dummy: both plates shorted, so the device drops out of LVS
load caparray_dummy
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $unit_params
rect m4 2.4 -1.0 3.95 1.0

load caparray

# dummy ring
for {set j 0} {$j < $columns} {incr j} {
    foreach i [list 0 [expr {$rows - 1}]] {
        place caparray_dummy dummy_${i}_${j} [expr {$j * $pitch}] [lindex $row_y $i] [mirror $j]
    }
}
for {set i 1} {$i < $rows - 1} {incr i} {
    foreach j [list 0 [expr {$columns - 1}]] {
        place caparray_dummy dummy_${i}_${j} [expr {$j * $pitch}] [lindex $row_y $i] [mirror $j]
    }
}

# ring tie on m3; the left column stays open where the Cf buses leave
foreach i [list 0 [expr {$rows - 1}]] {
    set y [lindex $row_y $i]
    for {set j 0} {$j < $columns - 1} {incr j} {
        rect m3 [expr {$j * $pitch + 4.39}] [expr {$y - 1.0}] [expr {($j + 1) * $pitch - 4.39}] [expr {$y + 1.0}]
    }
}
foreach j [list 0 [expr {$columns - 1}]] {
    set x [expr {$j * $pitch}]
    for {set i 0} {$i < $rows - 1} {incr i} {
        if {$j == 0 && $i == 2} continue
        rect m3 [expr {$x - 1.0}] [expr {[lindex $row_y $i] + 3.66}] [expr {$x + 1.0}] [expr {[lindex $row_y [expr {$i + 1}]] - 3.66}]
    }
}
port_label vss m3 -1.0 [expr {[lindex $row_y 0] + 3.66}] 1.0 [expr {[lindex $row_y 1] - 3.66}]

# Cs wire pair: the summing side from the top plate, the line side from the contact stripe,
# each through a gap beside the unit and straight out past the dummy row (side 1 up, -1 down)
proc summing_wire {x m y side} {
    global wire_top wire_bottom
    set y_end [expr {$side > 0 ? $wire_top : $wire_bottom}]
    set tab [expr {$y + $side * 2.765}]
    column_rect m4 $x $m -4.945 -3.9 $tab [expr {$y + $side * 3.265}]
    column_rect m4 $x $m -4.945 -4.445 $tab $y_end
}

proc line_wire {x m y side} {
    global wire_top wire_bottom
    set y_end [expr {$side > 0 ? $wire_top : $wire_bottom}]
    set tab [expr {$y + $side * 3.1}]
    column_rect m4 $x $m 4.3 5.32 $tab [expr {$y + $side * 3.6}]
    column_rect m4 $x $m 4.82 5.32 $tab $y_end
}

proc cs_unit {index x m y side} {
    global wire_top wire_bottom
    summing_wire $x $m $y $side
    line_wire $x $m $y $side
    set y_end [expr {$side > 0 ? $wire_top : $wire_bottom}]
    set y_label [expr {$y_end - $side * 0.5}]
    set bottom_x [expr {$x - $m * 4.695}]
    set top_x [expr {$x + $m * 5.07}]
    port_label bottom$index m4 [expr {$bottom_x - 0.25}] $y_label [expr {$bottom_x + 0.25}] $y_end
    port_label top$index m4 [expr {$top_x - 0.25}] $y_label [expr {$top_x + 0.25}] $y_end
}

# Cf unit: drops on m4 to the buses, with a via3 on its own. Units above the channel drop from
# the top plate and the contact stripe; units below use other tracks, so no two drops meet.
proc cf_unit {group x m y side} {
    global bus_bottom
    set vg_bus [dict get $bus_bottom ${group}_vg]
    set out_bus [dict get $bus_bottom ${group}_out]
    if {$side < 0} {
        column_rect m4 $x $m -1.5 -1.0 [expr {$y - 3.0}] $vg_bus
        column_rect m4 $x $m 3.89 4.37 [expr {$y - 3.5}] $out_bus
        set vg_x [expr {$x - $m * 1.25}]
        set out_x [expr {$x + $m * 4.13}]
    } else {
        column_rect m4 $x $m -0.5 0.0 [expr {$y + 3.0}] [expr {$vg_bus + 0.5}]
        column_rect m4 $x $m 4.3 5.3 [expr {$y + 3.1}] [expr {$y + 3.6}]
        column_rect m4 $x $m 4.82 5.3 [expr {$y + 3.1}] [expr {$out_bus + 0.5}]
        set vg_x [expr {$x - $m * 0.25}]
        set out_x [expr {$x + $m * 5.06}]
    }
    via3_at $vg_x [expr {$vg_bus + 0.25}]
    via3_at $out_x [expr {$out_bus + 0.25}]
}

# array
set i [expr {$rows - 2}]
foreach row $placement {
    set y [lindex $row_y $i]
    set j 1
    foreach name $row {
        set x [expr {$j * $pitch}]
        set m [mirror $j]
        if {[regexp {^cs([0-9]+)$} $name -> index]} {
            place caparray_unit $name $x $y $m
            cs_unit $index $x $m $y [expr {$i == $rows - 2 ? 1 : -1}]
        } else {
            place caparray_unit ${name}_${i}_${j} $x $y $m
            cf_unit $name $x $m $y [expr {$i == 3 ? -1 : 1}]
        }
        incr j
    }
    incr i -1
}

# Dead wires at both ends of the Cs rows, on the ring's top plates, so the end units see the
# same neighbours as the others
foreach i [list 1 [expr {$rows - 2}]] {
    set y [lindex $row_y $i]
    set side [expr {$i == 1 ? -1 : 1}]
    summing_wire 0 [mirror 0] $y $side
    set right [expr {($columns - 1) * $pitch}]
    summing_wire $right [mirror [expr {$columns - 1}]] $y $side
}

# Cf buses, leaving on the left between the dummies; the shields join the ring on the right
dict for {net y} $bus_bottom {
    rect m3 $bus_left $y $bus_right [expr {$y + 0.5}]
    port_label $net m3 $bus_left $y [expr {$bus_left + 1.0}] [expr {$y + 0.5}]
}
foreach y $shield_bottom {
    rect m3 $bus_left $y [expr {($columns - 1) * $pitch}] [expr {$y + 0.3}]
}

file mkdir build/layout
gds write build/layout/caparray.gds
quit -noprompt
