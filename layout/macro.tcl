# Digrail macro

# Leaf frames, filled by place_leaf
set leaf_frames {}

# Place a leaf with its lower left corner at x y, flipped upside down if asked
proc place_leaf {instance cell x y flipped} {
    global leaf_frames
    lassign [cell_size $cell] x0 y0 x1 y1
    load digrail -silent
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    if {$flipped} {
        upsidedown
    }
    set bbox [box values]
    move [expr {[um $x] - [lindex $bbox 0]}]i [expr {[um $y] - [lindex $bbox 1]}]i
    select clear
    dict set leaf_frames $instance [list $x $y $x0 $y0 $x1 $y1 $flipped]
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Macro coordinates of a point given in a leaf's own coordinates
proc at {instance x y} {
    global leaf_frames
    lassign [dict get $leaf_frames $instance] left bottom x0 y0 x1 y1 flipped
    set mx [expr {$left + $x - $x0}]
    if {$flipped} {
        set my [expr {$bottom + $y1 - $y}]
    } else {
        set my [expr {$bottom + $y - $y0}]
    }
    return [list $mx $my]
}

# Rectangle between two leaf points, or a leaf point and a macro coordinate
proc rect_at {layer instance x0 y0 x1 y1} {
    lassign [at $instance $x0 $y0] ax ay
    lassign [at $instance $x1 $y1] bx by
    rect $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# Contact stack centred on a point
proc stack_at {from to x y {size 0.32}} {
    set half [expr {$size / 2.0}]
    via_stack $from $to [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a net on a shape of the top cell, so that probes find it
# A label over a leaf's wire alone names nothing, so a square of the
# wire's own width is painted under it in the top cell.
proc net_label {name layer x y {square 0}} {
    if {$square > 0} {
        set half [expr {$square / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Metal2 feed into a clamp gate feed at height y, from x to the clamp's edge
proc gate_feed {x y clamp_left} {
    rect metal2 $x [expr {$y - 0.7}] $clamp_left [expr {$y + 0.7}]
    rect metal2 $clamp_left [expr {$y - 0.385}] [expr {$clamp_left + 0.5}] [expr {$y + 0.385}]
}

# Metal2 jog at height y from x to the clamp's substrate ring
proc ring_tap {x y ring_x} {
    rect metal2 $x [expr {$y - 0.2}] [expr {$ring_x + 0.2}] [expr {$y + 0.2}]
    via1_at $ring_x $y
}

# Whole macro
#
# The bias leaf lies along the bottom, its divider and capacitor stack under
# the whole width. Above it the clamp sits at the right, flipped so that VDD
# faces the bias and VSSC the top edge, and the core column sits at its gate
# side: the detector and the predriver side by side over the row gap, the
# feedback above both. The clamp's gate feeds meet the predriver's tracks
# across one channel.
proc draw_digrail {} {

    # Spacings
    # The row gap takes the VDD strap between the bias and the row above. The
    # channel between the core and the clamp keeps their deep n-wells 6.3 um
    # apart, and carries the gate, X, TRIGL and VSS routes.
    set row_gap 2.0
    set core_gap 1.5
    set channel 4.8

    # The detector sits 3.4 um above the row, so that its n-well keeps the
    # 4.5 um of nwell.7 from the predriver's deep n-well at their corners.
    set detector_lift 3.4

    # Placement
    lassign [place_leaf Xbias digrail_bias 0 0 0] bias_width bias_height
    set row [expr {$bias_height + $row_gap}]
    lassign [place_leaf Xdetector digrail_detector 0 [expr {$row + $detector_lift}] 0] detector_width detector_height
    set predriver_x [expr {$detector_width + $core_gap}]
    lassign [place_leaf Xpredriver digrail_predriver $predriver_x $row 1] predriver_width predriver_height
    set core_width [expr {$predriver_x + $predriver_width}]
    place_leaf Xfeedback digrail_feedback 0 [expr {$row + $detector_lift + $detector_height + 0.7}] 0
    set clamp_x [expr {$core_width + $channel}]
    lassign [place_leaf Xclamp digrail_clamp $clamp_x $row 1] clamp_width clamp_height
    lassign [cell_size digrail] mx0 my0 mx1 my1

    # Channel tracks, left to right
    # VSS rises along the core's edge, where the feedback's plates do not
    # reach down. The VG1 riser keeps 1.4 um from the feedback's plates. VG2
    # takes the last track below the VG1 feed, and TRIGL a track 0.4 um left
    # of it above, which keeps its metal4 landing 1.2 um from the clamp's VDD
    # sheet, a capm2 bottom plate (cap2m.2b_a).
    set vss_track [expr {$core_width + 0.55}]
    set vg1_track [expr {$core_width + 2.1}]
    set vg2_track [expr {$core_width + 3.8}]
    set trigl_track [expr {$core_width + 3.4}]

    # Clamp edges and sheets, from the clamp leaf as drawn
    lassign [at Xclamp -4.03 58.33] clamp_left vdd_sheet_bottom
    lassign [at Xclamp 61.92 30.55] clamp_right vdd_sheet_top
    lassign [at Xclamp 0 26.4] - vssc_sheet_bottom
    lassign [at Xclamp 0 0] - vssc_sheet_top
    lassign [at Xclamp -3.765 0] ring_x

    # VDD strap from the predriver's rail to the clamp's VDD sheet
    # Over the predriver, which has no metal4, the strap is 6.2 um tall, and
    # across the channel 1.1 um, 7.6 squares from the predriver's risers to
    # the clamp, 0.36 ohm at 47 mohm a square. Sixteen via3 cuts down onto
    # the risers add 0.21 ohm. It carries stage 2's charge of the
    # clamp gates, tens of mA for a nanosecond, not the pulse. It keeps
    # 1.3 um above the bias's MID sheet, which is a capm2 bottom plate
    # (cap2m.2b_a), and steps down onto the bias's VDD sheet under the clamp,
    # which feeds the bias's capacitors.
    set strap_bottom [expr {$bias_height + 1.3}]
    set strap_top [expr {$row + 0.4}]
    lassign [at Xpredriver 1.635 32.09] rail_left
    rect metal4 [expr {$rail_left - 0.08}] $strap_bottom $clamp_right $strap_top
    rect metal4 [expr {$rail_left - 0.08}] $strap_bottom $core_width [expr {$row + 5.5}]
    lassign [at Xbias 42.3 60.32] feed_left feed_bottom
    rect metal4 $feed_left $feed_bottom $clamp_right $strap_top
    foreach {x reach} {1.835 5.2 6.96 2.2} {
        lassign [at Xpredriver $x 32.09] rx ry
        paint_contact via3 [expr {$rx - 0.2}] [expr {$ry + 0.3}] [expr {$rx + 0.2}] [expr {$ry + $reach}]
    }

    # VDD of the detector to the bias's upper plates
    # Both are metal5, and the strap cannot reach the detector past the MID
    # crossing, so a metal5 bridge spans the row gap. It carries the 1 pF
    # detector's charge on an edge.
    lassign [at Xdetector 2.51 1.5] bridge_left bridge_top
    lassign [at Xbias 11.11 58.5] bridge_right bridge_bottom
    rect metal5 $bridge_left $bridge_bottom $bridge_right $bridge_top

    # MID from the bias's sheet to the predriver's MID column
    # A metal4 tab up from the sheet drops to metal3 in the row gap, which
    # passes under the strap into the predriver. The tab is part of a capm2
    # bottom plate, so the strap keeps 1.2 um from it (cap2m.2b_a), and the
    # metal3 keeps 1.2 um from the bias's VSS plate below (capm.2b_a).
    lassign [at Xpredriver 0.98 20.175] column_left column_bottom
    set mid_x [expr {$predriver_x - 0.45}]
    set mid_y [expr {$bias_height + 1.5}]
    set rise_x [expr {$predriver_x - 0.1}]
    rect metal4 [expr {$mid_x - 0.25}] [expr {$bias_height - 0.5}] [expr {$mid_x + 0.25}] [expr {$mid_y + 0.25}]
    paint_contact via3 [expr {$mid_x - 0.2}] [expr {$mid_y - 0.2}] [expr {$mid_x + 0.2}] [expr {$mid_y + 0.2}]
    rect metal3 [expr {$mid_x - 0.25}] [expr {$mid_y - 0.25}] [expr {$rise_x + 0.2}] [expr {$mid_y + 0.25}]
    rect metal3 [expr {$rise_x - 0.2}] [expr {$mid_y - 0.25}] [expr {$rise_x + 0.2}] [expr {$column_bottom + 0.6}]
    rect metal3 [expr {$rise_x - 0.2}] [expr {$column_bottom + 0.1}] [expr {$column_left + 0.3}] [expr {$column_bottom + 0.6}]
    net_label MID metal3 $rise_x [expr {$row + 5.0}]

    # VG1 from the predriver's track to the clamp and the release shunt
    # The track's 0.4 um of metal2 over 4.8 um to the riser is 1.5 ohm. The
    # riser is 1.4 um of metal3 over 26 um, 0.9 ohm, and the feed 1.4 um of
    # metal2 over 3.5 um, 0.3 ohm. Six via2 cuts at the riser's foot and nine
    # at its head add 0.57 and 0.38 ohm, 3.6 ohm in all against the 5 ohm
    # budget, at the kit's 0.125 and 0.047 ohm a square and 3.41 ohm a via2 cut.
    lassign [at Xpredriver 23.87 12.8] track_end vg1_y
    lassign [at Xclamp -4.03 14.325] - clamp_vg1
    lassign [at Xfeedback 38.6 1.2] bar_end bar_y
    set riser_left [expr {$vg1_track - 0.7}]
    set riser_right [expr {$vg1_track + 0.7}]
    rect metal2 [expr {$track_end - 0.2}] [expr {$vg1_y - 0.2}] $vg1_track [expr {$vg1_y + 0.2}]
    rect metal2 $bar_end [expr {$bar_y - 0.2}] $vg1_track [expr {$bar_y + 0.2}]
    gate_feed $riser_left $clamp_vg1 $clamp_left
    rect metal3 $riser_left [expr {$vg1_y - 0.6}] $riser_right [expr {$clamp_vg1 + 0.7}]
    foreach {y half} [list $vg1_y 0.5 $bar_y 0.5 $clamp_vg1 0.6] {
        paint_contact via2 [expr {$riser_left + 0.1}] [expr {$y - $half}] [expr {$riser_right - 0.1}] [expr {$y + $half}]
    }
    net_label VG1 metal3 $vg1_track [expr {($vg1_y + $clamp_vg1) / 2.0}]

    # VG2 from the predriver's riser to the clamp, over the predriver
    # 18 via3 cuts take the riser up to 1 um of metal4 over 21 um, 1.0 ohm.
    # Eight via3 cuts drop it to 1 um of metal3 over 8 um, 0.4 ohm, and six
    # via2 cuts to the 1.4 um metal2 feed, 0.2 ohm. The cuts add 1.2 ohm at
    # 3.41 ohm a via2 or via3 cut, 2.8 ohm in all.
    lassign [at Xpredriver 9.19 24.0] riser_x riser_y
    lassign [at Xclamp -4.03 42.625] - clamp_vg2
    rect metal3 [expr {$riser_x - 0.5}] [expr {$riser_y - 2.0}] [expr {$riser_x + 0.5}] [expr {$riser_y + 2.0}]
    paint_contact via3 [expr {$riser_x - 0.4}] [expr {$riser_y - 1.8}] [expr {$riser_x + 0.4}] [expr {$riser_y + 1.8}]
    rect metal4 [expr {$riser_x - 0.5}] [expr {$riser_y - 0.5}] [expr {$vg2_track + 0.5}] [expr {$riser_y + 0.5}]
    paint_contact via3 [expr {$vg2_track - 0.4}] [expr {$riser_y - 0.4}] [expr {$vg2_track + 0.4}] [expr {$riser_y + 1.4}]
    rect metal3 [expr {$vg2_track - 0.5}] [expr {$riser_y - 0.5}] [expr {$vg2_track + 0.5}] [expr {$clamp_vg2 + 0.7}]
    paint_contact via2 [expr {$vg2_track - 0.4}] [expr {$clamp_vg2 - 0.6}] [expr {$vg2_track + 0.4}] [expr {$clamp_vg2 + 0.6}]
    gate_feed [expr {$vg2_track - 0.5}] $clamp_vg2 $clamp_left
    net_label VG2 metal4 [expr {($riser_x + $vg2_track) / 2.0}] $riser_y

    # VG2 down the channel to the bias's lift
    # The track continues 11 um down from the via3 drop, under the strap, onto
    # the lift's bottom plate at the bias's top edge, 0.5 ohm more.
    rect metal3 [expr {$vg2_track - 0.5}] [expr {$bias_height - 0.5}] [expr {$vg2_track + 0.5}] [expr {$riser_y + 0.5}]

    # X from the predriver's tie to the clamp's middle bus
    lassign [at Xpredriver 17.155 10.895] x_pad_x x_pad_y
    set x_route [expr {($vdd_sheet_top + $vssc_sheet_bottom) / 2.0}]
    stack_at metal2 metal4 $x_pad_x $x_pad_y
    rect metal4 [expr {$x_pad_x - 0.26}] [expr {$x_pad_y - 0.26}] [expr {$x_pad_x + 0.26}] [expr {$x_route + 0.5}]
    rect metal4 [expr {$x_pad_x - 0.26}] [expr {$x_route - 0.5}] [expr {$clamp_left + 2.0}] [expr {$x_route + 0.5}]
    rect via3 [expr {$clamp_left + 0.2}] [expr {$x_route - 0.3}] [expr {$clamp_left + 1.8}] [expr {$x_route + 0.3}]
    net_label X metal4 [expr {$clamp_left - 1.0}] $x_route

    # TRIGL from the detector to the trigger input and the latch diode
    # The detector's middle plate comes out on metal4 at its right edge, and
    # the route passes below the X tie to the predriver's input.
    lassign [at Xpredriver 18.73 11.425] trigl_x trigl_y
    lassign [at Xdetector 10.25 10.5] trigl_start trigl_low
    lassign [at Xfeedback 38.6 3.5] diode_x diode_y
    set trigl_high [expr {$trigl_y + 1.5}]
    stack_at metal2 metal4 $trigl_x $trigl_y
    rect metal4 $trigl_start [expr {$trigl_low - 0.25}] [expr {$trigl_x + 0.25}] [expr {$trigl_low + 0.25}]
    rect metal4 [expr {$trigl_x - 0.25}] [expr {$trigl_low - 0.25}] [expr {$trigl_x + 0.25}] [expr {$trigl_high + 0.3}]
    rect metal4 [expr {$trigl_x - 0.25}] [expr {$trigl_high - 0.3}] [expr {$trigl_track + 0.2}] [expr {$trigl_high + 0.3}]
    stack_at metal3 metal4 $trigl_track $trigl_high
    rect metal3 [expr {$trigl_track - 0.25}] [expr {$trigl_high - 0.3}] [expr {$trigl_track + 0.25}] [expr {$diode_y + 0.3}]
    rect metal2 $diode_x [expr {$diode_y - 0.2}] [expr {$trigl_track + 0.3}] [expr {$diode_y + 0.2}]
    via2_at $trigl_track $diode_y
    net_label TRIGL metal4 [expr {($trigl_x + $trigl_track) / 2.0}] $trigl_high

    # VSS of the predriver to the feedback's plates, the clamp ring and the bias
    # The predriver's rail rises on metal3 into the feedback's VSS plate. A
    # metal2 jog takes it across the channel to the clamp's substrate ring,
    # and the VSS track takes it down the channel to the bias's VSS plate.
    lassign [at Xpredriver 19.28 4.9] rail_x0 rail_y0
    lassign [at Xpredriver 22.29 0] rail_x1
    lassign [at Xfeedback 0 0.5] - plate_y
    rect metal3 $rail_x0 $rail_y0 $rail_x1 $plate_y
    set rail_y [expr {$rail_y0 + 0.2}]
    ring_tap $rail_x1 $rail_y $ring_x

    # VSS track from the jog down to the bias's VSS plate
    # 0.9 um of metal3 over 30 um is 34 squares, 1.6 ohm, and four via2 cuts
    # at the jog add 0.85 ohm. It carries the predriver's share of the gate
    # charge back to the VSS pin, while the clamp ring takes the rest.
    rect metal3 [expr {$vss_track - 0.45}] [expr {$bias_height - 0.5}] [expr {$vss_track + 0.45}] [expr {$rail_y + 0.5}]
    rect metal2 [expr {$vss_track - 0.45}] [expr {$rail_y - 0.6}] [expr {$vss_track + 0.45}] [expr {$rail_y + 0.6}]
    paint_contact via2 [expr {$vss_track - 0.35}] [expr {$rail_y - 0.5}] [expr {$vss_track + 0.35}] [expr {$rail_y + 0.5}]

    # VSS of the detector to the feedback's plate
    lassign [at Xdetector 4.09 31.0] dvx0 dvy0
    lassign [at Xdetector 11.25 31.0] dvx1
    rect metal3 $dvx0 $dvy0 $dvx1 $plate_y

    # Names of the leaves' inner nets for probes
    foreach {net x y} {A 10.0 17.6 AL 15.0 13.6 BL 22.88 14.4 BH 10.0 15.2} {
        lassign [at Xpredriver $x $y] lx ly
        net_label $net metal2 $lx $ly 0.4
    }
    lassign [at Xfeedback 3.462 0.4] lx ly
    net_label REL metal2 $lx $ly 0.4

    # Pins
    # VDD runs along the clamp's lower long edge and VSSC along its upper one
    # up to the macro's top edge, both on metal4 over the clamp's sheets. The
    # path from the finger straps to them is then the clamp leaf's own count,
    # 21.7 mohm on VDD and 21.4 mohm on VSSC against 50 mohm, so the benches
    # carry only their 0.2 ohm of bus. At 2 A each pin's 66 um edge carries
    # 30 mA/um, against the 272 mA/um that 40 times the kit's 6.8 mA/um
    # metal4 rating allows.
    pin VDD metal4 $clamp_left $strap_bottom $clamp_right [expr {$vdd_sheet_bottom + 2.0}]
    pin VSSC metal4 $clamp_left [expr {$vssc_sheet_top - 2.0}] $clamp_right $my1

    # VSS pin along the bottom edge
    # The pin is the bias's metal4 strip, 2 um by the whole width, over a
    # via3 row to the bias's VSS plate. MID's lower capacitors return about
    # 0.16 A for 100 ps through it on the 1 A edge, 1.5 mA/um of its width
    # against the 272 mA/um that the clamp's pins are held to. The
    # predriver's share comes down the VSS track, 2.4 ohm from the jog, and
    # then down the plate's left column, 40 um of metal3 over 58 um, 1.5
    # squares or 0.07 ohm, to the strip.
    pin VSS metal4 0 0 $bias_width 2.0

    # Pin kinds for the abstract
    foreach {name use} {VDD power VSSC ground VSS ground} {
        port $name class inout
        port $name use $use
    }
}
