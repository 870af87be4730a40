# Detector, predriver and feedback layouts

# Vertical metal3 riser between two heights
proc core_riser {x ya yb} {
    set low [expr {min($ya, $yb) - 0.2}]
    set high [expr {max($ya, $yb) + 0.2}]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# Horizontal metal2 bar between two points
proc core_bar {xa xb y} {
    set low [expr {min($xa, $xb) - 0.2}]
    set high [expr {max($xa, $xb) + 0.2}]
    rect metal2 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
}

# Place a MOS device and return its geometry
#
# The offsets below are those of the kit generator with its guard ring. Where
# fingers are shorter than 0.26 um, it contacts the gates alternately below
# and above the diffusion, starting below.
proc core_mos {instance device x y w l nf} {
    lassign [place $instance sky130_fd_pr__$device $x $y w $w l $l nf $nf] x0 y0 x1 y1
    set pitch [expr {$l + 0.33}]

    # Source and drain stripes, left to right
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x0 + 0.835 + $k * $pitch}]
    }

    # Diffusion and gate pad heights
    if {[string match p* $device]} {
        set bottom 1.095
        set topgap 0.205
    } else {
        set bottom 1.05
        set topgap 0.16
    }
    set high [expr {$y0 + $bottom + $w + $topgap + 0.115}]
    set low [expr {$y0 + 0.775}]

    # Gate fingers with their pads
    set lower {}
    set upper {}
    for {set k 0} {$k < $nf} {incr k} {
        set centre [expr {$x0 + 0.835 + ($k + 0.5) * $pitch}]
        if {$nf == 1 || $k % 2 == 0} {
            lappend lower $centre
        }
        if {$nf == 1 || $k % 2 == 1} {
            lappend upper $centre
        }
    }
    return [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 stripes $stripes \
        low $low high $high lower $lower upper $upper nf $nf]
}

# Join the gate pads on one side and bring them to metal2 at the left or right edge
proc core_gate {mos side {edge left}} {
    set y [dict get $mos $side]
    set pads [dict get $mos [expr {$side eq "low" ? "lower" : "upper"}]]
    if {$edge eq "left"} {
        set xa [expr {[dict get $mos x0] + 0.05}]
        set xb [lindex $pads end]
        set x [expr {[dict get $mos x0] + 0.18}]
    } else {
        set xa [lindex $pads 0]
        set xb [expr {[dict get $mos x1] - 0.05}]
        set x [expr {[dict get $mos x1] - 0.18}]
    }
    rect metal1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    via1_at $x $y

    # A single finger's unused pad is below the metal1 area minimum, so lengthen it too
    if {[dict get $mos nf] == 1} {
        set other [dict get $mos [expr {$side eq "low" ? "high" : "low"}]]
        rect metal1 $xa [expr {$other - 0.115}] $xb [expr {$other + 0.115}]
    }
    return [list $x $y]
}

# Tie the guard ring to the leftmost stripe in local interconnect
proc core_tie {mos ya yb} {
    set x0 [dict get $mos x0]
    set y0 [dict get $mos y0]
    rect locali [expr {$x0 + 0.18}] [expr {$y0 + $ya}] [expr {$x0 + 0.92}] [expr {$y0 + $yb}]
}

