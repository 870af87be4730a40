# Clamp finger array

# Finger rows
set clamp_device sky130_fd_pr__nfet_01v8
set clamp_finger_width 5.0
set clamp_fingers 120
set clamp_rows 4

# Pitches of the kit's generator at l = 0.15
set clamp_finger_pitch 0.48
set clamp_row_height 5.88
set clamp_row_pitch 6.09

# Tap band width
set clamp_band 0.53

# Power buses
# The kit's standard-cell technology LEF (sky130_fd_sc_hd) rates metal3 and
# metal4 at 6.8 mA/um of average DC current at a 90 C junction. ESD Design for
# Analog Circuits (Vashchenko and Shibkov), section 4.2.1.6, takes 40 times the
# DC rating as the safe density for an ESD pulse of about 100 ns, which gives
# 272 mA/um. The book calls the factor a rule of thumb to confirm for each
# process, and this project has not measured it on this kit. A 2 A pulse then
# needs 7.4 um of metal across its path. Along a 5 um bus it would reach
# 400 mA/um, so the VDD and VSSC buses and their comb columns pass it up
# through via3 to metal4 sheets, 66 um wide, that carry it to the cell's top
# and bottom edges.
set clamp_bus_width 5.0

# Straight tap band with contacts and first metal
proc clamp_tap_band {diffusion contact x0 y0 x1 y1 {inset 0.18}} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]

    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set box [list [expr {$x0 + $inset}] [expr {$middle - 0.085}] [expr {$x1 - $inset}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set box [list [expr {$middle - 0.085}] [expr {$y0 + $inset}] [expr {$middle + 0.085}] [expr {$y1 - $inset}]]
    }
    rect $contact {*}$box
    rect mcon {*}$box
}

# Tap ring inside an outer rectangle
# The side contacts stop short of the corners, so that no contact array bends.
proc clamp_tap_ring {diffusion contact x0 y0 x1 y1} {
    global clamp_band
    set corner [expr {$clamp_band + 0.2}]
    clamp_tap_band $diffusion $contact $x0 $y0 $x1 [expr {$y0 + $clamp_band}]
    clamp_tap_band $diffusion $contact $x0 [expr {$y1 - $clamp_band}] $x1 $y1
    clamp_tap_band $diffusion $contact $x0 $y0 [expr {$x0 + $clamp_band}] $y1 $corner
    clamp_tap_band $diffusion $contact [expr {$x1 - $clamp_band}] $y0 $x1 $y1 $corner
}

# Centre of one source or drain strip
proc clamp_strip_centre {index} {
    global clamp_finger_pitch
    return [expr {0.145 + $index * $clamp_finger_pitch}]
}

