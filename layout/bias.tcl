# Mid-rail bias divider

# Via stack from one metal level up to another, stepped to the right
# Levels are 0 for li up to 4 for met4. Each cut gets its own spot, so
# that no two contacts of the stack share a place in Magic.
proc bias_stack {x y from to} {
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.28 0.32}
    set metals {li m1 m2 m3 m4}
    set step 0.7

    # Landing pads
    for {set level $from} {$level <= $to} {incr level} {
        set left [expr {$x + ($level - $from - 1) * $step - 0.3}]
        set right [expr {$x + ($level - $from) * $step + 0.3}]
        if {$level == $from} {
            set left [expr {$x - 0.3}]
        }
        if {$level == $to} {
            set right [expr {$x + ($level - $from - 1) * $step + 0.3}]
        }
        rect [lindex $metals $level] $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }

    # Cuts
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        set center [expr {$x + ($level - $from) * $step}]
        box values [um [expr {$center - $half}]] [um [expr {$y - $half}]] \
            [um [expr {$center + $half}]] [um [expr {$y + $half}]]
        sky130::[lindex $cuts $level]_draw
    }
}

# Flip a placed instance left to right in its own place
proc bias_mirror {instance} {
    select cell $instance
    sideways
    select clear
}

proc draw_digrail_bias {} {
    # Resistor array
    # Each half is 32 segments of 55 um, 1760 um in all, as in the schematic.
    # Positions run U L L U across the array, with a dummy at each end.
    set length 55.0
    set pitch 0.83
    set count 66

    # Capacitor columns
    # Columns run U L L U. The first three each hold two units, one above
    # the other, and the last holds a MID unit under the VG2 lift.
    # The two middle columns share VSS on their bottom plates and contact
    # strips, so met3 and met4 fill the 0.1 um between them.
    # Other neighbours keep the 1.2 um between unrelated bottom plates.
    set unit 31.0
    set column_width 32.86
    set column_height 65.2
    set column_gaps {0.0 1.2 0.1 1.2}

    # Bus rows, bottom to top
    set vdd_bus {0.0 0.8}
    set column_y 1.2
    set column_top [expr {$column_y + $column_height}]
    set mid_bus [list [expr {$column_top + 0.4}] [expr {$column_top + 1.2}]]

    # Capacitor array
    # The third column is mirrored, so that its MID top plate faces the last
    # column, and the last column's units are mirrored, so that their bottom
    # plate contacts face it across the gap.
    set kinds {U L L}
    set names {XCU1 XCL1 XCL2}
    set column_x {}
    set x 0.0
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$x + [lindex $column_gaps $column]}]
        lappend column_x $x
        set x [expr {$x + $column_width}]
    }
    foreach name $names x [lrange $column_x 0 2] {
        place $name sky130_fd_pr__cap_mim_m3_1 $x $column_y \
            w $unit l $unit wmax $unit lmax $unit nx 1 ny 2
    }
    bias_mirror XCL2

    # Last column, the MID unit below and the VG2 lift above
    # One unit's bottom plate is its instance's lower edge, 0.6 um in from
    # the column's end, and the two plates keep the generator's 1.2 um.
    set last [lindex $column_x 3]
    set unit_pitch [expr {$column_height / 2.0}]
    foreach name {XCU2 XCU4} row {0 1} {
        place $name sky130_fd_pr__cap_mim_m3_1 $last \
            [expr {$column_y + 0.6 + $row * $unit_pitch}] \
            w $unit l $unit wmax $unit lmax $unit nx 1 ny 1
        bias_mirror $name
    }

    # Divider segments
    set res_x 0.5
    set res_y 0.5
    set bbox [place XR sky130_fd_pr__res_high_po_0p35 $res_x $res_y \
        l $length nx $count vias 0 guard 1]
    set center_x [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set center_y [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]

    # Contact rows of the segments and the guard ring
    set top_low [expr {$center_y + $length / 2.0 - 0.08}]
    set top_high [expr {$top_low + 2.16}]
    set bottom_high [expr {$center_y - $length / 2.0 + 0.08}]
    set bottom_low [expr {$bottom_high - 2.16}]
    set ring_top [expr {$top_high + 0.48}]
    set ring_bottom [expr {$bottom_low - 0.48}]
    set top_mid [expr {($top_low + $top_high) / 2.0}]
    set bottom_mid [expr {($bottom_low + $bottom_high) / 2.0}]

    # Segment centres by position, the dummies at -1 and 64
    for {set position -1} {$position <= 64} {incr position} {
        set seg($position) [expr {$center_x + ($position + 1 - ($count - 1) / 2.0) * $pitch}]
    }

    # Short links between neighbours on li
    set top_links {}
    set bottom_links {{62 63}}
    for {set group 0} {$group < 16} {incr group} {
        set base [expr {4 * $group}]
        lappend top_links [list [expr {$base + 1}] [expr {$base + 2}]]
        if {$group < 15} {
            lappend bottom_links [list [expr {$base + 3}] [expr {$base + 4}]]
        }
    }
    foreach link $top_links {
        rect li [expr {$seg([lindex $link 0]) - 0.175}] $top_low \
            [expr {$seg([lindex $link 1]) + 0.175}] $top_high
    }
    foreach link $bottom_links {
        rect li [expr {$seg([lindex $link 0]) - 0.175}] $bottom_low \
            [expr {$seg([lindex $link 1]) + 0.175}] $bottom_high
    }

    # Jumps over the other half on met1
    set top_jumps {}
    set bottom_jumps {}
    for {set group 0} {$group < 16} {incr group} {
        set base [expr {4 * $group}]
        lappend top_jumps [list $base [expr {$base + 3}]]
        if {$group < 15} {
            lappend bottom_jumps [list [expr {$base + 2}] [expr {$base + 5}]]
        }
    }
    foreach {jumps row} [list $top_jumps $top_mid $bottom_jumps $bottom_mid] {
        foreach jump $jumps {
            foreach position $jump {
                box values [um [expr {$seg($position) - 0.085}]] [um [expr {$row - 0.265}]] \
                    [um [expr {$seg($position) + 0.085}]] [um [expr {$row + 0.265}]]
                sky130::mcon_draw
            }
            rect m1 [expr {$seg([lindex $jump 0]) - 0.115}] [expr {$row - 0.325}] \
                [expr {$seg([lindex $jump 1]) + 0.115}] [expr {$row + 0.325}]
        }
    }

    # Dummies shorted to the guard ring at both ends
    foreach position {-1 64} {
        rect li [expr {$seg($position) - 0.175}] [expr {$top_high - 0.1}] \
            [expr {$seg($position) + 0.175}] [expr {$ring_top + 0.1}]
        rect li [expr {$seg($position) - 0.175}] [expr {$ring_bottom - 0.1}] \
            [expr {$seg($position) + 0.175}] [expr {$bottom_low + 0.1}]
    }

    # VSS end of the lower half to the guard ring
    rect li [expr {$seg(1) - 0.175}] [expr {$ring_bottom - 0.1}] \
        [expr {$seg(1) + 0.175}] [expr {$bottom_low + 0.1}]

    # VDD end of the upper half down to the VDD bus
    set vdd_y 0.3
    box values [um [expr {$seg(0) - 0.085}]] [um [expr {$bottom_mid - 0.265}]] \
        [um [expr {$seg(0) + 0.085}]] [um [expr {$bottom_mid + 0.265}]]
    sky130::mcon_draw
    rect m1 [expr {$seg(0) - 0.15}] [expr {$vdd_y - 0.25}] \
        [expr {$seg(0) + 0.15}] [expr {$bottom_mid + 0.325}]
    bias_stack $seg(0) $vdd_y 1 4

    # Plate contacts on met3, in the strip beside each column's capacitor
    # A via2 must keep 0.1 um from the MIM, and other met3 1.2 um from a
    # bottom plate, so the divider reaches the plates from below on met2.
    set plate_via 31.6

    # MID end of the divider to the bottom plate of the first column
    set mid_x [expr {[lindex $column_x 0] + $plate_via}]
    set mid_y [expr {$bottom_low + 0.4}]
    set plate_y [expr {$column_y + 6.0}]
    box values [um [expr {$seg(63) - 0.085}]] [um [expr {$bottom_high - 0.7}]] \
        [um [expr {$seg(63) + 0.085}]] [um [expr {$bottom_high - 0.17}]]
    sky130::mcon_draw
    rect m1 [expr {$seg(63) - 0.2}] [expr {$mid_y - 0.25}] \
        [expr {$seg(63) + 0.2}] [expr {$bottom_high - 0.1}]
    bias_stack $seg(63) $mid_y 1 2
    rect m2 [expr {$mid_x - 0.25}] [expr {$mid_y - 0.25}] [expr {$seg(63) + 0.3}] [expr {$mid_y + 0.25}]
    rect m2 [expr {$mid_x - 0.25}] [expr {$mid_y - 0.25}] [expr {$mid_x + 0.25}] $plate_y
    bias_stack $mid_x $plate_y 2 3

    # Guard ring to the bottom plate of the second column
    set ring_x [expr {[lindex $bbox 2] - 0.18 - 0.085}]
    set vss_x [expr {[lindex $column_x 1] + $plate_via}]
    set vss_y 20.0
    bias_stack $ring_x $vss_y 0 2
    rect m2 $ring_x [expr {$vss_y - 0.25}] $vss_x [expr {$vss_y + 0.25}]
    bias_stack $vss_x $vss_y 2 3

    # Column stubs down to the VDD bus and up to the MID bus
    # Each column's generator leaves top plate and bottom plate stubs
    # 0.6 um beyond its end plates, at these offsets from its left edge.
    # The mirrored third column has its top plate stub at the mirrored offset.
    set plate_stub {15.44 15.96}
    set strip_stub {32.34 32.86}
    set mirrored_stub [lmap offset [lreverse $plate_stub] {expr {$column_width - $offset}}]
    foreach kind $kinds x [lrange $column_x 0 2] stub [list $plate_stub $plate_stub $mirrored_stub] {
        set plate_left [expr {$x + [lindex $stub 0]}]
        set plate_right [expr {$x + [lindex $stub 1]}]
        set strip_left [expr {$x + [lindex $strip_stub 0]}]
        set strip_right [expr {$x + [lindex $strip_stub 1]}]
        if {$kind eq "U"} {
            rect m4 $plate_left [lindex $vdd_bus 0] $plate_right [expr {$column_y + 0.1}]
            rect m4 $strip_left [expr {$column_top - 0.1}] $strip_right [lindex $mid_bus 1]
        } else {
            rect m4 $plate_left [expr {$column_top - 0.1}] $plate_right [lindex $mid_bus 1]
        }
    }

    # Bottom plates of the two middle columns joined on met3
    set plate_low [expr {$column_y + 0.6}]
    set plate_high [expr {$column_y + $column_height - 0.6}]
    set plate_split [expr {$column_y + $column_height / 2.0}]
    foreach {low high} [list $plate_low [expr {$plate_split - 0.6}] [expr {$plate_split + 0.6}] $plate_high] {
        rect m3 [expr {[lindex $column_x 1] + $column_width}] $low [lindex $column_x 2] $high
    }

    # Contact strips of the two middle columns joined on met4
    rect m4 [expr {[lindex $column_x 1] + [lindex $strip_stub 1] - 0.1}] $column_y \
        [expr {[lindex $column_x 2] + 0.1}] $column_top

    # Plates of the last column
    # Its mirrored units keep their top plate met4 from 1.855 to 32.465 um
    # and 0.995 um in from each end of a unit, and their bottom plate
    # contact strips from 0.02 to 0.5 um, from the column's left edge.
    set top_left [expr {$last + 1.855}]
    set top_right [expr {$last + 32.465}]
    set right [expr {$last + $column_width}]

    # Top plates of the MID unit and the lift joined across their gap
    rect m4 $top_left [expr {$plate_split - 1.2}] $top_right [expr {$plate_split + 1.2}]

    # Top plate of the MID unit down to the VDD bus
    # The lift's charge comes this way, so the stub spans the plate from its
    # left edge to the end of the bus.
    set vdd_right [expr {$last + [lindex $plate_stub 1]}]
    rect m4 $top_left [lindex $vdd_bus 0] $vdd_right [expr {$column_y + 1.2}]

    # Bottom plate of the MID unit to the top plate of the third column
    # The third column's mirrored top plate ends 0.395 um short of its
    # right edge, so met4 bridges the gap to the MID unit's contact strip.
    rect m4 [expr {[lindex $column_x 2] + 32.0}] [expr {$column_y + 0.995}] \
        [expr {$last + 0.5}] [expr {$plate_split - 0.995}]

    # Buses and ports
    # The VSS port sits on the plate strip of the second column, clear of
    # its MIM and of the via3 row. The VG2 port is the lift's bottom plate
    # carried up on met3 under the MID bus to the top edge, so that the
    # macro reaches it under its VDD strap.
    set vdd_left [expr {$seg(0) - 0.3}]
    set mid_left [expr {[lindex $column_x 0] + [lindex $strip_stub 0]}]
    set vss_left [expr {[lindex $column_x 1] + $plate_via - 0.1}]
    rect m4 $vdd_left [lindex $vdd_bus 0] $vdd_right [lindex $vdd_bus 1]
    rect m4 $mid_left [lindex $mid_bus 0] $right [lindex $mid_bus 1]
    pin VDD m4 [expr {$vdd_right - 4.0}] [lindex $vdd_bus 0] $vdd_right [lindex $vdd_bus 1]
    pin VSS m3 $vss_left [expr {$plate_high - 4.0}] [expr {$vss_left + 0.6}] $plate_high
    pin MID m4 [expr {$right - 4.0}] [lindex $mid_bus 0] $right [lindex $mid_bus 1]
    pin VG2 m3 $last $plate_high $right [lindex $mid_bus 1]
}