# Bring stripes of one terminal to a metal2 bar at a height above the device origin
proc core_strap {mos indices y {reach {}}} {
    set y [expr {[dict get $mos y0] + $y}]
    set stripes [dict get $mos stripes]
    set xs {}
    foreach k $indices {
        set x [lindex $stripes $k]
        via1_at $x $y
        lappend xs $x
    }
    foreach x $reach {
        lappend xs $x
    }
    core_bar [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# Strap one terminal's stripes and reach it at an offset from the device's left edge
proc core_terminal {mos offset net stripes y} {
    set x [expr {[dict get $mos x0] + $offset}]
    return [list $net $x [core_strap $mos $stripes $y $x]]
}

# RC detector
#
# The detector capacitor is a MIM stack over the resistor and the divider
# capacitor. TRIGL is the middle plate, the metal4 sheet that carries the
# lower plate's capm contacts and is the upper plate's bottom. VDD is both
# outer plates, metal3 below and capm2 with metal5 above.
proc draw_digrail_detector {} {
    set width 11.25
    set height 32.0

    # Resistor in six legs, both ends at the bottom
    # The legs are placed so that the TRIGL end lies under the divider
    # capacitor's first finger, where one metal2 spine serves both.
    set resistor [place XRD sky130_fd_pr__res_high_po_0p69 1.015 0 \
        w 0.69 l 9.98 nx 6 snake 1]
    lassign $resistor rx0 ry0 rx1 ry1

    # Divider capacitor above the resistor, against the top edge
    # The offsets below are those of the kit generator for four fingers 15 um
    # wide and 2 um long, and its n-tap guard ring ties the n-well to VSS.
    set pitch 2.29
    lassign [place XCT sky130_fd_pr__pfet_01v8 0.21 [expr {$height - 17.19}] \
        w 15 l 2 nf 4] tx0 ty0 tx1 ty1
    set spine [expr {$tx0 + 1.98}]

    # Resistor ends
    set ax0 [expr {$rx0 + 0.83}]
    set ax1 [expr {$rx0 + 1.52}]
    via_stack locali metal2 $ax0 0.95 $ax1 1.55
    set bx0 [expr {$rx1 - 1.52}]
    set bx1 [expr {$rx1 - 0.83}]
    rect locali $bx0 [expr {$ry0 + 0.18}] $bx1 [expr {$ry0 + 2.99}]

    # Guard rings joined
    rect locali 4.0 [expr {$ry1 - 0.3}] 5.0 [expr {$ty0 + 0.3}]

    # Gate pads joined below and above the fingers
    foreach {low high} {0.66 0.89 16.30 16.53} {
        rect metal1 [expr {$tx0 + 1.0}] [expr {$ty0 + $low}] \
            [expr {$tx0 + 2.96 + 3 * $pitch}] [expr {$ty0 + $high}]
        via1_at $spine [expr {$ty0 + ($low + $high) / 2.0}]
    }

    # TRIGL spine from the resistor end to the upper gate pads
    rect metal2 [expr {$spine - 0.16}] 0.85 [expr {$spine + 0.16}] [expr {$ty0 + 16.6}]

    # Source and drain stripes joined, and tied to the guard ring
    set y [expr {$ty0 + 8.6}]
    rect metal1 [expr {$tx0 + 0.72}] [expr {$y - 0.25}] [expr {$tx0 + 0.95 + 4 * $pitch}] [expr {$y + 0.25}]
    rect locali [expr {$tx0 + 0.18}] [expr {$y - 0.15}] [expr {$tx0 + 0.92}] [expr {$y + 0.15}]
    rect locali [expr {$tx1 - 0.92}] [expr {$y - 0.15}] [expr {$tx1 - 0.18}] [expr {$y + 0.15}]

    # VSS riser from the middle stripe to the top edge
    set riser [expr {$tx0 + 0.835 + 2 * $pitch}]
    via1_at $riser $y
    rect metal2 [expr {$riser - 0.16}] [expr {$y - 0.16}] [expr {$riser + 0.16}] [expr {$height - 0.2}]
    via2_at $riser [expr {$height - 0.4}]

    # TRIGL up to the middle plate
    # The metal3 island keeps 1.34 um from capm (capm.11) and 0.4 um below the
    # top edge, so that a wide metal3 or metal4 plate abutting from above
    # clears it (met3.3d, met4.5b).
    set y [expr {$ty0 + 16.44}]
    rect metal2 [expr {$spine - 0.16}] [expr {$y - 0.185}] [expr {$spine + 0.785}] [expr {$y + 0.185}]
    via2_at [expr {$spine + 0.6}] $y
    rect metal3 [expr {$spine + 0.35}] [expr {$y - 0.3}] [expr {$spine + 1.5}] [expr {$height - 0.4}]
    rect via3 [expr {$spine + 1.0}] [expr {$y - 0.2}] [expr {$spine + 1.4}] [expr {$y + 0.2}]

    # Plates
    # Both plates are the schematic's 8.6 by 27.9 um. They keep to the right,
    # 0.14 um inside the edge, and 2.5 um from the left edge, which clears an
    # unrelated metal3 or metal4 of a left neighbour by the 1.34 um of capm.11
    # and cap2m.11.
    set left 2.51
    set right 11.11
    set plate 27.9
    set lower 1.67
    set upper 2.64

    # Lower plate, metal3 on VDD below capm on TRIGL
    # The capm contacts lie in a strip along the bottom, clear of the capm2
    # above, since no via3 may lie under capm2 (cap2m.8).
    rect metal3 [expr {$left - 0.14}] 0.1 $width [expr {$lower + $plate + 0.14}]
    lower_plate $left $lower $right [expr {$lower + $plate}] \
        [list [expr {$left + 0.08}] [expr {$lower + 0.08}] [expr {$right - 0.08}] [expr {$upper - 0.18}]]

    # Middle plate, the metal4 sheet on TRIGL
    rect metal4 [expr {$left - 0.14}] 1.7 $width [expr {$upper + $plate + 0.14}]
    rect metal4 [expr {$left - 0.14}] [expr {$upper + $plate}] [expr {$spine + 1.5}] [expr {$height - 0.4}]

    # Upper plate, capm2 on VDD under metal5
    upper_plate $left $upper $right [expr {$upper + $plate}]
    rect metal5 $left 0 $right $upper

    # Ports
    pin VDD metal4 0 0 $width 1.3
    pin TRIGL metal4 [expr {$width - 1.0}] 10.0 $width 20.0
    pin VSS metal3 [expr {$spine + 1.9}] [expr {$height - 1.0}] $width $height

    # VDD strap to both outer plates
    rect metal3 0.2 0.1 $left 1.2
    rect via3 0.3 0.2 [expr {$left - 0.3}] 1.1
    rect via4 [expr {$left + 0.12}] 0.12 [expr {$right - 0.12}] 1.3
}

# Stacked predriver
#
# The deep n-well block on top holds the PMOS devices on VDD and the three
# isolated p-well pockets. The separate n-wells and the substrate NMOS
# devices sit in the lower row. Terminals rise on metal3 to one metal2
# track per net in the channel between the rows.
proc draw_digrail_predriver {} {
    set lowtop 12.2
    set uptop [expr {$lowtop + 7.0}]
    set tracks {VG1 AL BL BH MID VG2 A}
    set ports {MID VG1 VG2 A AL BL BH}

    # Upper row in the deep n-well
    set p1 [core_mos XP1 pfet_01v8 1.0 $uptop 1 0.5 1]
    set p2 [core_mos XP2 pfet_01v8 3.96 $uptop 10 0.15 6]
    set pd [core_mos XPD pfet_01v8 9.01 $uptop 10 0.15 4]
    set n1c [core_mos XN1C nfet_01v8 14.04 $uptop 3 0.15 1]
    set nbh [core_mos XNBH nfet_01v8 17.59 $uptop 0.42 1 1]
    set n2c [core_mos XN2C nfet_01v8 21.99 $uptop 5 0.15 2]

    # Lower row, tops aligned
    set p2c [core_mos XP2C pfet_01v8 1.0 [expr {$lowtop - 12.19}] 10 0.15 6]
    set ps [core_mos XPS pfet_01v8 7.15 [expr {$lowtop - 6.19}] 4 0.15 1]
    set pal [core_mos XPAL pfet_01v8 10.53 [expr {$lowtop - 2.61}] 0.42 1 1]
    set px [core_mos XPX pfet_01v8 14.99 [expr {$lowtop - 2.61}] 0.42 1 1]
    set n1 [core_mos XN1 nfet_01v8 18.55 [expr {$lowtop - 5.1}] 3 0.15 1]
    set n2 [core_mos XN2 nfet_01v8 21.16 [expr {$lowtop - 7.1}] 5 0.15 2]

    # Deep n-well with its n-well ring and the pocket holes
    set wellbottom [expr {$uptop - 1.33}]
    set welltop [expr {$uptop + 12.19}]
    rect dnwell 0.5 $wellbottom 25.95 $welltop
    rect nwell 0.1 [expr {$wellbottom - 0.4}] 26.35 [expr {$welltop + 0.4}]
    foreach pocket [list $n1c $nbh $n2c] {
        box values [um [expr {[dict get $pocket x0] - 0.3}]] [um [expr {[dict get $pocket y0] - 0.3}]] \
            [um [expr {[dict get $pocket x1] + 0.3}]] [um [expr {[dict get $pocket y1] + 0.3}]]
        erase nwell
    }

    # Shared n-well of the two MID ties
    rect nwell [dict get $pal x0] [dict get $pal y0] [dict get $px x1] [dict get $px y1]

    # Rails
    set vddrail [expr {$welltop + 0.5}]
    set vssrail [expr {[dict get $n2 y0] - 0.4}]

    # Terminal accesses as net, x, y
    set access {}

    # XP1, load of stage 1
    lappend access MID {*}[core_gate $p1 low]
    set y [core_strap $p1 0 1.595]
    lappend access VDD [lindex [dict get $p1 stripes] 0] $y
    set y [core_strap $p1 1 1.595]
    lappend access A [lindex [dict get $p1 stripes] 1] $y
    core_tie $p1 1.2 1.45

    # XP2, pull-up of stage 2
    lassign [core_gate $p2 high] x y
    lappend access A $x $y
    lappend access A {*}[core_gate $p2 low]
    set x [expr {[dict get $p2 x0] + 2.0}]
    lappend access BH $x [core_strap $p2 {1 3 5} 1.6]
    set x [expr {[dict get $p2 x0] + 3.0}]
    lappend access VDD $x [core_strap $p2 {0 2 4 6} 10.6]
    core_tie $p2 1.2 1.5

    # XPD, switch from VG1 to VG2
    # The gates rise at the right edge and the drain at the left, where its
    # riser reaches the macro's VG2 route at 24 um.
    lappend access MID {*}[core_gate $pd high right]
    lappend access MID {*}[core_gate $pd low right]
    set x [expr {[dict get $pd x0] + 0.18}]
    lappend access VG2 $x [core_strap $pd {1 3} 5.0 $x]
    set x [expr {[dict get $pd x0] + 1.6}]
    lappend access VG1 $x [core_strap $pd {0 2 4} 1.6]

    # XN1C, stage 1 cascode in its AL pocket
    lappend access MID {*}[core_gate $n1c low]
    lappend access {*}[core_terminal $n1c 0.93 AL 0 2.55]
    lappend access {*}[core_terminal $n1c 1.68 A 1 1.6]
    core_tie $n1c 3.0 3.3

    # XNBH, BH tie in its MID pocket
    lappend access A {*}[core_gate $nbh low]
    lappend access {*}[core_terminal $nbh 0.93 MID 0 1.26]
    set x [lindex [dict get $nbh stripes] 1]
    lappend access BH $x [core_strap $nbh 1 1.26]
    core_tie $nbh 1.1 1.42

    # XN2C, stage 2 cascode in its BL pocket
    lappend access MID {*}[core_gate $n2c high]
    lappend access MID {*}[core_gate $n2c low]
    lappend access {*}[core_terminal $n2c 0.93 BL {0 2} 2.2]
    lappend access {*}[core_terminal $n2c 1.68 VG1 1 1.5]
    core_tie $n2c 3.0 3.3

    # XP2C, stage 2 cascode in its BH well
    lappend access MID {*}[core_gate $p2c low]
    lappend access MID {*}[core_gate $p2c high]
    lappend access {*}[core_terminal $p2c 0.93 BH {0 2 4 6} 9.8]
    lappend access {*}[core_terminal $p2c 1.68 VG1 {1 3 5} 10.6]
    core_tie $p2c 1.2 1.5

    # XPS, VG2 switch in its VG2 well
    lappend access VG1 {*}[core_gate $ps high]
    lappend access {*}[core_terminal $ps 0.93 VG2 0 4.5]
    lappend access {*}[core_terminal $ps 1.68 MID 1 3.8]
    core_tie $ps 1.2 1.5

    # XPAL and XPX, idle ties in the MID well
    foreach mos [list $pal $px] {
        lappend access VG1 {*}[core_gate $mos high]
        lappend access {*}[core_terminal $mos 0.93 MID 0 1.305]
        core_tie $mos 1.15 1.46
    }
    set x [lindex [dict get $pal stripes] 1]
    lappend access AL $x [core_strap $pal 1 1.305]
    set x [lindex [dict get $px stripes] 1]
    set y [core_strap $px 1 1.305]
    pin X metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

    # XN1, trigger input on the substrate
    lassign [core_gate $n1 high] x y
    pin TRIGL metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lappend access {*}[core_terminal $n1 0.93 VSS 0 1.5]
    lappend access {*}[core_terminal $n1 1.68 AL 1 3.5]
    core_tie $n1 1.1 1.35

    # XN2, pull-down of stage 2 on the substrate
    lappend access AL {*}[core_gate $n2 low]
    lappend access AL {*}[core_gate $n2 high]
    lappend access {*}[core_terminal $n2 0.93 VSS {0 2} 1.6]
    lappend access {*}[core_terminal $n2 1.68 BL 1 5.5]
    core_tie $n2 2.0 2.3

    # Risers to the tracks and rails
    set spans {}
    foreach {net x y} $access {
        set index [lsearch $tracks $net]
        if {$index >= 0} {
            set target [expr {$lowtop + 0.6 + 0.8 * $index}]
        } elseif {$net eq "VDD"} {
            set target $vddrail
        } else {
            set target $vssrail
        }
        via2_at $x $y
        via2_at $x $target
        core_riser $x $y $target
        dict lappend spans $net $x
    }

    # Tracks, rails and their ports
    dict for {net xs} $spans {
        set index [lsearch $tracks $net]
        if {$index >= 0} {
            set y [expr {$lowtop + 0.6 + 0.8 * $index}]
        } elseif {$net eq "VDD"} {
            set y $vddrail
        } else {
            set y $vssrail
        }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net in $ports || $net in {VDD VSS}} {
            pin $net metal2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
        } else {
            rect metal2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]

            # Name the inner track, so that the macro's netlist keeps it for probes
            label $net FreeSans 0.3 0 0 0 c metal2
        }
    }
}