# One device of clamp_rows rows with its gate buses and straps
# Even strips are the source and odd strips the drain. The source strap lies
# over the lower half of each row and the drain strap over the upper half.
# Returns the lower edges of the rows.
proc clamp_device_block {name y width} {
    global clamp_device clamp_finger_width clamp_fingers clamp_rows
    global clamp_row_height clamp_row_pitch

    # Finger rows
    set rows {}
    for {set row 0} {$row < $clamp_rows} {incr row} {
        set bottom [expr {$y + $row * $clamp_row_pitch}]
        place ${name}$row $clamp_device 0 $bottom \
            w $clamp_finger_width l 0.15 nf $clamp_fingers m 1 guard 0
        lappend rows $bottom
    }
    set top [expr {[lindex $rows end] + $clamp_row_height}]

    # Gate strips over the poly contacts
    rect metal1 -0.62 [expr {$y - 0.2}] [expr {$width + 0.62}] [expr {$y + 0.28}]
    for {set row 1} {$row < $clamp_rows} {incr row} {
        set bottom [lindex $rows $row]
        rect metal1 -0.62 [expr {$bottom - $clamp_row_pitch + 5.6}] [expr {$width + 0.62}] [expr {$bottom + 0.28}]
    }
    rect metal1 -0.62 [expr {$top - 0.28}] [expr {$width + 0.62}] [expr {$top + 0.2}]

    # Gate buses at both ends of the rows
    rect metal1 -0.62 [expr {$y - 0.2}] -0.16 [expr {$top + 0.2}]
    rect metal1 [expr {$width + 0.16}] [expr {$y - 0.2}] [expr {$width + 0.62}] [expr {$top + 0.2}]

    # Source and drain straps
    foreach bottom $rows {
        rect metal2 0 [expr {$bottom + 0.15}] $width [expr {$bottom + 2.85}]
        rect metal2 0 [expr {$bottom + 3.15}] $width [expr {$bottom + 5.94}]
        for {set index 0} {$index <= $clamp_fingers} {incr index} {
            set centre [clamp_strip_centre $index]
            if {$index % 2 == 0} {
                set span [list [expr {$bottom + 0.54}] [expr {$bottom + 2.75}]]
            } else {
                set span [list [expr {$bottom + 3.25}] [expr {$bottom + 5.34}]]
            }
            lassign $span y0 y1

            # The strip is narrower than the via, so widen it past both ends
            rect metal1 [expr {$centre - 0.13}] [expr {$y0 - 0.03}] [expr {$centre + 0.13}] [expr {$y1 + 0.03}]
            rect via1 [expr {$centre - 0.13}] $y0 [expr {$centre + 0.13}] $y1
        }
    }
    return $rows
}

# Comb of metal3 columns between a lower and an upper bus
# Columns alternate, lower net first. Each column takes via2 to the straps of
# its own net that it crosses. Straps are given as lists of y0 y1. The columns
# of the sheet's net, low or high, take via3 to the metal4 sheet. Returns the
# x0 x1 of those via3 lines.
proc clamp_comb {width pairs low_top high_bottom low_straps high_straps sheet} {
    set lines {}
    set gap 0.4
    set count [expr {2 * $pairs}]
    set column [expr {($width - ($count - 1) * $gap) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$index * ($column + $gap)}]
        set x1 [expr {$x0 + $column}]
        if {$index % 2 == 0} {
            set net low
            set straps $low_straps
            set y0 [expr {$low_top - 0.1}]
            set y1 [lindex $low_straps end end]
        } else {
            set net high
            set straps $high_straps
            set y0 [lindex $high_straps 0 0]
            set y1 [expr {$high_bottom + 0.1}]
        }
        rect metal3 $x0 $y0 $x1 $y1
        foreach strap $straps {
            rect via2 [expr {$x0 + 0.1}] [expr {[lindex $strap 0] + 0.1}] [expr {$x1 - 0.1}] [expr {[lindex $strap 1] - 0.1}]
        }

        # Via3 to the sheet
        # It stops short of the bus's own via3, so each is cut as one rectangle.
        if {$net eq $sheet} {
            set y0 [expr {max($y0, $low_top) + 0.1}]
            set y1 [expr {min($y1, $high_bottom) - 0.1}]
            rect via3 [expr {$x0 + 0.1}] $y0 [expr {$x1 - 0.1}] $y1
            lappend lines [list [expr {$x0 + 0.1}] [expr {$x1 - 0.1}]]
        }
    }
    return $lines
}

# Point on Magic's grid
proc clamp_snap {value} {
    return [expr {[um $value] / 200.0}]
}

