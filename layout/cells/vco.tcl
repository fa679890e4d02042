# ==============================================================================
# vco.tcl    five-stage starved ring with its V-to-I bias
# ==============================================================================

# Routing keeps to met3 for horizontal runs and met4 for vertical ones above
# the parts, so a crossing never needs a jog.
proc block::vco {folder} {
    set stage    [gavel::part vco_stage $folder]
    set buffer   [gavel::part vco_buffer $folder]
    set mirror   [gavel::part vco_mirror $folder]
    set resistor [gavel::part vco_resistors $folder]
    gavel::start_cell vco
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    # Rails run along the stages' ports and the middle of their tap rings.
    lassign [gavel::cell_box $stage] - stage_bottom - stage_top
    set vn_y     [lindex [gavel::port_at $stage VN 0 0] 1]
    set ring_y   [lindex [gavel::port_at $stage IN 0 0] 1]
    set vp_y     [lindex [gavel::port_at $stage VP 0 0] 1]
    set vdd_y    [expr {$stage_top - 0.385}]
    set vss_y    [expr {$stage_bottom + 0.205}]
    set loop_y   [expr {$vp_y + 2.0}]
    set s1_y     -4.0
    set s0_y     -8.7
    set pad_y    -1.0
    set track    0.33

    # ------------------------------------------------------------------------
    # Ring and output buffers
    # ------------------------------------------------------------------------
    # Stages abut, so their wells and tap rings merge, and so do the two
    # buffers. The buffers stand a well spacing apart and take their own
    # heights, so either part can change size alone.
    set pitch 4.9
    set xs {}
    for {set index 0} {$index < 5} {incr index} {
        set x [expr {$index * $pitch}]
        gavel::place $stage stage$index $x 0
        lappend xs $x
    }
    lassign [gavel::cell_box $stage] - - stage_right -
    lassign [gavel::cell_box $buffer] bx1 by1 bx2 by2
    set buffer_x [expr {4 * $pitch + $stage_right + 1.4 - $bx1}]
    set buffer_xs [list $buffer_x [expr {$buffer_x + $bx2 - $bx1}]]
    foreach x $buffer_xs index {1 2} {
        gavel::place $buffer buffer$index $x 0
    }
    set buffer_ring_y [lindex [gavel::port_at $buffer IN 0 0] 1]
    set buffer_vdd_y  [expr {$by2 - 0.385}]
    set buffer_vss_y  [expr {$by1 + 0.205}]

    set ins {}
    set outs {}
    foreach x $xs {
        lappend ins [lindex [gavel::port_at $stage IN $x 0] 0]
        lappend outs [lindex [gavel::port_at $stage OUT $x 0] 0]
    }
    foreach x $ins {
        gavel::via_at via2 $x $ring_y
    }
    foreach x $outs {
        gavel::via_at via2 $x $ring_y
    }
    foreach from [lrange $outs 0 end-1] to [lrange $ins 1 end] {
        gavel::wire m3 $track [expr {$from - 0.165}] $ring_y [expr {$to + 0.165}] $ring_y
    }

    # last stage back to the first over a track of its own
    set first [lindex $ins 0]
    set last [lindex $outs 4]
    gavel::pad $first $ring_y
    foreach x [list $first $last] {
        gavel::via_at via3 $x $ring_y
        gavel::via_at via3 $x $loop_y
        gavel::wire m4 $track $x [expr {$ring_y - 0.165}] $x [expr {$loop_y + 0.165}]
    }
    gavel::wire m3 $track [expr {$first - 0.165}] $loop_y [expr {$last + 0.165}] $loop_y

    # last stage to the first buffer, jogging on met4 in the gap
    set buffer_in  [lindex [gavel::port_at $buffer IN $buffer_x 0] 0]
    set buffer_mid [lindex [gavel::port_at $buffer OUT $buffer_x 0] 0]
    set next_in    [lindex [gavel::port_at $buffer IN [lindex $buffer_xs 1] 0] 0]
    set out        [lindex [gavel::port_at $buffer OUT [lindex $buffer_xs 1] 0] 0]
    set jog_x [expr {$buffer_x + $bx1 - 0.7}]
    gavel::wire m3 $track [expr {$last - 0.165}] $ring_y [expr {$jog_x + 0.165}] $ring_y
    if {abs($ring_y - $buffer_ring_y) > 0.01} {
        gavel::via_at via3 $jog_x $ring_y
        gavel::via_at via3 $jog_x $buffer_ring_y
        gavel::wire m4 $track $jog_x [expr {min($ring_y, $buffer_ring_y) - 0.165}] \
            $jog_x [expr {max($ring_y, $buffer_ring_y) + 0.165}]
    }
    foreach x [list $buffer_in $buffer_mid $next_in $out] {
        gavel::via_at via2 $x $buffer_ring_y
    }
    gavel::wire m3 $track [expr {$jog_x - 0.165}] $buffer_ring_y [expr {$buffer_in + 0.165}] $buffer_ring_y
    gavel::wire m3 $track [expr {$buffer_mid - 0.165}] $buffer_ring_y [expr {$next_in + 0.165}] $buffer_ring_y

    # ------------------------------------------------------------------------
    # Starving gates of the ring
    # ------------------------------------------------------------------------
    foreach x $xs {
        foreach {name y} [list VN $vn_y VP $vp_y] {
            set gate_x [lindex [gavel::port_at $stage $name $x 0] 0]
            gavel::via_at {via1 via2} $gate_x $y
            set gates($name) $gate_x
        }
    }
    set vn_end [expr {$gates(VN) + 0.165}]
    set vp_end [expr {$gates(VP) + 0.165}]

    # ------------------------------------------------------------------------
    # Buffer starving gates to the rails
    # ------------------------------------------------------------------------
    # A buffer's NMOS starving gate rises to VDD on met4, its PMOS starving
    # gate jogs right on met3 and falls to VSS, so the two never cross.
    foreach x $buffer_xs {
        lassign [gavel::port_at $buffer VN $x 0] gate_x gate_y
        gavel::via_at {via1 via2 via3} $gate_x $gate_y
        gavel::pad $gate_x $gate_y
        gavel::via_at via3 $gate_x $vdd_y
        gavel::wire m4 $track $gate_x [expr {$gate_y - 0.165}] $gate_x [expr {$vdd_y + 0.165}]

        lassign [gavel::port_at $buffer VP $x 0] gate_x gate_y
        set drop_x [expr {$gate_x + 0.715}]
        gavel::via_at {via1 via2} $gate_x $gate_y
        gavel::wire m3 $track [expr {$gate_x - 0.165}] $gate_y [expr {$drop_x + 0.165}] $gate_y
        gavel::via_at via3 $drop_x $gate_y
        gavel::via_at via3 $drop_x $vss_y
        gavel::wire m4 $track $drop_x [expr {$vss_y - 0.165}] $drop_x [expr {$gate_y + 0.165}]
        set rail_end [expr {$x + 3.2}]
    }

    # ------------------------------------------------------------------------
    # Current mirror of the bias
    # ------------------------------------------------------------------------
    # The mirror's n-well ring lines up under the VDD rail.
    set mirror_x -12.0
    lassign [gavel::cell_box $mirror] mirror_left - mirror_right mirror_top
    set mirror_y [expr {$vdd_y - ($mirror_top - 0.385)}]
    gavel::place $mirror mirror $mirror_x $mirror_y
    lassign [gavel::port_at $mirror IN $mirror_x $mirror_y] in_x in_y
    lassign [gavel::port_at $mirror OUT $mirror_x $mirror_y] out_x out_y

    # diode node down to the VP rail, copy down to the VN rail over it
    gavel::via_at via2 $in_x $in_y
    gavel::wire m3 $track $in_x [expr {$in_y + 0.165}] $in_x $vp_y
    gavel::via_at {via2 via3} $out_x $out_y
    gavel::pad $out_x $out_y
    gavel::via_at via3 $out_x $vn_y
    gavel::wire m4 $track $out_x [expr {$vn_y - 0.165}] $out_x [expr {$out_y + 0.165}]

    foreach x [list [expr {$mirror_x + $mirror_left + 0.5}] [expr {$mirror_x + $mirror_right - 0.5}]] {
        gavel::via_at {via1 via2} $x $vdd_y
    }
    set vdd_x [expr {$mirror_x + $mirror_left + 0.2}]

    # ------------------------------------------------------------------------
    # NMOS bias devices
    # ------------------------------------------------------------------------
    set bias [bias_devices -14.0 -7.5]
    dict with bias {}

    # VN diode and VP drain up to their rails
    foreach {x y} [list $vn_x $vn_y $vp_x $vp_y] {
        gavel::via_at {via2 via3} $x $pad_y
        gavel::pad $x $pad_y
        gavel::via_at via3 $x $y
        gavel::wire m4 $track $x [expr {$pad_y - 0.165}] $x [expr {$y + 0.165}]
    }

    # ring of the bias devices to VSS
    gavel::via_at {via1 via2 via3} $tie_x $tie_y
    gavel::pad $tie_x $tie_y
    gavel::via_at via3 $tie_x $vss_y
    gavel::wire m4 $track $tie_x [expr {$tie_y - 0.165}] $tie_x [expr {$vss_y + 0.165}]

    # ------------------------------------------------------------------------
    # Degeneration resistors
    # ------------------------------------------------------------------------
    # R3 and R4 in parallel degenerate the input device, R1 and R2 in series
    # set the offset current that keeps the ring running at the bottom of
    # the control range.
    set resistor_x -10.0
    set resistor_y -45.0
    gavel::place_flat $resistor resistors $resistor_x $resistor_y
    foreach name {P1 N1 P2 N2 P3 N3 P4 N4} {
        lassign [gavel::port_at $resistor $name $resistor_x $resistor_y] x y
        set pin($name) $y
        set edge $x
    }
    set join_x  [expr {$edge + 0.42}]
    set vss_x   [expr {$edge + 1.12}]
    set s0_x    [expr {$edge + 1.82}]

    # N1 to P2
    foreach name {N1 P2} {
        gavel::wire m2 0.32 [expr {$edge - 0.15}] $pin($name) [expr {$join_x + 0.16}] $pin($name)
    }
    gavel::wire m2 0.32 $join_x [expr {$pin(N1) - 0.16}] $join_x [expr {$pin(P2) + 0.16}]

    # N2, N3 and N4 to VSS
    foreach name {N2 N3 N4} {
        gavel::wire m2 0.32 [expr {$edge - 0.15}] $pin($name) [expr {$vss_x + 0.16}] $pin($name)
    }
    gavel::wire m2 0.32 $vss_x [expr {$pin(N2) - 0.16}] $vss_x [expr {$pin(N4) + 0.16}]
    gavel::via_at {via2 via3} $vss_x $pin(N4)
    gavel::pad $vss_x $pin(N4)
    gavel::via_at via3 $vss_x $vss_y
    gavel::wire m4 $track $vss_x [expr {$pin(N4) - 0.165}] $vss_x [expr {$vss_y + 0.165}]

    # the array's tap ring and dummies to VSS in metal, not through the substrate
    lassign [gavel::cell_box $resistor] - ry1 rx2 -
    set tap_x [expr {$resistor_x + $rx2 - 1.6}]
    set tap_y [expr {$resistor_y + $ry1 + 0.205}]
    set join_y [expr {$pin(N4) + 0.3}]
    gavel::via_at {via1 via2 via3} $tap_x $tap_y
    gavel::pad $tap_x $tap_y
    gavel::via_at via3 $tap_x $join_y
    gavel::wire m4 $track $tap_x [expr {$tap_y - 0.165}] $tap_x [expr {$join_y + 0.165}]
    gavel::wire m3 $track [expr {$tap_x - 0.165}] $join_y [expr {$vss_x + 0.165}] $join_y

    # P3 and P4 to the input device's sources
    foreach name {P3 P4} {
        gavel::wire m2 0.32 [expr {$edge - 0.15}] $pin($name) [expr {$join_x + 0.14}] $pin($name)
        gavel::via_at via2 $join_x $pin($name)
    }
    gavel::wire m3 $track $join_x $pin(P3) $join_x $pin(P4)
    gavel::via_at via3 $join_x $pin(P4)
    gavel::via_at via3 $join_x $s1_y
    gavel::wire m4 $track $join_x [expr {$pin(P4) - 0.165}] $join_x [expr {$s1_y + 0.165}]
    gavel::via_at via2 $s1_x $s1_y
    gavel::wire m3 $track [expr {$s1_x - 0.165}] $s1_y [expr {$join_x + 0.165}] $s1_y

    # P1 to the offset device's source
    gavel::wire m2 0.32 [expr {$edge - 0.15}] $pin(P1) [expr {$s0_x + 0.14}] $pin(P1)
    gavel::via_at {via2 via3} $s0_x $pin(P1)
    gavel::pad $s0_x $pin(P1)
    gavel::via_at via3 $s0_x $s0_y
    gavel::wire m4 $track $s0_x [expr {$pin(P1) - 0.165}] $s0_x [expr {$s0_y + 0.165}]
    gavel::via_at via2 $s0_pad_x $s0_y
    gavel::wire m3 $track [expr {$s0_pad_x - 0.165}] $s0_y [expr {$s0_x + 0.165}] $s0_y

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    set left [expr {$vdd_x - 0.165}]
    gavel::wire m3 $track [expr {$vn_x - 0.165}] $vn_y $vn_end $vn_y
    gavel::wire m3 $track [expr {$vp_x - 0.165}] $vp_y $vp_end $vp_y
    gavel::wire m3 $track $left $vdd_y $rail_end $vdd_y
    gavel::wire m3 $track [expr {$tie_x - 0.165}] $vss_y $rail_end $vss_y

    # rails to the tap rings of the ring and buffers, once per part
    foreach x $xs {
        gavel::via_at {via1 via2} [expr {$x + 1.5}] $vdd_y
        gavel::via_at {via1 via2} [expr {$x + 1.5}] $vss_y
    }
    foreach x $buffer_xs {
        foreach {ring_at rail_at} [list $buffer_vdd_y $vdd_y $buffer_vss_y $vss_y] {
            block::rail_drop [expr {$x + 2.6}] $ring_at $rail_at
        }
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    gavel::port VDD m3 $left [expr {$vdd_y - 0.165}] [expr {$left + 0.3}] [expr {$vdd_y + 0.165}]
    gavel::port VSS m3 [expr {$rail_end - 0.3}] [expr {$vss_y - 0.165}] $rail_end [expr {$vss_y + 0.165}]
    foreach {name x} [list VCTRL $vctrl_x EN_VCO $enable_x] {
        gavel::via_at via2 $x $pad_y
        gavel::pad $x $pad_y
        gavel::port $name m3 [expr {$x - 0.15}] [expr {$pad_y - 0.15}] [expr {$x + 0.15}] [expr {$pad_y + 0.15}]
    }
    gavel::wire m3 $track [expr {$out - 0.165}] $buffer_ring_y [expr {$out + 0.8}] $buffer_ring_y
    gavel::port VCO_OUT m3 [expr {$out - 0.15}] [expr {$buffer_ring_y - 0.15}] [expr {$out + 0.15}] [expr {$buffer_ring_y + 0.15}]

    gavel::save_cell vco $folder
    return vco
}

# Joins a tap ring's met1 at x, y to a met3 rail at x, rail_y, on met4 when
# the two lie apart
proc block::rail_drop {x y rail_y} {
    if {abs($y - $rail_y) < 0.01} {
        gavel::via_at {via1 via2} $x $y
        return
    }
    gavel::via_at {via1 via2 via3} $x $y
    gavel::pad $x $y
    gavel::via_at via3 $x $rail_y
    gavel::wire m4 0.33 $x [expr {min($y, $rail_y) - 0.165}] $x [expr {max($y, $rail_y) + 0.165}]
}

# ------------------------------------------------------------------------------
# NMOS bias devices
# ------------------------------------------------------------------------------

# VN diode, enable switch, offset device and input device in one p-tap ring
# with its lower left diffusion corner at x, y. Returns the points where the
# block picks up each net, in um.
proc block::bias_devices {x y} {
    set stub_top [expr {$y + 6.5}]

    set diode  [gavel::mos n 4 0.5 1 $x $y]
    set enable [gavel::mos n 2 0.15 1 [expr {$x + 1.92}] $y]
    set offset [gavel::mos n 2 1 1 [expr {$x + 3.49}] $y]
    set input  [gavel::mos n 5 0.5 2 [expr {$x + 5.91}] $y]

    # diode: gate to drain, source to the ring
    lassign [dict get $diode gate] gx1 gy1 gx2 gy2
    lassign [lindex [dict get $diode drain] 0] dx1 dy1 dx2 dy2
    gavel::paint m1 $dx1 $dy2 $dx2 $gy2
    gavel::paint m1 [expr {$gx2 - 0.06}] $gy1 $dx2 $gy2
    lassign [lindex [dict get $diode source] 0] sx1 sy1 sx2 sy2
    gavel::paint m1 [expr {$x - 0.5}] $sy1 $sx2 $sy2

    # common drain of the input and offset devices through the enable switch
    set middle_y [expr {$y + 1.7}]
    set points {}
    foreach {device side} [list $enable drain $offset drain $input drain] {
        lassign [lindex [dict get $device $side] 0] cx1 - cx2 -
        set cx [expr {($cx1 + $cx2) / 2.0}]
        gavel::via_at via1 $cx $middle_y
        lappend points $cx
    }
    gavel::wire m2 0.32 [expr {[lindex $points 0] - 0.16}] $middle_y [expr {[lindex $points end] + 0.16}] $middle_y

    # input device sources, taken out to the right
    set source_y [expr {$y + 3.5}]
    set s1_x [expr {$x + 8.9}]
    foreach box [dict get $input source] {
        lassign $box cx1 - cx2 -
        gavel::via_at via1 [expr {($cx1 + $cx2) / 2.0}] $source_y
    }
    lassign [lindex [dict get $input source] 0] cx1 - cx2 -
    gavel::wire m2 0.32 [expr {($cx1 + $cx2) / 2.0 - 0.16}] $source_y [expr {$s1_x + 0.14}] $source_y

    # offset device source, down under the ring
    lassign [lindex [dict get $offset source] 0] cx1 - cx2 -
    set s0_pad_x [expr {($cx1 + $cx2) / 2.0}]
    gavel::via_at via1 $s0_pad_x [expr {$y + 1.0}]
    gavel::wire m2 0.32 $s0_pad_x [expr {$y - 1.36}] $s0_pad_x [expr {$y + 1.16}]

    # enable and offset gates joined, both on EN_VCO
    lassign [dict get $enable gate] ex1 ey1 - ey2
    lassign [dict get $offset gate] - - ox2 -
    gavel::paint m1 $ex1 $ey1 $ox2 $ey2
    set enable_x [expr {$x + 4.3}]

    # stubs up to the pads above the ring
    lassign [lindex [dict get $diode drain] 0] cx1 - cx2 -
    set vn_x [expr {($cx1 + $cx2) / 2.0}]
    lassign [lindex [dict get $enable source] 0] cx1 - cx2 -
    set vp_x [expr {($cx1 + $cx2) / 2.0}]
    lassign [dict get $input gate] gx1 gy1 gx2 gy2
    set vctrl_x [expr {($gx1 + $gx2) / 2.0}]
    foreach {stub_x from_y} [list $vn_x [expr {$y + 0.5}] $vp_x [expr {$y + 1.0}] \
            $enable_x [expr {($ey1 + $ey2) / 2.0}] $vctrl_x [expr {($gy1 + $gy2) / 2.0}]] {
        gavel::via_at via1 $stub_x $from_y
        gavel::wire m2 0.32 $stub_x [expr {$from_y - 0.16}] $stub_x [expr {$stub_top + 0.185}]
    }

    set ring [gavel::draw_ring p [expr {$x - 0.4}] [expr {$y - 0.53}] [expr {$x + 8.26}] [expr {$y + 5.89}] 0.41 ""]
    set tie_x [expr {$x + 8.465}]
    set tie_y [expr {$y + 4.5}]

    return [list vn_x [gavel::snap $vn_x] vp_x [gavel::snap $vp_x] vctrl_x [gavel::snap $vctrl_x] \
        enable_x [gavel::snap $enable_x] s1_x [gavel::snap $s1_x] s0_pad_x [gavel::snap $s0_pad_x] \
        tie_x [gavel::snap $tie_x] tie_y [gavel::snap $tie_y]]
}
