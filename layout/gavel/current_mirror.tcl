# ==============================================================================
# current_mirror.tcl    ratioed mirror with optional cascode and dummies
# ==============================================================================

namespace eval gavel {}

# Unit order along the row, D dummy, I input, O output. The right half is
# drawn mirrored, so every group is symmetric about the row's centre. A
# single input unit sits in the middle only for a plain mirror of even
# ratio. Otherwise two input units take the middle with the ratio of output
# units on each side, because a cascode unit is not symmetric in itself.
proc gavel::mirror_order {ratio cascode} {
    if {$ratio % 2 == 0 && !$cascode} {
        set half [lrepeat [expr {$ratio / 2}] O]
        return [concat D $half I $half D]
    }
    set half [lrepeat $ratio O]
    return [concat D $half I I $half D]
}

proc gavel::current_mirror_params {args} {
    array set option [options gavel::current_mirror {-type n -w 1 -l 1 -ratio 1 -cascode 0 -cl "" -folder build} $args]
    set proc gavel::current_mirror
    check_choice $proc type $option(-type) {n p}
    check_range $proc w $option(-w) 0.42 8.0
    check_range $proc l $option(-l) 0.15 8.0
    check_integer $proc ratio $option(-ratio) 1 4
    check_choice $proc cascode $option(-cascode) {0 1}
    if {$option(-cl) eq ""} {
        set option(-cl) [expr {min($option(-l), 1.0)}]
    }
    check_range $proc cl $option(-cl) 0.15 1.0

    set w [snap $option(-w)]
    set l [snap $option(-l)]
    set cl $l
    if {$option(-cascode)} {
        set cl [snap $option(-cl)]
    }
    set name [format "gavel_current_mirror_%s_w%s_l%s_r%d" $option(-type) \
        [tag $w] [tag $l] $option(-ratio)]
    if {$option(-cascode)} {
        append name _cl[tag $cl]
    }
    return [list name $name type $option(-type) w $w l $l ratio $option(-ratio) \
        cascode $option(-cascode) cl $cl folder $option(-folder)]
}