# Capm2 plates between the via3 lines of a metal4 sheet
# Each plate keeps 0.08 um from the via3 (cap2m.8) and 0.14 um inside the
# sheet (cap2m.3). The plates fill the room from the sheet's right edge
# leftward, and the last one is narrowed to land on the area asked for.
# Returns the plates as x0 y0 x1 y1.
proc clamp_plates {lines x0 y0 x1 y1 area} {
    set edges [list [expr {$x0 + 0.14}]]
    foreach line $lines {
        lappend edges [expr {[lindex $line 0] - 0.08}] [expr {[lindex $line 1] + 0.08}]
    }
    lappend edges [expr {$x1 - 0.14}]
    set y0 [clamp_snap [expr {$y0 + 0.14}]]
    set y1 [clamp_snap [expr {$y1 - 0.08}]]
    set plates {}
    set total 0.0
    for {set index [expr {[llength $edges] - 2}]} {$index >= 0 && $total < $area} {incr index -2} {
        set left [clamp_snap [lindex $edges $index]]
        set right [clamp_snap [lindex $edges $index+1]]
        if {$right - $left < 1.0} {
            continue
        }
        set room [expr {($area - $total) / ($y1 - $y0)}]
        if {$room < 1.0} {
            break
        }
        if {$right - $left > $room} {
            set left [expr {floor(($right - $room) * 200.0) / 200.0}]
        }
        lappend plates [list $left $y0 $right $y1]
        set total [expr {$total + ($right - $left) * ($y1 - $y0)}]
    }
    return $plates
}

