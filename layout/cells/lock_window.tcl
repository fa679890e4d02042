# ==============================================================================
# lock_window.tcl    phase error window and MISS capture
# ==============================================================================

namespace eval block {}

# Uses block::outline, at, centre, stack and tie_starving of detector.tcl,
# which blocks.tcl sources first.

# Kit cells of the row, left to right: instance, cell and its width in
# sites of 0.46 um. The width is the cell's abutment box, which is narrower
# than its drawn n-well.
proc block::window_row {} {
    return {
        tap_left    tapvpwrvgnd_1   1
        ref_inv     inv_1           3
        capture     dfxtp_1         16
        miss_nand   nand2_1         3
        tap_middle  tapvpwrvgnd_1   1
        up_inv      inv_1           3
        lag         dfxtp_1         16
        dn_inv      inv_1           3
        lead        dfxtp_1         16
        tap_right   tapvpwrvgnd_1   1
    }
}

# A kit pin down from its li to a met2 stub at stub_y: contact, met1 strap,
# via1. The contact's met1 is narrow in y to keep clear of the kit cells'
# own met1 above their input pins.
proc block::pin_down {x y stub_y} {
    gavel::paint li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gavel::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    gavel::paint m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    gavel::paint m1 [expr {$x - 0.145}] [expr {min($y - 0.115, $stub_y - 0.16)}] \
        [expr {$x + 0.145}] [expr {max($y, $stub_y)}]
    stack $x $stub_y 1 2
}

# A kit output to the next cell's input on met1 at the input's height, for
# a clock that must not see the channel's load
proc block::pin_link {x1 y1 x2 y2} {
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        gavel::paint li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        gavel::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        gavel::paint m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    gavel::paint m1 [expr {$x1 - 0.145}] [expr {min($y1, $y2) - 0.115}] [expr {$x1 + 0.145}] [expr {max($y1, $y2) + 0.115}]
    gavel::paint m1 [expr {$x1 - 0.145}] [expr {$y2 - 0.115}] [expr {$x2 + 0.145}] [expr {$y2 + 0.115}]
}

proc block::lock_window {folder} {
    set name lock_window
    variable cuts {}

    set delay [gavel::part window_delay $folder]
    set inverter_ports {IN OUT VN VP VDD VSS}
    set delay_info [outline $delay $inverter_ports]
    set pins {inv_1 {A Y} nand2_1 {A B Y} dfxtp_1 {CLK D Q}}
    foreach {kit names} $pins {
        set info($kit) [outline sky130_fd_sc_hd__$kit $names]
    }

    gavel::start_cell $name
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------
    # One row of kit cells at the top, a channel of met3 tracks under it, and
    # the two window delays under the channel. Every connection but the two
    # clocks comes down on a met2 stub to its track.
    set stub_y      0.70
    set track_y0   -1.20
    set track_pitch 0.80
    set track_width 0.50
    set nets {UP DN REF ref_b up_early dn_early dn_in_time up_in_time flag MISS}
    set index 0
    foreach net $nets {
        set track($net) [expr {$track_y0 - $index * $track_pitch}]
        set span($net) {}
        incr index
    }
    set channel_bottom [expr {$track_y0 - ([llength $nets] - 1) * $track_pitch - 0.80}]

    # ------------------------------------------------------------------------
    # Row of kit cells
    # ------------------------------------------------------------------------
    set x 0.0
    foreach {instance kit sites} [window_row] {
        gavel::place sky130_fd_sc_hd__$kit $instance $x 0
        set cell_x($instance) $x
        set cell_kit($instance) $kit
        set x [expr {$x + $sites * 0.46}]
    }

    set connections {
        ref_inv     A     REF
        ref_inv     Y     ref_b
        capture     CLK   ref_b
        capture     D     flag
        capture     Q     MISS
        miss_nand   A     up_in_time
        miss_nand   B     dn_in_time
        miss_nand   Y     flag
        up_inv      A     up_early
        lag         D     DN
        lag         Q     dn_in_time
        dn_inv      A     dn_early
        lead        D     UP
        lead        Q     up_in_time
    }
    foreach {instance pin net} $connections {
        set kit $cell_kit($instance)
        lassign [centre [at $info($kit) $pin $cell_x($instance) 0]] px py
        pin_down $px $py $stub_y
        gavel::wire m2 0.20 $px $stub_y $px $track($net)
        stack $px $track($net) 2 3
        lappend span($net) $px
    }

    # clock inverters straight into their flops
    foreach {inverter flop} {up_inv lag dn_inv lead} {
        lassign [centre [at $info(inv_1) Y $cell_x($inverter) 0]] x1 y1
        lassign [centre [at $info(dfxtp_1) CLK $cell_x($flop) 0]] x2 y2
        pin_link $x1 $y1 $x2 $y2
    }

    # ------------------------------------------------------------------------
    # Window delays
    # ------------------------------------------------------------------------
    # Each delay sits under the free middle of the flop that it clocks, so
    # its stubs miss every pin stub of the row.
    lassign [dict get $delay_info bbox] dx1 dy1 dx2 dy2
    set delay_y [expr {$channel_bottom - $dy2}]
    foreach {instance flop input output} {up_delay lag UP up_early dn_delay lead DN dn_early} {
        set dx [expr {$cell_x($flop) + 2.60 - $dx1}]
        gavel::place $delay $instance $dx $delay_y
        tie_starving $delay_info $dx $delay_y
        foreach port {IN OUT} net [list $input $output] {
            lassign [centre [at $delay_info $port $dx $delay_y]] px py
            gavel::wire m2 0.32 $px $py $px $track($net)
            stack $px $track($net) 2 3
            lappend span($net) $px
        }
        set delay_x($instance) $dx
    }

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # The delays' rings rise on met4 from their right-hand corners to the
    # row's rails, over the channel.
    foreach instance {up_delay dn_delay} {
        set dx $delay_x($instance)
        lassign [at $delay_info VSS $dx $delay_y] - vss_y1
        set ring_x [expr {$dx + $dx2 - 0.18 - 0.205}]
        set vdd_y [expr {$delay_y + $dy2 - 0.18 - 0.205}]
        set vss_y [expr {$vss_y1 + 0.205}]
        set vss_x [expr {$ring_x - 0.80}]
        stack $ring_x $vdd_y 1 4
        stack $ring_x 2.72 1 4
        gavel::wire m4 0.40 $ring_x $vdd_y $ring_x 2.72
        stack $vss_x $vss_y 1 4
        stack $vss_x 0 1 4
        gavel::wire m4 0.40 $vss_x $vss_y $vss_x 0
    }

    # ------------------------------------------------------------------------
    # Tracks and ports
    # ------------------------------------------------------------------------
    foreach net $nets {
        set low [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
        if {$net in {UP DN REF MISS}} {
            set low -1.0
        }
        gavel::wire m3 $track_width $low $track($net) $high $track($net)
    }
    foreach net {UP DN REF MISS} {
        set y $track($net)
        gavel::port $net m3 -1.0 [expr {$y - 0.20}] -0.6 [expr {$y + 0.20}]
    }
    gavel::paint m1 0 2.48 0.46 2.96
    gavel::paint m1 0 -0.24 0.46 0.24
    gavel::port VDD m1 0 2.48 0.46 2.96
    gavel::port VSS m1 0 -0.24 0.46 0.24

    foreach cut $cuts {
        gavel::paint {*}$cut
    }
    gavel::save_cell $name $folder
    return $name
}