proc gavel::current_mirror {args} {
    set params [current_mirror_params {*}$args]
    dict with params {}
    start_cell $name
    reset_ports

    set gap 0.27
    set clear 0.40
    set ring 0.41
    set track 0.32
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set ring_type [expr {$type eq "n" ? "p" : "n"}]

    # ------------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------------
    # A cascode unit is the mirror device and its cascode in one diffusion,
    # mirror gate bar above and cascode gate bar below. Each gate bar blocks
    # the columns on its own side, so sources leave downwards, and drains
    # leave downwards in the plain mirror and upwards in the cascode one.
    if {$cascode} {
        set length [snap [expr {$l + $cl + 0.95}]]
    } else {
        set length [mos_length $l 1]
    }
    set pitch [snap [expr {$length + $gap}]]
    set order [mirror_order $ratio $cascode]
    set count [llength $order]
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        set mirrored [expr {2 * $index > $count - 1}]
        set unit [dict create role [lindex $order $index] x $x]
        if {!$cascode} {
            set device [mos $type $w $l 1 $x 0]
            set ends [list [lindex [dict get $device source] 0] [lindex [dict get $device drain] 0]]
            if {$mirrored} {
                set ends [lreverse $ends]
            }
            dict set unit source [lindex $ends 0]
            dict set unit drain [lindex $ends 1]
            dict set unit gate [dict get $device gate]
            dict set unit gate_x [expr {$x + 0.31 + $l / 2.0}]
        } elseif {!$mirrored} {
            set lower [mos $type $w $l 1 $x 0]
            set upper [mos $type $w $cl 1 [expr {$x + $l + 0.33}] 0 1]
            dict set unit source [lindex [dict get $lower source] 0]
            dict set unit inner [lindex [dict get $lower drain] 0]
            dict set unit drain [lindex [dict get $upper drain] 0]
            dict set unit gate_x [expr {$x + 0.31 + $l / 2.0}]
            dict set unit bias_x [expr {$x + $l + 0.64 + $cl / 2.0}]
        } else {
            set upper [mos $type $w $cl 1 $x 0 1]
            set lower [mos $type $w $l 1 [expr {$x + $cl + 0.33}] 0]
            dict set unit source [lindex [dict get $lower drain] 0]
            dict set unit inner [lindex [dict get $lower source] 0]
            dict set unit drain [lindex [dict get $upper source] 0]
            dict set unit gate_x [expr {$x + $cl + 0.64 + $l / 2.0}]
            dict set unit bias_x [expr {$x + 0.31 + $cl / 2.0}]
        }
        lappend units $unit
    }
    set right [expr {($count - 1) * $pitch + $length}]

    # ------------------------------------------------------------------------
    # Track heights
    # ------------------------------------------------------------------------
    set gate_y [expr {$w + 0.325}]
    if {$cascode} {
        set bias_y -0.325
        set out_y [expr {$gate_y + 0.50}]
        set bottom [expr {-0.49 - $clear}]
        set top [expr {$out_y + $track / 2.0 + 0.35}]
    } else {
        set in_y -0.60
        set out_y -1.10
        set bottom [expr {$out_y - $track / 2.0 - 0.35}]
        set top [expr {$w + 0.49 + $clear}]
    }
    set ring_y [expr {$bottom - $ring / 2.0}]

    # ------------------------------------------------------------------------
    # Dummies and sources
    # ------------------------------------------------------------------------
    # A dummy is one block of met1 over its columns and gate bars, which ties
    # every terminal to the supply through its source column.
    foreach unit $units {
        lassign [dict get $unit source] sx1 sy1 sx2 sy2
        paint m1 $sx1 $ring_y $sx2 $sy1
        if {[dict get $unit role] eq "D"} {
            set x [dict get $unit x]
            set y1 [expr {$cascode ? -0.47 : 0}]
            paint m1 [expr {$x + 0.03}] $y1 [expr {$x + $length - 0.03}] [expr {$w + 0.47}]
        }
    }

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------
    set active [lsearch -all -not $order D]
    set in_xs {}
    if {$cascode} {
        # mirror gates and input drains on the IN line, cascode gates on VC
        set bias_xs {}
        foreach position $active {
            set unit [lindex $units $position]
            via_at via1 [dict get $unit gate_x] $gate_y
            lappend in_xs [dict get $unit gate_x]
            via_at via1 [dict get $unit bias_x] $bias_y
            lappend bias_xs [dict get $unit bias_x]
        }
    } else {
        # one met1 strip over the gate bars, taken down to the IN track
        lassign [dict get [lindex $units [lindex $active 0]] gate] gx1 gy1
        lassign [dict get [lindex $units [lindex $active end]] gate] - - gx2 gy2
        paint m1 $gx1 $gy1 $gx2 $gy2
        set link_x [dict get [lindex $units [lsearch $order I]] gate_x]
        via_at via1 $link_x $gate_y
        wire m2 $track $link_x $in_y $link_x [expr {$gate_y + $track / 2.0}]
        lappend in_xs $link_x
    }

    # ------------------------------------------------------------------------
    # Inner nodes
    # ------------------------------------------------------------------------
    # The column between mirror and cascode is boxed in by both gate bars, so
    # the output units' inner nodes are joined on met3 along the middle of
    # the row, and the two input units' by a met2 link between them, which
    # no output column interrupts.
    if {$cascode} {
        set inner_y [expr {$w / 2.0}]
        set inner_out {}
        set inner_in {}
        foreach position $active {
            set unit [lindex $units $position]
            lassign [dict get $unit inner] cx1 - cx2
            set x [expr {($cx1 + $cx2) / 2.0}]
            via_at via1 $x $inner_y
            if {[dict get $unit role] eq "O"} {
                paint m2 [expr {$x - 0.19}] [expr {$inner_y - 0.16}] \
                    [expr {$x + 0.19}] [expr {$inner_y + 0.16}]
                paint via2 [expr {$x - 0.14}] [expr {$inner_y - 0.14}] \
                    [expr {$x + 0.14}] [expr {$inner_y + 0.14}]
                lappend inner_out $x
            } else {
                lappend inner_in $x
            }
        }
        wire m3 0.34 [expr {[lindex $inner_out 0] - 0.20}] $inner_y \
            [expr {[lindex $inner_out end] + 0.20}] $inner_y
        wire m2 $track [expr {[lindex $inner_in 0] - 0.16}] $inner_y \
            [expr {[lindex $inner_in end] + 0.16}] $inner_y
    }

    # ------------------------------------------------------------------------
    # Drains
    # ------------------------------------------------------------------------
    set out_xs {}
    foreach position $active {
        set unit [lindex $units $position]
        lassign [dict get $unit drain] dx1 dy1 dx2 dy2
        set x [expr {($dx1 + $dx2) / 2.0}]
        if {[dict get $unit role] eq "I"} {
            set y [expr {$cascode ? $gate_y : $in_y}]
            lappend in_xs $x
        } else {
            set y $out_y
            lappend out_xs $x
        }
        if {$cascode} {
            paint m1 $dx1 $dy2 $dx2 $y
        } else {
            paint m1 $dx1 $y $dx2 $dy1
        }
        via_at via1 $x $y
    }

    # ------------------------------------------------------------------------
    # Lines and ports
    # ------------------------------------------------------------------------
    set lines [list IN [expr {$cascode ? $gate_y : $in_y}] $in_xs OUT $out_y $out_xs]
    if {$cascode} {
        lappend lines VC $bias_y $bias_xs
    }
    foreach {net y xs} $lines {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track / 2.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track / 2.0}]
        wire m2 $track $x1 $y $x2 $y
        port $net m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.30}] [expr {$y + 0.15}]
    }

    draw_ring $ring_type [expr {-$clear}] $bottom [expr {$right + $clear}] $top $ring $supply

    save_cell $name $folder
    return $name
}