# Clamp cell
proc draw_digrail_clamp {} {
    global clamp_fingers clamp_finger_pitch clamp_row_height clamp_row_pitch
    global clamp_rows clamp_band clamp_bus_width

    set width [expr {$clamp_fingers * $clamp_finger_pitch + 0.29}]
    set height [expr {($clamp_rows - 1) * $clamp_row_pitch + $clamp_row_height}]

    # Vertical plan
    # The generator drops each new instance with its corner at the origin and
    # refuses to drop it onto an equal one, so no row sits at the origin.
    set lower_bottom [expr {$clamp_bus_width - 2.75}]
    set lower_top [expr {$lower_bottom + $height}]
    set upper_bottom [expr {$lower_top + 4.15}]
    set upper_top [expr {$upper_bottom + $height}]
    set left -4.03
    set right [expr {$width + 4.03}]
    set bottom [expr {$lower_bottom + 2.75 - $clamp_bus_width}]
    set top [expr {$upper_top + 3.63}]

    # Lower device
    set lower_rows [clamp_device_block XML $lower_bottom $width]

    # Upper device
    set upper_rows [clamp_device_block XMU $upper_bottom $width]

    # Body ring of the upper device on X
    # Magic rebuilds this p-well from the diffusion when it reads the GDS and
    # bridges gaps under 1.1 um only, so the rows and this ring stay closer.
    clamp_tap_ring psd psc -1.45 [expr {$upper_bottom - 1.05}] [expr {$width + 1.45}] [expr {$upper_top + 1.05}]

    # Deep n-well and its n-well ring on VDD
    set inner [list -1.75 [expr {$upper_bottom - 1.35}] [expr {$width + 1.75}] [expr {$upper_top + 1.35}]]
    set outer [list -3.2 [expr {$upper_bottom - 2.8}] [expr {$width + 3.2}] [expr {$upper_top + 2.8}]]
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    rect dnwell [expr {$ix0 - 1.03}] [expr {$iy0 - 1.03}] [expr {$ix1 + 1.03}] [expr {$iy1 + 1.03}]
    rect nwell $ox0 $oy0 $ox1 $iy0
    rect nwell $ox0 $iy1 $ox1 $oy1
    rect nwell $ox0 $iy0 $ix0 $iy1
    rect nwell $ix1 $iy0 $ox1 $iy1
    clamp_tap_ring nsd nsc -2.74 [expr {$upper_bottom - 2.34}] [expr {$width + 2.74}] [expr {$upper_top + 2.34}]

    # Substrate guard ring on VSS, with a band between the two devices
    clamp_tap_ring psd psc $left [expr {$lower_bottom - 1.05}] $right $top
    set corner [expr {$clamp_band + 0.2}]
    clamp_tap_band psd psc $left [expr {$upper_bottom - 3.63}] $right [expr {$upper_bottom - 3.1}] $corner

    # Strap positions
    foreach part {lower upper} {
        set ${part}_sources {}
        set ${part}_drains {}
        foreach row [set ${part}_rows] {
            lappend ${part}_sources [list [expr {$row + 0.15}] [expr {$row + 2.85}]]
            lappend ${part}_drains [list [expr {$row + 3.15}] [expr {$row + 5.94}]]
        }
    }

    # Bus edges over the outer straps
    set vssc_top [expr {$lower_bottom + 2.75}]
    set x_bottom [expr {[lindex $lower_rows end] + 3.25}]
    set x_top [expr {$upper_bottom + 2.75}]
    set vdd_bottom [expr {[lindex $upper_rows end] + 3.25}]

    # Body ring of the upper device to X
    rect metal2 0 [expr {$upper_bottom - 1.0}] $width [expr {$upper_bottom + 0.15}]
    rect via1 0 [expr {$upper_bottom - 0.915}] $width [expr {$upper_bottom - 0.655}]

    # N-well ring to VDD
    rect metal2 0 [expr {$upper_top - 0.1}] $width [expr {$upper_top + 2.34}]
    rect via1 0 [expr {$upper_top + 1.945}] $width [expr {$upper_top + 2.205}]

    # Buses
    # The X bus leaves a notch at its right end, beyond the straps, for the
    # gate lift's drop to VG1.
    set notch_left [expr {$width + 0.21}]
    set notch_top [expr {$upper_bottom - 0.85}]
    rect metal3 $left $bottom $right $vssc_top
    rect metal3 $left $x_bottom $notch_left $x_top
    rect metal3 $notch_left $notch_top $right $x_top
    rect metal3 $left $vdd_bottom $right $top

    # Bus vias to the outer straps
    rect via2 0.1 [expr {$lower_bottom + 0.25}] [expr {$width - 0.1}] [expr {$vssc_top - 0.1}]
    rect via2 0.1 [expr {$x_bottom + 0.1}] [expr {$width - 0.1}] [expr {[lindex $lower_drains end 1] - 0.1}]
    rect via2 0.1 [expr {$upper_bottom - 0.9}] [expr {$width - 0.1}] [expr {$x_top - 0.1}]
    rect via2 0.1 [expr {$vdd_bottom + 0.1}] [expr {$width - 0.1}] [expr {$upper_top + 2.24}]

    # Combs over the inner straps
    clamp_comb $width 10 $vssc_top $x_bottom [lrange $lower_sources 1 end] [lrange $lower_drains 0 end-1] low
    set vdd_lines [clamp_comb $width 10 $x_top $vdd_bottom [lrange $upper_sources 1 end] [lrange $upper_drains 0 end-1] high]

    # VSSC sheet over the lower device
    # From the source straps to the bottom edge, at the typical values of the
    # kit's Magic technology file, 1944 via2 cuts of 3.41 ohm in parallel give
    # 1.8 mohm and 4218 via3 cuts of 3.41 ohm give 0.8 mohm. The sheet is
    # 65.95 um wide and 26.4 um long, 0.40 squares or 18.8 mohm at 47 mohm per
    # square, counted over its whole length. That makes 21.4 mohm against
    # 50 mohm. Its narrowest cross-section is its width, where 2 A gives
    # 30 mA/um against 272 mA/um.
    rect metal4 $left $bottom $right $lower_top
    rect via3 [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$vssc_top - 0.1}]

    # VDD sheet over the upper device
    # From the drain straps to the top edge, at the same values, 2808 via2
    # cuts give 1.2 mohm and 4710 via3 cuts give 0.7 mohm. The sheet is
    # 65.95 um wide and 27.78 um long, 0.42 squares or 19.8 mohm. That makes
    # 21.7 mohm against 50 mohm, and 2 A across its width gives 30 mA/um.
    rect metal4 $left $upper_bottom $right $top
    rect via3 [expr {$left + 0.1}] [expr {$vdd_bottom + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]

    # Lower gate lift over the VDD sheet
    # The sheet is the bottom plate, and its via3 field stays whole. The capm2
    # plates lie between the comb's via3 lines and below the bus's via3, ten
    # of them for 729 um2. Each has a metal5 strip of its own size, and a
    # 3 um metal5 bar along their lower ends joins them. Metal5 covers no more
    # of the sheet than that, since each um2 of metal5 over metal4 adds
    # 0.07 fF to VG1.
    set plates [clamp_plates $vdd_lines $left $upper_bottom $right [expr {$vdd_bottom + 0.1}] 729.0]
    set lift_area 0.0
    foreach plate $plates {
        set lift_area [expr {$lift_area + [upper_plate {*}$plate]}]
    }
    set lift_left [lindex $plates end 0]
    lassign [lindex $plates 0] - lift_bottom lift_right
    rect metal5 $lift_left $lift_bottom $lift_right [expr {$lift_bottom + 3.0}]
    puts [format "layout: capm2 on VG1 %.1f um2" $lift_area]

    # Gate lift drop to the VG1 gate bus
    # The drop lies in the gap between the sheets, in the X bus's notch, where
    # its metal4 island keeps 0.4 um from both sheets (met4.5b) and 1.39 um
    # from the plates (cap2m.11). The far plate is 17.6 squares of the bar
    # and 1.2 squares of the drop away, 0.55 ohm at 29 mohm a square. Two via4
    # cuts add 0.19 ohm at 0.38 ohm, 35 via3 cuts 0.10 ohm and 42 via2 cuts
    # 0.08 ohm at 3.41 ohm, 1.2 squares of metal3 0.06 ohm, 96 via1 cuts under
    # the via2 0.05 ohm at 4.5 ohm and 0.3 squares of metal1 to the bus
    # 0.04 ohm. That makes 1.07 ohm, under 2 ps with the 1.53 pF.
    set drop_bottom [expr {$lower_top + 0.4}]
    set drop_top [expr {$upper_bottom - 1.25}]
    rect metal5 [expr {$width + 0.41}] [expr {$drop_bottom - 0.2}] [expr {$right - 0.22}] $lift_bottom
    rect via4 [expr {$width + 0.61}] $drop_bottom [expr {$right - 0.42}] $drop_top
    rect via3 [expr {$width + 0.71}] [expr {$drop_bottom + 0.1}] [expr {$right - 0.52}] [expr {$drop_top - 0.1}]
    rect metal3 [expr {$width + 0.61}] [expr {$lower_top - 4.0}] [expr {$right - 0.12}] $drop_top
    rect metal2 [expr {$width + 0.31}] [expr {$lower_top - 3.8}] [expr {$width + 3.11}] $drop_top
    rect via2 [expr {$width + 0.71}] [expr {$lower_top - 3.7}] [expr {$width + 3.01}] [expr {$lower_top - 0.8}]
    rect metal1 [expr {$width + 0.16}] [expr {$lower_top - 3.8}] [expr {$width + 3.06}] [expr {$lower_top + 0.2}]
    rect via1 [expr {$width + 0.41}] [expr {$lower_top - 3.7}] [expr {$width + 2.96}] [expr {$lower_top + 0.1}]

    # Gate feeds across the rings
    set middle [expr {$clamp_rows / 2}]
    foreach {net rows} [list VG1 $lower_rows VG2 $upper_rows] {
        set y0 [expr {[lindex $rows $middle] - $clamp_row_pitch + 5.6}]
        set y1 [expr {[lindex $rows $middle] + 0.28}]
        rect metal2 $left $y0 -0.16 $y1
        rect via1 -0.62 [expr {$y0 + 0.05}] -0.16 [expr {$y1 - 0.05}]
        pin $net metal2 $left $y0 [expr {$left + 1.0}] $y1
    }

    # Ports
    pin VDD metal3 $left $vdd_bottom [expr {$left + 2.0}] $top
    pin VSSC metal3 $left $bottom [expr {$left + 2.0}] $vssc_top
    pin X metal3 $left $x_bottom [expr {$left + 2.0}] $x_top
    pin VSS metal1 [expr {$left + 0.1}] [expr {$lower_bottom + 2.0}] [expr {$left + 0.43}] [expr {$lower_bottom + 4.0}]
}
