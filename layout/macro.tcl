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
# The bias leaf lies along the bottom. Above it the clamp sits at the right,
# flipped so that VDD faces the bias and VSSC the top edge, and the core
# column sits at its gate side: the predriver beside the clamp over the
# detector's row, the feedback above both. The clamp's gate feeds then meet
# the predriver's tracks across one channel.
proc draw_digrail {} {

    # Spacings
    # The row gap takes the VDD strap between the bias and the row above. The
    # channel between the core and the clamp keeps their deep n-wells 6.3 um
    # apart, and carries the gate, X, TRIGL and VSS routes.
    set row_gap 2.5
    set core_gap 1.5
    set channel 4.8

    # Placement
    lassign [place_leaf Xbias digrail_bias 0 0 0] bias_width bias_height
    set row [expr {$bias_height + $row_gap}]
    lassign [cell_size digrail_feedback] fx0 fy0 fx1 fy1
    set core_width [expr {$fx1 - $fx0}]
    lassign [cell_size digrail_predriver] px0 py0 px1 py1
    set predriver_x [expr {$core_width - ($px1 - $px0)}]
    place_leaf Xdetector digrail_detector 0 $row 1
    lassign [place_leaf Xpredriver digrail_predriver $predriver_x $row 1] predriver_width predriver_height
    place_leaf Xfeedback digrail_feedback 0 [expr {$row + $predriver_height + $core_gap}] 0
    set clamp_x [expr {$core_width + $channel}]
    lassign [place_leaf Xclamp digrail_clamp $clamp_x $row 1] clamp_width clamp_height
    lassign [cell_size digrail] mx0 my0 mx1 my1

    # Channel tracks, left to right
    # The VG1 riser keeps 0.4 um from the feedback's wide capacitor plate.
    set vg1_track [expr {$core_width + 1.15}]
    set vg2_track [expr {$core_width + 2.8}]
    set trigl_track [expr {$core_width + 2.8}]

    # Clamp edges and sheets, from the clamp leaf as drawn
    lassign [at Xclamp -4.03 58.33] clamp_left vdd_sheet_bottom
    lassign [at Xclamp 61.92 30.55] clamp_right vdd_sheet_top
    lassign [at Xclamp 0 26.4] - vssc_sheet_bottom
    lassign [at Xclamp 0 0] - vssc_sheet_top
    lassign [at Xclamp -3.765 0] ring_x

    # VDD strap from the predriver's rail to the clamp's VDD sheet
    # 2.45 um of metal4 over 24 um between the predriver's risers and the
    # clamp is 9.8 squares, 0.46 ohm at 47 mohm a square, and twelve via3 cuts
    # up from the risers add 0.28 ohm. It carries stage 2's charge of the
    # clamp gates, tens of mA for a nanosecond, not the pulse.
    set strap_bottom [expr {$bias_height + 0.45}]
    set strap_top [expr {$row + 0.4}]
    lassign [at Xpredriver 1.635 32.09] rail_left
    rect metal4 [expr {$rail_left - 0.2}] $strap_bottom $clamp_right $strap_top
    foreach x {1.835 6.96} {
        lassign [at Xpredriver $x 32.09] rx ry
        rect metal3 [expr {$rx - 0.2}] [expr {$ry - 0.5}] [expr {$rx + 0.2}] $ry
        paint_contact via3 [expr {$rx - 0.4}] [expr {$strap_bottom + 0.4}] [expr {$rx + 0.4}] [expr {$ry - 0.5}]
    }

    # VDD feed of the bias from its own bus
    # The divider draws microamperes, and its capacitors charge in the first
    # 100 ps of a pulse through 2.7 ohm (57 squares of metal4), about 20 ps
    # of delay against 8 pF.
    set feed_left [expr {$bias_width + 0.45}]
    rect_at metal4 Xbias 116.5 0 $clamp_right 0.8
    rect metal4 $feed_left 0 $clamp_right $strap_top

    # Detector top plate to the bias's upper capacitor plate, both on VDD
    lassign [at Xdetector 2.0 24.0] dx0 dy0
    lassign [at Xdetector 20.0 22.0] dx1 dy1
    rect metal4 $dx0 [expr {$bias_height - 1.5}] $dx1 $dy1

    # MID from the bias's bus to the predriver's track
    # The route sits left of the VDD strap, so the two never cross.
    lassign [at Xpredriver 0.98 16.0] mid_x mid_y
    set mid_drop [expr {$mid_x - 5.0}]
    rect metal2 [expr {$mid_drop - 0.3}] [expr {$mid_y - 0.2}] [expr {$mid_x + 0.2}] [expr {$mid_y + 0.2}]
    stack_at metal2 metal4 $mid_drop $mid_y
    rect metal4 [expr {$mid_drop - 0.5}] [expr {$bias_height - 0.8}] [expr {$mid_drop + 0.5}] [expr {$mid_y + 0.26}]
    net_label MID metal4 $mid_drop [expr {$mid_y - 5.0}]

    # VG1 from the predriver's track to the clamp and the release shunt
    # The track's 0.4 um of metal2 over 3.1 um to the riser is 1.0 ohm. The
    # riser is 1.5 um of metal3 over 25 um, 0.8 ohm, and the feed 1.4 um of
    # metal2 over 3 um, 0.3 ohm. Six via2 cuts at the riser's foot and nine at
    # its head add 0.75 and 0.5 ohm, 3.4 ohm in all against the 5 ohm budget,
    # at the kit's 0.125 and 0.047 ohm a square and 4.5 ohm a via2 cut.
    lassign [at Xpredriver 23.87 12.8] track_end vg1_y
    lassign [at Xclamp -4.03 14.325] - clamp_vg1
    lassign [at Xfeedback 49.88 0.4] bar_end bar_y
    set riser_left [expr {$vg1_track - 0.75}]
    set riser_right [expr {$vg1_track + 0.75}]
    rect metal2 [expr {$track_end - 0.2}] [expr {$vg1_y - 0.2}] $vg1_track [expr {$vg1_y + 0.2}]
    rect metal2 [expr {$bar_end - 0.2}] [expr {$bar_y - 0.2}] $vg1_track [expr {$bar_y + 0.2}]
    gate_feed $riser_left $clamp_vg1 $clamp_left
    rect metal3 $riser_left [expr {$vg1_y - 0.6}] $riser_right [expr {$clamp_vg1 + 0.7}]
    foreach {y half} [list $vg1_y 0.5 $bar_y 0.5 $clamp_vg1 0.6] {
        paint_contact via2 [expr {$riser_left + 0.1}] [expr {$y - $half}] [expr {$riser_right - 0.1}] [expr {$y + $half}]
    }
    net_label VG1 metal3 $vg1_track [expr {($vg1_y + $clamp_vg1) / 2.0}]

    # VG2 from the predriver's riser to the clamp, over the predriver
    # 18 via3 cuts take the riser up to 1 um of metal4 over 20 um, 0.9 ohm.
    # Eight via3 cuts drop it to 1 um of metal3 over 8 um, 0.4 ohm, and six
    # via2 cuts to the 1.4 um metal2 feed, 0.2 ohm. The cuts add 1.4 ohm at
    # 3.4 ohm a via3 cut, 2.9 ohm in all.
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

    # VG2 from the drop down the channel and along the row gap to the bias's lift
    # 2.5 um of metal3 runs 10 um down from the via3 drop and 33 um under the
    # VDD strap to the lift's bottom plate, 17 squares, 0.8 ohm. With the
    # riser, its metal4 and the drop, the lift is 2.3 ohm from the predriver,
    # and the VG2 route holds 3.7 ohm in all. The metal3 adds 27 fF, and VG2
    # extracts at 0.40 pF in all. The lift charges 2 pF in 100 ps, which
    # 2.3 ohm delays by 5 ps. The drop keeps 0.5 um from the bias's VSS
    # riser, and the row 0.5 um from the clamp's metal3 sheet above it. The
    # row reaches 0.4 um into the bias to overlap the lift's port.
    lassign [at Xbias 133.94 67.6] lift_right bias_top
    set lift_bottom [expr {$bias_top - 0.4}]
    set lift_top [expr {$bias_top + 2.1}]
    rect metal3 [expr {$vg2_track - 1.5}] $lift_bottom [expr {$vg2_track + 1.0}] [expr {$riser_y + 1.5}]
    rect metal3 [expr {$vg2_track - 1.5}] $lift_bottom $lift_right $lift_top

    # X from the predriver's tie to the clamp's middle bus
    lassign [at Xpredriver 17.155 10.895] x_pad_x x_pad_y
    set x_route [expr {($vdd_sheet_top + $vssc_sheet_bottom) / 2.0}]
    stack_at metal2 metal4 $x_pad_x $x_pad_y
    rect metal4 [expr {$x_pad_x - 0.26}] [expr {$x_pad_y - 0.26}] [expr {$x_pad_x + 0.26}] [expr {$x_route + 0.5}]
    rect metal4 [expr {$x_pad_x - 0.26}] [expr {$x_route - 0.5}] [expr {$clamp_left + 2.0}] [expr {$x_route + 0.5}]
    rect via3 [expr {$clamp_left + 0.2}] [expr {$x_route - 0.3}] [expr {$clamp_left + 1.8}] [expr {$x_route + 0.3}]
    net_label X metal4 [expr {$clamp_left - 1.0}] $x_route

    # TRIGL from the detector and the latch diode to the trigger input
    lassign [at Xpredriver 18.73 11.425] trigl_x trigl_y
    lassign [at Xdetector 23.6 6.0] - trigl_low
    lassign [at Xfeedback 50.535 4.6] diode_x diode_y
    set trigl_high [expr {$trigl_y + 1.5}]
    stack_at metal2 metal4 $trigl_x $trigl_y
    rect_at metal4 Xdetector 23.36 6.5 23.84 5.5
    rect metal4 23.36 [expr {$trigl_low - 0.25}] [expr {$trigl_x + 0.25}] [expr {$trigl_low + 0.25}]
    rect metal4 [expr {$trigl_x - 0.25}] [expr {$trigl_low - 0.25}] [expr {$trigl_x + 0.25}] [expr {$trigl_high + 0.3}]
    rect metal4 [expr {$trigl_x - 0.25}] [expr {$trigl_high - 0.3}] [expr {$trigl_track + 0.3}] [expr {$trigl_high + 0.3}]
    stack_at metal3 metal4 $trigl_track $trigl_high
    rect metal3 [expr {$trigl_track - 0.3}] [expr {$trigl_high - 0.3}] [expr {$trigl_track + 0.3}] [expr {$diode_y + 0.3}]
    rect metal2 [expr {$diode_x - 0.2}] [expr {$diode_y - 0.2}] [expr {$trigl_track + 0.3}] [expr {$diode_y + 0.2}]
    via2_at $trigl_track $diode_y
    net_label TRIGL metal4 [expr {($trigl_x + $trigl_track) / 2.0}] $trigl_high

    # VSS of the predriver to the feedback's capacitor plates and the clamp ring
    lassign [at Xpredriver 19.28 4.9] rail_x0 rail_y0
    lassign [at Xpredriver 22.29 0] rail_x1
    lassign [at Xfeedback 0 3.3] - plate_y
    rect metal3 $rail_x0 $rail_y0 $rail_x1 $plate_y
    set rail_y [expr {$rail_y0 + 0.2}]
    ring_tap $rail_x1 $rail_y $ring_x

    # VSS of the detector to the feedback's capacitor plates
    lassign [at Xdetector 6.63 0.265] dvx dvy
    rect metal1 [expr {$dvx - 0.6}] [expr {$dvy - 0.185}] [expr {$dvx + 0.6}] [expr {$dvy + 0.8}]
    stack_at metal1 metal3 $dvx [expr {$dvy + 0.45}] 0.5
    rect metal3 [expr {$dvx - 0.5}] [expr {$dvy + 0.1}] [expr {$dvx + 0.5}] [expr {$plate_y + 0.5}]

    # VSS of the bias up the channel to the clamp ring
    lassign [at Xbias 66.16 65.8] bvx bvy
    set bias_vss_y [expr {$row + 5.0}]
    rect metal3 [expr {$bvx - 0.3}] [expr {$bvy - 0.5}] [expr {$bvx + 0.3}] [expr {$bias_vss_y + 0.3}]
    via2_at $bvx $bias_vss_y
    ring_tap [expr {$bvx - 0.2}] $bias_vss_y $ring_x

    # Names of the leaves' inner nets for probes
    foreach {net x y} {A 10.0 17.6 AL 15.0 13.6 BL 22.88 14.4 BH 10.0 15.2} {
        lassign [at Xpredriver $x $y] lx ly
        net_label $net metal2 $lx $ly 0.4
    }
    lassign [at Xfeedback 40.0 1.2] lx ly
    net_label REL metal2 $lx $ly 0.4

    # Pins
    # VDD runs along the clamp's lower long edge and VSSC along its upper one
    # up to the macro's top edge, both on metal4 over the clamp's sheets. The
    # path from the finger straps to them is then the clamp leaf's own count,
    # 22.1 mohm on VDD and 21.9 mohm on VSSC against 50 mohm, so the benches
    # carry only their 0.2 ohm of bus. At 2 A each pin's 66 um edge carries
    # 30 mA/um, against the 272 mA/um that 40 times the kit's 6.8 mA/um
    # metal4 rating allows. VSS sits on the clamp's substrate ring at the
    # macro's right edge.
    pin VDD metal4 $clamp_left $strap_bottom $clamp_right [expr {$vdd_sheet_bottom + 2.0}]
    pin VSSC metal4 $clamp_left [expr {$vssc_sheet_top - 2.0}] $clamp_right $my1
    lassign [at Xclamp 61.655 40.0] vss_x vss_y
    pin VSS metal1 [expr {$vss_x - 0.165}] [expr {$vss_y - 2.0}] [expr {$vss_x + 0.165}] [expr {$vss_y + 2.0}]

    # Pin kinds for the abstract
    foreach {name use} {VDD power VSSC ground VSS ground} {
        port $name class inout
        port $name use $use
    }
}