# Latch and release feedback
#
# The timer's capacitance is a MIM stack over every device. The lower MIM's
# bottom plate is a metal3 sheet on VSS over the whole leaf, and its top plate
# carries REL up to a metal4 sheet, which is the upper MIM's bottom plate. The
# upper top plate is VSS again and reaches metal5, so VSS shields REL above
# and below. Devices use only li, metal1 and metal2, and all their links to
# metal3 and above lie in a strip along the bottom edge, clear of the plates.
proc draw_digrail_feedback {} {
    set width 39.0
    set height 27.5
    set rel 0.4
    set vg1 1.2
    set vss 1.75
    set plate 2.1

    # Release shunt at the left, gate riser on REL
    set shunt [core_mos XNS nfet_01v8 0.3 2.0 10 0.15 4]
    set sx1 [dict get $shunt x1]
    lassign [core_gate $shunt low] gx
    lassign [core_gate $shunt high] gx gy
    rect metal2 [expr {$gx - 0.16}] [expr {$rel - 0.2}] [expr {$gx + 0.16}] $gy
    set source [expr {$sx1 + 0.3}]
    set drain [expr {$sx1 + 1.0}]
    set y [core_strap $shunt {0 2 4} 1.5 $source]
    core_strap $shunt {1 3} 10.5 $drain
    core_tie $shunt 2.0 2.3
    rect metal2 [expr {$source - 0.2}] $vss [expr {$source + 0.2}] $y
    via2_at $source $vss

    # Hold resistor above the shunt, VSS end left and tied to its guard ring
    # Two legs of 8 um extract as 17 um with their bend, as in the schematic.
    lassign [place XRB sky130_fd_pr__res_high_po_0p69 0.3 14.5 \
        w 0.69 l 8.0 nx 2 snake 1] bx0 by0 bx1 by1
    set end [expr {$by0 + 1.15}]
    foreach x [list [expr {$bx0 + 1.175}] [expr {$bx1 - 1.175}]] {
        paint_contact mcon [expr {$x - 0.085}] [expr {$by0 + 1.0}] [expr {$x + 0.085}] [expr {$by0 + 1.3}]
        via1_at $x $end
    }
    set x [expr {$bx0 + 1.175}]
    rect locali [expr {$x - 0.175}] [expr {$by0 + 0.18}] [expr {$x + 0.175}] [expr {$by0 + 1.3}]

    # Its VSS drop passes between the shunt's gate riser and drain strap
    set drop [expr {[dict get $shunt x0] + 0.73}]
    rect metal2 [expr {$drop - 0.2}] [expr {$y - 0.2}] [expr {$drop + 0.2}] [expr {$end + 0.2}]
    rect metal2 [expr {$drop - 0.2}] [expr {$end - 0.2}] [expr {$x + 0.16}] [expr {$end + 0.2}]
    set x [expr {$bx1 - 1.175}]
    core_bar $x $drain $end
    rect metal2 [expr {$drain - 0.2}] [expr {$vg1 - 0.2}] [expr {$drain + 0.2}] [expr {$end + 0.2}]

    # Release timer resistor in 34 legs, REL end left and VG1 end right
    lassign [place XRR sky130_fd_pr__res_high_po_0p35 5.4 1.9 \
        w 0.35 l 23.4 nx 34 snake 1] rx0 ry0 rx1 ry1
    foreach {x net} [list [expr {$rx0 + 1.005}] $rel [expr {$rx1 - 1.005}] $vg1] {
        paint_contact mcon [expr {$x - 0.085}] [expr {$ry0 + 1.0}] [expr {$x + 0.085}] [expr {$ry0 + 1.3}]
        rect metal1 [expr {$x - 0.175}] [expr {$net - 0.2}] [expr {$x + 0.175}] [expr {$ry0 + 1.3}]
        via1_at $x $net
    }
    set relend [expr {$rx0 + 1.005}]

    # Latch diode at the right, gate and drain on VG1, source out as TRIGL
    set diode [core_mos XND nfet_01v8 [expr {$rx1 + 0.5}] 2.0 2 0.15 1]
    lassign [core_gate $diode low] dx
    set y [core_strap $diode 1 2.6 $dx]
    rect metal2 [expr {$dx - 0.16}] [expr {$vg1 - 0.2}] [expr {$dx + 0.16}] [expr {$y + 0.2}]
    set trigl [core_strap $diode 0 1.5 [expr {$width - 0.2}]]

    # VSS sheet, the lower bottom plate, with a notch for the REL landing
    # The notch keeps the wide-metal spacing of 0.4 um (met3.3d).
    set landing 2.5
    rect metal3 0 0 $width $height
    box values [um [expr {$landing - 0.7}]] 0 [um [expr {$landing + 0.7}]] [um [expr {$rel + 0.7}]]
    erase metal3

    # Lower top plate on REL, contacted along its lower edge
    set top [expr {$height - 0.14}]
    lower_plate 0.14 $plate [expr {$width - 0.14}] $top \
        [list 0.3 [expr {$plate + 0.14}] [expr {$width - 0.3}] [expr {$plate + 0.46}]]

    # REL sheet, the upper bottom plate, down to the REL bar
    rect metal4 0 $plate $width $height
    via_stack metal2 metal4 [expr {$landing - 0.16}] [expr {$rel - 0.16}] [expr {$landing + 0.16}] [expr {$rel + 0.16}]
    rect metal4 [expr {$landing - 0.26}] [expr {$rel - 0.26}] [expr {$landing + 0.26}] $plate

    # Upper top plate on VSS, clear of the via3 row by 0.14 um
    set upper [expr {$plate + 0.6}]
    upper_plate 0.14 $upper [expr {$width - 0.14}] $top

    # Upper top plate down to the VSS sheet
    # The metal4 island keeps 1.34 um from the capm2 plate (cap2m.11).
    set tap 10.0
    rect metal5 [expr {$tap - 0.21}] 0 [expr {$tap + 1.39}] $upper
    rect via4 $tap 0.12 [expr {$tap + 1.18}] 1.3
    rect metal4 $tap 0.12 [expr {$tap + 2.1}] 1.3
    paint_contact via3 [expr {$tap + 1.5}] 0.55 [expr {$tap + 1.82}] 0.87

    # Bars and ports
    rect metal2 [expr {$drain - 0.2}] [expr {$vg1 - 0.2}] [expr {$width - 0.4}] [expr {$vg1 + 0.2}]
    pin VG1 metal2 [expr {$width - 0.4}] [expr {$vg1 - 0.2}] $width [expr {$vg1 + 0.2}]
    pin TRIGL metal2 [expr {$width - 0.4}] [expr {$trigl - 0.2}] $width [expr {$trigl + 0.2}]
    pin REL metal2 [expr {$gx - 0.16}] [expr {$rel - 0.2}] [expr {$relend + 0.2}] [expr {$rel + 0.2}]
    pin VSS metal3 32.0 0 34.9 1.0
}
