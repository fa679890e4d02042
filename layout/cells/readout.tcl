# ==============================================================================
# readout.tcl    readout top cell: blocks, preset, buffers, supplies
# ==============================================================================

namespace eval block::top {
    variable placed
    variable cuts {}

    # Pin points of the kit cells in cell coordinates, on the pin's li
    variable kit_pins
    array set kit_pins {
        buf_2,A {0.230 1.190}
        buf_2,X {1.145 1.870}
        inv_1,A {0.445 1.190}
        inv_1,Y {0.905 1.530}
    }
    variable kit_width
    array set kit_width {tapvpwrvgnd_1 0.46 buf_2 1.84 inv_1 1.38}
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

proc block::top::put {cell instance x y {orientation 0}} {
    variable placed
    gavel::place $cell $instance $x $y $orientation
    set placed($instance) [list $cell $x $y $orientation]
}

# Centre of a port of a placed block or part, in the top cell's um. A block
# flipped with v mirrors about its origin's y.
proc block::top::pin {instance port} {
    variable placed
    lassign $placed($instance) cell x y orientation
    lassign [gavel::port_box $cell $port] x1 y1 x2 y2
    set px [expr {($x1 + $x2) / 2.0}]
    set py [expr {($y1 + $y2) / 2.0}]
    switch -- $orientation {
        0 { return [list [gavel::snap [expr {$x + $px}]] [gavel::snap [expr {$y + $py}]]] }
        v { return [list [gavel::snap [expr {$x + $px}]] [gavel::snap [expr {$y - $py}]]] }
        default { error "readout: orientation $orientation of $instance not handled" }
    }
}

# Box of a port of a placed block, orientation 0 or v
proc block::top::pin_box {instance port} {
    variable placed
    lassign $placed($instance) cell x y orientation
    lassign [gavel::port_box $cell $port] x1 y1 x2 y2
    if {$orientation eq "v"} {
        return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# A row of kit cells from x with its VGND rail at y, drawn left to right.
# Returns the left edge of each cell by instance.
proc block::top::kit_row {x y cells} {
    variable kit_width
    set at {}
    foreach {instance type} $cells {
        gavel::place sky130_fd_sc_hd__$type $instance $x $y
        dict set at $instance [list $type $x]
        set x [expr {$x + $kit_width($type)}]
    }
    return $at
}

proc block::top::kit_pin {row instance name y} {
    variable kit_pins
    lassign [dict get $row $instance] type x
    lassign $kit_pins($type,$name) px py
    return [list [gavel::snap [expr {$x + $px}]] [gavel::snap [expr {$y + $py}]]]
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# Vias from level from to level to at a point, 0 being li and 5 met5, with
# a pad on every metal between. Cuts are painted last, so that later wires
# cannot replace them.
proc block::top::stack {x y from to} {
    variable cuts
    set table {
        0 {mcon 0.17 li 0.17 0.17 m1 0.23 0.29}
        1 {via1 0.26 m1 0.32 0.32 m2 0.32 0.32}
        2 {via2 0.28 m2 0.40 0.40 m3 0.50 0.50}
        3 {via3 0.32 m3 0.50 0.50 m4 0.50 0.50}
        4 {via4 1.18 m4 1.18 1.18 m5 1.60 1.60}
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $table $level] cut size lower lower_w lower_h upper upper_w upper_h
        gavel::paint $lower [expr {$x - $lower_w / 2.0}] [expr {$y - $lower_h / 2.0}] \
            [expr {$x + $lower_w / 2.0}] [expr {$y + $lower_h / 2.0}]
        gavel::paint $upper [expr {$x - $upper_w / 2.0}] [expr {$y - $upper_h / 2.0}] \
            [expr {$x + $upper_w / 2.0}] [expr {$y + $upper_h / 2.0}]
        set half [expr {$size / 2.0}]
        lappend cuts [list $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
}

# Via3 onto a met3 track of a block from met4 above. The track itself is
# the met3 pad, because a full pad would come within 0.3 um of the next
# track of the charge pump's channel.
proc block::top::onto_track {x y} {
    variable cuts
    gavel::paint m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lappend cuts [list via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
}

proc block::top::label {name layer x1 y1 x2 y2} {
    gavel::area $x1 $y1 $x2 $y2
    magic::label $name c $layer
}

# ------------------------------------------------------------------------------
# Own devices of the VCTRL preset
# ------------------------------------------------------------------------------

# A device whose gate leaves to a via left of it, as in the charge pump.
# Returns the via1 points of gate, source and drain.
proc block::top::device {type w x y} {
    set drawn [gavel::mos $type $w 0.15 1 $x $y]
    lassign [dict get $drawn gate] gx1 gy1 gx2 gy2
    gavel::paint m1 [expr {$x - 0.66}] $gy1 $gx1 $gy2
    set gate [list [gavel::snap [expr {$x - 0.5}]] [gavel::snap [expr {($gy1 + $gy2) / 2.0}]]]
    set middle [expr {$y + $w / 2.0}]
    set source [list [gavel::snap [expr {$x + 0.145}]] [gavel::snap $middle]]
    set drain [list [gavel::snap [expr {$x + 0.625}]] [gavel::snap $middle]]
    foreach point [list $gate $source $drain] {
        stack {*}$point 1 2
    }
    return [list $gate $source $drain]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc block::readout {folder} {
    set name readout
    set top::cuts {}
    array unset top::placed
    magic::addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set divider [gavel::part preset_divider $folder]
    lassign [gavel::cell_box $divider] dx1 dy1 dx2 dy2

    gavel::start_cell $name
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------
    # The charge pump lies across the middle with the loop filter under its
    # VCTRL track and the preset beside the filter. Above the pump stand the
    # VCO, the PFD over the pump's UP and DN tracks, the lock window, and
    # the detector, flipped so that its outputs face their buffers and the
    # PFD. Channel A runs between the pump and the row above it.
    lassign [gavel::cell_box charge_pump] - pump_bottom pump_right pump_top
    lassign [gavel::cell_box loop_filter] filter_left filter_bottom filter_right filter_top
    lassign [gavel::cell_box vco] vco_left vco_bottom vco_right vco_top
    lassign [gavel::cell_box detector] - det_bottom det_right det_top
    set row_y     29.5
    set channel_y 27.75

    top::put charge_pump pump 0 0
    set filter_y [expr {$pump_bottom - 1.5 - $filter_top}]
    top::put loop_filter filter 0 $filter_y
    top::put pfd pfd 61.2 29.8
    top::put lock_window window 93.0 56.3
    set vco_y [expr {$row_y - $vco_bottom}]
    top::put vco vco 15.0 $vco_y
    set det_y [expr {65.0 + $det_top}]
    top::put detector detector 56.0 $det_y v

    # Outer edge, where every port ends
    set left   [expr {min($filter_left, 15.0 + $vco_left) - 0.5}]
    set right  [expr {max($pump_right, 56.0 + $det_right) + 0.5}]
    set bottom [expr {$filter_y + $filter_bottom - 0.5}]
    set top    [expr {$det_y - $det_bottom + 0.5}]

    # ------------------------------------------------------------------------
    # Supply trunks
    # ------------------------------------------------------------------------
    # VDD and VSS run up on met5 over the blocks. Each block's supply port
    # reaches its trunk on its own metal and climbs a via stack there.
    set vdd_x 50.5
    set vss_x 54.0
    gavel::paint m5 [expr {$vdd_x - 0.8}] $bottom [expr {$vdd_x + 0.8}] $top
    gavel::paint m5 [expr {$vss_x - 0.8}] $bottom [expr {$vss_x + 0.8}] $top

    # charge pump tracks and the loop filter's bottom-plate bar
    lassign [top::pin pump VDD] - pump_vdd_y
    lassign [top::pin pump VSS] - pump_vss_y
    top::onto_track $vdd_x $pump_vdd_y
    top::stack $vdd_x $pump_vdd_y 4 5
    top::onto_track $vss_x $pump_vss_y
    top::stack $vss_x $pump_vss_y 4 5
    lassign [top::pin filter VSS] - filter_vss_y
    top::stack $vss_x $filter_vss_y 3 5

    # VCO rails run out of its right side on met3
    foreach {port trunk} [list VDD $vdd_x VSS $vss_x] {
        lassign [top::pin_box vco $port] - y1 - y2
        set y [expr {($y1 + $y2) / 2.0}]
        gavel::paint m3 [expr {15.0 + $vco_right - 0.4}] $y1 [expr {$trunk + 0.25}] $y2
        top::stack $trunk $y 3 5
    }

    # met1 rails of the detector, PFD and lock window run out to the left
    foreach instance {detector pfd window} {
        foreach {port trunk} [list VDD $vdd_x VSS $vss_x] {
            lassign [top::pin_box $instance $port] x1 y1 - y2
            gavel::paint m1 [expr {$trunk - 0.4}] $y1 [expr {$x1 + 0.2}] $y2
            top::stack $trunk [expr {($y1 + $y2) / 2.0}] 1 5
        }
    }

    # ------------------------------------------------------------------------
    # VCTRL
    # ------------------------------------------------------------------------
    # The VCO's VCTRL falls on met4 through its bias, clear of the ring,
    # crosses channel A on met3 and drops into the pump's VCTRL track. The
    # loop filter rises into the same track from below.
    lassign [top::pin vco VCTRL] vx vy
    lassign [top::pin pump VCTRL] - track_y
    set drop_x 68.4
    top::stack $vx $vy 3 4
    gavel::wire m4 0.4 $vx $vy $vx $channel_y
    top::stack $vx $channel_y 3 4
    gavel::wire m3 0.3 $vx $channel_y $drop_x $channel_y
    top::stack $drop_x $channel_y 3 4
    gavel::wire m4 0.4 $drop_x $channel_y $drop_x $track_y
    top::onto_track $drop_x $track_y
    top::label vctrl m3 30.0 [expr {$channel_y - 0.15}] 30.3 [expr {$channel_y + 0.15}]

    lassign [top::pin filter VCTRL] fx fy
    gavel::wire m4 0.4 $fx $fy $fx $track_y
    top::onto_track $fx $track_y

    # ------------------------------------------------------------------------
    # EN_VCO and EN_CP
    # ------------------------------------------------------------------------
    lassign [top::pin vco EN_VCO] ex ey
    top::stack $ex $ey 3 4
    gavel::wire m4 0.4 $ex $ey $ex $channel_y
    top::stack $ex $channel_y 3 4
    gavel::wire m3 0.3 $left $channel_y $ex $channel_y
    dict set ports EN_VCO [list m3 $left [expr {$channel_y - 0.15}] [expr {$left + 0.3}] [expr {$channel_y + 0.15}]]

    lassign [top::pin pump EN_CP] - enable_y
    set enable_x 74.0
    top::onto_track $enable_x $enable_y
    gavel::wire m4 0.4 $enable_x $enable_y $enable_x $bottom
    dict set ports EN_CP [list m4 [expr {$enable_x - 0.2}] $bottom [expr {$enable_x + 0.2}] [expr {$bottom + 0.4}]]

    # ------------------------------------------------------------------------
    # UP, DN and REF
    # ------------------------------------------------------------------------
    # UP and DN fall straight from the PFD into the pump's tracks and rise
    # to the lock window's inputs, all on met4 over cells with no met4.
    lassign [top::pin_box window UP] window_x
    set window_in [expr {$window_x + 0.2}]
    foreach {port track} {UP 55.1 DN 54.3} {
        lassign [top::pin pfd $port] px py
        lassign [top::pin pump $port] - pump_y
        top::stack $px $py 3 4
        gavel::wire m4 0.4 $px $pump_y $px $track
        top::onto_track $px $pump_y
        top::stack $px $track 3 4
        gavel::wire m3 0.3 $px $track $window_in $track
        top::label [string tolower $port] m4 [expr {$px - 0.2}] 45.0 [expr {$px + 0.2}] 45.4
    }

    # REF up from the PFD, across to the lock window, and up the gap between
    # the VCO and the detector to the top edge
    set ref_y 53.5
    set ref_x 55.3
    lassign [top::pin pfd REF] px py
    top::stack $px $py 3 4
    gavel::wire m4 0.4 $px $py $px $ref_y
    top::stack $px $ref_y 3 4
    gavel::wire m3 0.3 $ref_x $ref_y $window_in $ref_y
    top::stack $ref_x $ref_y 3 4
    gavel::wire m4 0.4 $ref_x $ref_y $ref_x $top
    dict set ports REF [list m4 [expr {$ref_x - 0.2}] [expr {$top - 0.4}] [expr {$ref_x + 0.2}] $top]

    # ------------------------------------------------------------------------
    # Detector outputs and their buffers
    # ------------------------------------------------------------------------
    # One buffer under each output port, so the three edges see the same
    # wire, and left of it a second buffer on the same input: the PFD's for
    # FB and an unused one for each replica. The row's VGND rail lies 1.1 um
    # over the lock window's VPWR.
    set buffer_y 60.6
    set cells {}
    foreach port {FB REP_LO REP_HI} second {pfd_fb load_lo load_hi} {
        lassign [top::pin detector $port] ox
        set bx [expr {$ox - 0.23}]
        set row [top::kit_row [expr {$bx - 0.46 - 1.84}] $buffer_y [list $second buf_2 tap_[string tolower $port] tapvpwrvgnd_1 out_[string tolower $port] buf_2]]
        set cells [dict merge $cells $row]
        set twin($port) $second
    }
    set row_right [expr {[lindex [top::pin detector REP_HI] 0] - 0.23 + 1.84}]
    gavel::paint m1 [expr {$vss_x - 0.4}] [expr {$buffer_y - 0.24}] $row_right [expr {$buffer_y + 0.24}]
    gavel::paint m1 [expr {$vdd_x - 0.4}] [expr {$buffer_y + 2.48}] $row_right [expr {$buffer_y + 2.96}]
    top::stack $vss_x $buffer_y 1 5
    top::stack $vdd_x [expr {$buffer_y + 2.72}] 1 5

    set branch_y 64.3
    foreach port {FB REP_LO REP_HI} net {fb_edge lo_edge hi_edge} {
        set instance out_[string tolower $port]
        lassign [top::pin_box detector $port] - port_y1 - port_y2
        lassign [top::kit_pin $cells $instance A $buffer_y] ax ay
        top::stack $ax $ay 0 4
        gavel::wire m4 0.4 $ax $ay $ax $port_y2
        top::label $net m4 [expr {$ax - 0.2}] 63.0 [expr {$ax + 0.2}] 63.4
        lassign [top::kit_pin $cells $twin($port) A $buffer_y] tx ty
        top::stack $tx $ty 0 1
        gavel::paint m1 $tx [expr {$ty - 0.115}] $ax [expr {$ty + 0.115}]
        set input($port) [list $ax $ay]
        set output($port) [top::kit_pin $cells $instance X $buffer_y]
    }

    # FB output on met3 over the row, REP_LO on met2 under it, REP_HI on met2
    lassign $output(FB) x y
    top::stack $x $y 0 3
    gavel::path m3 0.3 [list $x $y $x $branch_y $right $branch_y]
    dict set ports FB [list m3 [expr {$right - 0.4}] [expr {$branch_y - 0.15}] $right [expr {$branch_y + 0.15}]]
    lassign $output(REP_LO) x y
    top::stack $x $y 0 2
    gavel::path m2 0.3 [list $x $y $x 64.0 $right 64.0]
    dict set ports REP_LO [list m2 [expr {$right - 0.4}] 63.85 $right 64.15]
    lassign $output(REP_HI) x y
    top::stack $x $y 0 2
    gavel::wire m2 0.3 $x $y $right $y
    dict set ports REP_HI [list m2 [expr {$right - 0.4}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]]

    # FB to the PFD from its own buffer, left on met4 under the detector and
    # down
    lassign [top::kit_pin $cells pfd_fb X $buffer_y] fx fy
    top::stack $fx $fy 0 4
    lassign [top::pin pfd FB] px py
    gavel::path m4 0.4 [list $fx $fy $fx $branch_y $px $branch_y $px $py]
    top::label fb_pfd m4 [expr {$fx - 0.2}] 63.0 [expr {$fx + 0.2}] 63.4
    top::stack $px $py 3 4

    # ------------------------------------------------------------------------
    # MISS buffer, at the end of the PFD's row
    # ------------------------------------------------------------------------
    set pfd_end [expr {61.2 + 34.50}]
    set miss_row [top::kit_row $pfd_end 29.8 {tap_miss tapvpwrvgnd_1 out_miss buf_2 tap_miss_end tapvpwrvgnd_1}]
    set miss_end [expr {$pfd_end + 0.46 + 1.84 + 0.46}]
    gavel::paint m1 [expr {$pfd_end - 0.2}] 29.56 $miss_end 30.04
    gavel::paint m1 [expr {$pfd_end - 0.2}] 32.28 $miss_end 32.76

    lassign [top::pin window MISS] - miss_y
    lassign [top::kit_pin $miss_row out_miss A 29.8] ax ay
    top::stack $ax $ay 0 3
    gavel::path m3 0.3 [list $ax $ay $ax $miss_y $window_in $miss_y]
    top::label miss_flag m3 90.0 [expr {$miss_y - 0.15}] 90.3 [expr {$miss_y + 0.15}]
    lassign [top::kit_pin $miss_row out_miss X 29.8] mx my
    top::stack $mx $my 0 4
    gavel::wire m4 0.4 $mx $my $mx $channel_y
    top::stack $mx $channel_y 3 4
    gavel::wire m3 0.3 $mx $channel_y $right $channel_y
    dict set ports MISS [list m3 [expr {$right - 0.4}] [expr {$channel_y - 0.15}] $right [expr {$channel_y + 0.15}]]

    # ------------------------------------------------------------------------
    # VCO edge and its buffer above the VCO
    # ------------------------------------------------------------------------
    lassign [top::pin vco VCO_OUT] ox oy
    lassign [top::pin detector VCO_IN] ix iy
    set jog_x 55.0
    set tap_x [expr {$ox + 0.255}]
    gavel::path m3 0.3 [list $tap_x $oy $jog_x $oy $jog_x $iy [expr {$ix + 0.2}] $iy]
    top::label vco_edge m3 52.0 [expr {$oy - 0.15}] 52.3 [expr {$oy + 0.15}]

    set edge_y [expr {$vco_y + $vco_top + 2.0}]
    set edge_row [top::kit_row [expr {$tap_x - 0.23 - 0.46}] $edge_y {tap_vco tapvpwrvgnd_1 out_vco buf_2}]
    set edge_left [expr {$tap_x - 0.23 - 0.46}]
    set edge_right [expr {$tap_x - 0.23 + 1.84}]
    gavel::paint m1 $edge_left [expr {$edge_y - 0.24}] [expr {$vss_x + 0.3}] [expr {$edge_y + 0.24}]
    gavel::paint m1 $edge_left [expr {$edge_y + 2.48}] [expr {$vdd_x + 0.3}] [expr {$edge_y + 2.96}]
    top::stack $vss_x $edge_y 1 5
    top::stack $vdd_x [expr {$edge_y + 2.72}] 1 5
    lassign [top::kit_pin $edge_row out_vco A $edge_y] ax ay
    top::stack $ax $oy 3 4
    gavel::wire m4 0.4 $ax $oy $ax $ay
    top::stack $ax $ay 0 4
    lassign [top::kit_pin $edge_row out_vco X $edge_y] ax ay
    top::stack $ax $ay 0 4
    gavel::wire m4 0.4 $ax $ay $ax $top
    dict set ports VCO_OUT [list m4 [expr {$ax - 0.2}] [expr {$top - 0.4}] [expr {$ax + 0.2}] $top]

    # ------------------------------------------------------------------------
    # SENSE and SELFTEST
    # ------------------------------------------------------------------------
    # SENSE leaves the detector 1.2 um past its port, clear of the self-test
    # switch's met3, and runs straight out to the right edge.
    lassign [top::pin detector SENSE] sx sy
    set sense_y [expr {$sy - 1.2}]
    gavel::path m3 0.3 [list $sx $sy $sx $sense_y $right $sense_y]
    dict set ports SENSE [list m3 [expr {$right - 0.4}] [expr {$sense_y - 0.15}] $right [expr {$sense_y + 0.15}]]
    lassign [top::pin_box detector SELFTEST] x1 y1 x2 y2
    gavel::paint m2 $x1 $y1 $right $y2
    dict set ports SELFTEST [list m2 [expr {$right - 0.4}] $y1 $right $y2]

    # ------------------------------------------------------------------------
    # VCTRL preset
    # ------------------------------------------------------------------------
    # The divider sits beside the loop filter, with its port lines joined
    # on met3 columns to its right: R2 and R4 in parallel above the tap, R3
    # below it to the foot device.
    set divider_x [expr {77.0 - $dx1}]
    set divider_y -65.0
    gavel::place_flat $divider divider $divider_x $divider_y
    set edge [expr {$divider_x + $dx2}]
    foreach port {P1 N1 P2 N2 P3 N3 P4 N4} {
        lassign [gavel::port_at $divider $port $divider_x $divider_y] - line($port)
    }
    set upper_x  [expr {$edge + 0.8}]
    set tap_col  [expr {$edge + 1.6}]
    set vdd_col  [expr {$edge + 2.4}]
    set foot_col [expr {$edge + 3.2}]
    set tap_y -36.5
    set vctrl_y -37.5

    foreach port {N1 P2 P4} {
        gavel::wire m2 0.3 [expr {$edge - 0.1}] $line($port) [expr {$upper_x + 0.2}] $line($port)
        top::stack $upper_x $line($port) 2 3
    }
    gavel::wire m3 0.5 $upper_x $line(N1) $upper_x $line(P4)
    foreach port {N2 P3 N4} {
        gavel::wire m2 0.3 [expr {$edge - 0.1}] $line($port) [expr {$tap_col + 0.2}] $line($port)
        top::stack $tap_col $line($port) 2 3
    }
    gavel::wire m2 0.3 [expr {$edge - 0.1}] $line(P1) [expr {$vdd_col + 0.2}] $line(P1)
    top::stack $vdd_col $line(P1) 2 4
    gavel::wire m4 0.4 $vdd_col $line(P1) $vdd_col $pump_vdd_y
    top::onto_track $vdd_col $pump_vdd_y
    gavel::wire m2 0.3 [expr {$edge - 0.1}] $line(N3) [expr {$foot_col + 0.2}] $line(N3)
    top::stack $foot_col $line(N3) 2 3

    # NMOS foot and pass devices in one p-tap ring, the PMOS pass device in
    # its own n-well ring
    set device_y -46.0
    lassign [top::device n 2 92.5 $device_y] foot_gate foot_source foot_drain
    lassign [top::device n 1 95.5 $device_y] pass_gate pass_source pass_drain
    lassign [top::device p 2 100.3 $device_y] p_gate p_source p_drain
    set nring [gavel::draw_ring p 91.3 -46.7 97.3 -43.1 0.41 ""]
    set pring [gavel::draw_ring n 99.3 -46.7 101.6 -43.1 0.41 ""]

    # foot: source to the ring, drain to R3, gate to EN_BIAS
    lassign $foot_source x
    gavel::paint m1 [expr {$x - 0.115}] -46.9 [expr {$x + 0.115}] $device_y
    # The drain leaves upwards, because a line to the left would cross the
    # source's via
    lassign $foot_drain x y
    set foot_y -42.2
    gavel::path m2 0.3 [list $x $y $x $foot_y $foot_col $foot_y]
    top::stack $foot_col $foot_y 2 3
    gavel::wire m3 0.5 $foot_col $foot_y $foot_col $line(N3)
    lassign $foot_gate x y
    top::stack $x $y 2 4
    gavel::wire m4 0.4 $x $y $x $bottom
    dict set ports EN_BIAS [list m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]]

    # pass devices: sources on the tap track, drains on the VCTRL track
    foreach point [list $pass_source $p_source] {
        lassign $point x y
        gavel::wire m2 0.2 $x $y $x $tap_y
        top::stack $x $tap_y 2 3
    }
    foreach point [list $pass_drain $p_drain] {
        lassign $point x y
        gavel::wire m2 0.2 $x $y $x $vctrl_y
        top::stack $x $vctrl_y 2 3
    }
    gavel::wire m3 0.5 $tap_col $line(N2) $tap_col [expr {$tap_y + 0.15}]
    gavel::path m3 0.3 [list $tap_col $tap_y [lindex $p_source 0] $tap_y]
    top::label preset_tap m3 92.0 [expr {$tap_y - 0.15}] 92.3 [expr {$tap_y + 0.15}]
    set vctrl_x [lindex $pass_drain 0]
    gavel::wire m3 0.3 $vctrl_x $vctrl_y [lindex $p_drain 0] $vctrl_y
    top::stack $vctrl_x $vctrl_y 3 4
    gavel::wire m4 0.4 $vctrl_x $vctrl_y $vctrl_x $track_y
    top::onto_track $vctrl_x $track_y

    # PRESET inverter under the devices
    set inverter_y -53.0
    set inverter_row [top::kit_row 96.0 $inverter_y {tap_preset tapvpwrvgnd_1 preset_b inv_1 tap_preset_end tapvpwrvgnd_1}]
    lassign [top::kit_pin $inverter_row preset_b A $inverter_y] ax ay
    lassign [top::kit_pin $inverter_row preset_b Y $inverter_y] yx yy
    top::stack $ax $ay 0 2
    top::stack $yx $yy 0 2

    lassign $pass_gate gx gy
    gavel::path m2 0.3 [list $gx $gy $gx $ay $ax $ay]
    top::stack $gx $ay 2 4
    gavel::wire m4 0.4 $gx $ay $gx $bottom
    dict set ports PRESET [list m4 [expr {$gx - 0.2}] $bottom [expr {$gx + 0.2}] [expr {$bottom + 0.4}]]
    lassign $p_gate gx gy
    gavel::path m2 0.3 [list $yx $yy $gx $yy $gx $gy]

    # ------------------------------------------------------------------------
    # Preset supplies
    # ------------------------------------------------------------------------
    # The divider's ring and the inverter's VGND join the p-tap ring on
    # met1, which rises to the pump's VSS track. The n-well ring and the
    # inverter's VPWR rise to the pump's VDD track.
    gavel::paint m1 [expr {$edge - 0.3}] -46.2 91.0 -45.8
    gavel::paint m1 93.4 [expr {$inverter_y - 0.24}] 96.2 [expr {$inverter_y + 0.24}]
    gavel::paint m1 93.4 [expr {$inverter_y - 0.24}] 93.8 -46.9
    gavel::paint m1 98.1 [expr {$inverter_y + 2.48}] 101.8 [expr {$inverter_y + 2.96}]
    gavel::paint m1 101.4 [expr {$inverter_y + 2.48}] 101.8 -46.9

    set ring_top -42.895
    top::stack 93.8 $ring_top 1 4
    gavel::wire m4 0.4 93.8 $ring_top 93.8 $pump_vss_y
    top::onto_track 93.8 $pump_vss_y
    top::stack 101.8 $ring_top 1 4
    gavel::wire m4 0.4 101.8 $ring_top 101.8 $pump_vdd_y
    top::onto_track 101.8 $pump_vdd_y

    # ------------------------------------------------------------------------
    # Ports, in the order of the schematic
    # ------------------------------------------------------------------------
    dict set ports VDD [list m5 [expr {$vdd_x - 0.8}] [expr {$top - 1.6}] [expr {$vdd_x + 0.8}] $top]
    dict set ports VSS [list m5 [expr {$vss_x - 0.8}] [expr {$top - 1.6}] [expr {$vss_x + 0.8}] $top]
    foreach port {VDD VSS REF SENSE EN_BIAS EN_VCO EN_CP PRESET SELFTEST MISS FB REP_LO REP_HI VCO_OUT} {
        gavel::port $port {*}[dict get $ports $port]
    }

    foreach cut $top::cuts {
        gavel::paint {*}$cut
    }
    gavel::save_cell $name $folder
    return $name
}
