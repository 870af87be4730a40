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

# Island of metal3 from a metal2 route up to metal4
# The via2 and the via3 sit side by side on the island, 1.0 by 0.8 um.
proc bias_island {x y} {
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    rect m2 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.6}] [expr {$y + 0.4}]
    rect via3 [expr {$x + 0.08}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
}

proc draw_digrail_bias {} {
    # Resistor array
    # Each half is 64 pieces of 55 um, 3520 um in all, as in the schematic.
    # Positions run U L L U across the array, with a dummy at each end.
    # The array is the cell's outline, and the MIM plates lie over it.
    set length 55.0
    set pitch 0.83
    set groups 32
    set pieces [expr {4 * $groups}]
    set count [expr {$pieces + 2}]

    # Divider segments
    set bbox [place XR sky130_fd_pr__res_high_po_0p35 0 0 \
        l $length nx $count vias 0 guard 1]
    lassign $bbox left bottom right top
    set center_x [expr {($left + $right) / 2.0}]
    set center_y [expr {($bottom + $top) / 2.0}]

    # Contact rows of the segments and the guard ring
    set top_low [expr {$center_y + $length / 2.0 - 0.08}]
    set top_high [expr {$top_low + 2.16}]
    set bottom_high [expr {$center_y - $length / 2.0 + 0.08}]
    set bottom_low [expr {$bottom_high - 2.16}]
    set ring_top [expr {$top_high + 0.48}]
    set ring_bottom [expr {$bottom_low - 0.48}]
    set top_mid [expr {($top_low + $top_high) / 2.0}]
    set bottom_mid [expr {($bottom_low + $bottom_high) / 2.0}]

    # Segment centres by position, the dummies at -1 and 128
    # Position 0, the VDD end, is at the right, below the lift.
    set last [expr {$pieces - 1}]
    for {set position -1} {$position <= $pieces} {incr position} {
        set seg($position) [expr {$center_x + (($count - 1) / 2.0 - $position - 1) * $pitch}]
    }

    # Short links between neighbours on li
    set top_links {}
    set bottom_links [list [list [expr {$last - 1}] $last]]
    for {set group 0} {$group < $groups} {incr group} {
        set base [expr {4 * $group}]
        lappend top_links [list [expr {$base + 1}] [expr {$base + 2}]]
        if {$group < $groups - 1} {
            lappend bottom_links [list [expr {$base + 3}] [expr {$base + 4}]]
        }
    }
    foreach link $top_links {
        rect li [expr {$seg([lindex $link 1]) - 0.175}] $top_low \
            [expr {$seg([lindex $link 0]) + 0.175}] $top_high
    }
    foreach link $bottom_links {
        rect li [expr {$seg([lindex $link 1]) - 0.175}] $bottom_low \
            [expr {$seg([lindex $link 0]) + 0.175}] $bottom_high
    }

    # Jumps over the other half on met1
    set top_jumps {}
    set bottom_jumps {}
    for {set group 0} {$group < $groups} {incr group} {
        set base [expr {4 * $group}]
        lappend top_jumps [list $base [expr {$base + 3}]]
        if {$group < $groups - 1} {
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
            rect m1 [expr {$seg([lindex $jump 1]) - 0.115}] [expr {$row - 0.325}] \
                [expr {$seg([lindex $jump 0]) + 0.115}] [expr {$row + 0.325}]
        }
    }

    # Dummies shorted to the guard ring at both ends
    foreach position [list -1 $pieces] {
        rect li [expr {$seg($position) - 0.175}] [expr {$top_high - 0.1}] \
            [expr {$seg($position) + 0.175}] [expr {$ring_top + 0.1}]
        rect li [expr {$seg($position) - 0.175}] [expr {$ring_bottom - 0.1}] \
            [expr {$seg($position) + 0.175}] [expr {$bottom_low + 0.1}]
    }

    # VSS end of the lower half to the guard ring
    rect li [expr {$seg(1) - 0.175}] [expr {$ring_bottom - 0.1}] \
        [expr {$seg(1) + 0.175}] [expr {$bottom_low + 0.1}]

    # Vertical plan of the plates
    # The VSS strip on metal4 runs along the bottom edge over a via3 row to
    # the VSS plate on metal3. The MID sheet on metal4 keeps the 0.4 um of
    # wide metal4 from it, and the upper plates keep 1.34 um from it and from
    # the macro's VDD strap above the top edge (cap2m.11).
    set strip_top 2.0
    set sheet_bottom [expr {$strip_top + 0.4}]
    set lower_bottom 2.1
    set upper_bottom [expr {$strip_top + 1.34}]
    set upper_top [expr {$top - 1.34}]
    set plate_top [expr {$top - 0.2}]

    # The lift fills the top right corner. Below it a band holds the metal3
    # islands that take the divider's VDD and MID ends up to metal4. Each
    # island keeps 1.2 um from the bottom plates and 1.34 um from the capm
    # (capm.2b, capm.11).
    set lift_length 14.68
    set lift_bottom [expr {$plate_top - $lift_length}]
    set gate_bottom [expr {$lift_bottom - 0.2}]
    set island_y [expr {$gate_bottom - 1.2 - 0.4}]
    set right_top [expr {$island_y - 0.4 - 1.4}]

    # Horizontal plan
    # The left column runs the full height. The VSS plate reaches the top
    # edge beside the lift's VG2 plate, 1.2 um apart, both in the channel
    # of the row above.
    set column_left 0.2
    set column_right 40.0
    set vss_right [expr {$column_right + 0.2}]
    set gate_left [expr {$vss_right + 1.2}]
    set lift_left [expr {$gate_left + 0.2}]
    set lift_right [expr {$right - 0.2}]
    # The two narrowed widths and the lift's length set the totals, 6.0 pF
    # on the upper plates, 8.0 pF on the lower ones and 2.0 pF in the lift,
    # by the kit's model at tt.
    set unit_gap 0.84
    set stack_width 19.04
    set lower_width 21.665
    set stack_left [expr {$column_right + $unit_gap}]
    set stack_right [expr {$stack_left + $stack_width}]
    set lower_left [expr {$stack_right + $unit_gap}]
    set lower_right [expr {$lower_left + $lower_width}]

    # VSS plate and strip
    rect m3 $left $bottom $vss_right $top
    rect m3 $left $bottom $right [expr {$right_top + 0.2}]
    rect via3 [expr {$left + 0.3}] 0.8 [expr {$right - 0.3}] 1.7
    pin VSS m4 $left $bottom $right $strip_top

    # The plate also fills the corner between the left column and the lower
    # right units, where KLayout sees their two plates 0.56 um apart
    # (capm.2b). The MID island then keeps 1.2 um from the fill.
    set fill_right $gate_left
    set fill_top [expr {$island_y - 0.2}]
    rect m3 $vss_right $right_top $fill_right $fill_top

    # Guard ring to the VSS plate, every twelve pieces along the bottom
    for {set position 5} {$position < $pieces} {incr position 12} {
        bias_stack [expr {$seg($position) - 0.7}] $ring_bottom 0 3
    }

    # MID sheet over the left column and the lower right units
    rect m4 $left $sheet_bottom [expr {$column_right + 0.3}] $top
    rect m4 $left $sheet_bottom [expr {$lower_right + 0.2}] [expr {$right_top + 0.2}]

    # Lower plates on MID
    # Where an upper plate lies above, the contact stays inside it, since
    # Magic lets no contact of a lower plate cross the edge of an upper one.
    set mid_area 0.0
    set mid_area [expr {$mid_area + [lower_plate $column_left $lower_bottom $column_right $plate_top \
        [list [expr {$column_left + 0.2}] $upper_bottom [expr {$column_right - 0.2}] $upper_top]]}]
    set mid_area [expr {$mid_area + [lower_plate $stack_left $lower_bottom $stack_right $right_top \
        [list [expr {$stack_left + 0.2}] $upper_bottom [expr {$stack_right - 0.2}] [expr {$right_top - 0.2}]]]}]
    set mid_area [expr {$mid_area + [lower_plate $lower_left $lower_bottom $lower_right $right_top \
        [list [expr {$lower_left + 0.2}] [expr {$sheet_bottom + 0.1}] [expr {$lower_right - 0.2}] [expr {$right_top - 0.2}]]]}]
    puts [format "layout: capm on MID %.1f um2" $mid_area]

    # Upper plates on VDD
    set vdd_upper 0.0
    set vdd_upper [expr {$vdd_upper + [upper_plate $column_left $upper_bottom $column_right $upper_top]}]
    set vdd_upper [expr {$vdd_upper + [upper_plate $stack_left $upper_bottom $stack_right $right_top]}]

    puts [format "layout: capm2 on VDD %.1f um2" $vdd_upper]

    # Metal5 across the gap between the two, which is narrower than met5.2
    rect m5 $column_right $upper_bottom $stack_left $right_top

    # Lift, VG2 plate below and VDD sheet above
    # Its contact leaves the plate's left end free for the via4 from the
    # upper plates' metal5.
    set via_right [expr {$lift_left + 5.0}]
    rect m3 $gate_left $gate_bottom $right $top
    rect m4 [expr {$lift_left + 0.195}] [expr {$lift_bottom + 0.195}] $right $top
    set lift_area [lower_plate $lift_left $lift_bottom $lift_right $plate_top \
        [list [expr {$via_right + 0.5}] [expr {$lift_bottom + 0.2}] [expr {$lift_right - 0.2}] [expr {$plate_top - 0.2}]]]
    puts [format "layout: capm on VDD %.1f um2" $lift_area]

    # Metal5 of the upper plates to the lift's VDD sheet
    # The via4 field runs the lift's height at its left end.
    set link_bottom [expr {$right_top - 2.0}]
    set link_top [expr {$plate_top - 0.3}]
    rect m5 [expr {$column_right - 2.0}] $link_bottom [expr {$via_right + 0.4}] $link_top
    rect via4 [expr {$lift_left + 0.7}] [expr {$lift_bottom + 0.7}] $via_right [expr {$link_top - 0.4}]

    # Divider ends up to their sheets
    # Each route climbs on metal1 over the segment's body, so that its via1
    # lies clear of the contact row, and goes on up on metal2.
    set via_y 5.0
    set mid_island [expr {$fill_right + 1.2 + 0.5}]
    foreach {position island_x} [list 0 $seg(0) $last $mid_island] {
        box values [um [expr {$seg($position) - 0.085}]] [um [expr {$bottom_mid - 0.265}]] \
            [um [expr {$seg($position) + 0.085}]] [um [expr {$bottom_mid + 0.265}]]
        sky130::mcon_draw
        rect m1 [expr {$seg($position) - 0.15}] [expr {$bottom_mid - 0.325}] \
            [expr {$seg($position) + 0.15}] [expr {$via_y + 0.16}]
        via1_at $seg($position) $via_y
        rect m2 [expr {$seg($position) - 0.15}] $via_y [expr {$seg($position) + 0.15}] [expr {$island_y + 0.3}]
        rect m2 [expr {min($seg($position), $island_x) - 0.15}] [expr {$island_y - 0.3}] \
            [expr {max($seg($position), $island_x) + 0.15}] [expr {$island_y + 0.3}]
        bias_island $island_x $island_y
    }

    # Island metal4 to the VDD sheet and to the MID sheet
    rect m4 [expr {$seg(0) - 0.1}] [expr {$island_y - 0.4}] [expr {$seg(0) + 0.6}] [expr {$lift_bottom + 0.5}]
    rect m4 $column_right $right_top [expr {$mid_island + 0.6}] [expr {$island_y + 0.4}]

    # Ports
    pin MID m4 14.0 [expr {$top - 1.0}] 37.0 $top
    pin VDD m4 45.0 [expr {$top - 1.0}] 105.0 $top
    pin VG2 m3 $gate_left [expr {$top - 1.0}] 43.8 $top
    pin VSS m3 39.2 [expr {$top - 1.0}] $vss_right $top
    report_size digrail_bias
}
