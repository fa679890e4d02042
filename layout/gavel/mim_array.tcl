# ==============================================================================
# mim_array.tcl    common-centroid cap_mim_m3_1 unit array
# ==============================================================================

namespace eval gavel {
    # The kit's simulated unit is ca (w + dw) (l + dw), nominal values
    variable mim_area_ff 2.0
    variable mim_bias    0.15
}

# ------------------------------------------------------------------------------
# Unit size and placement
# ------------------------------------------------------------------------------

# Square side in um, on a 0.01 um step, whose simulated value is unit_ff
proc gavel::mim_side {unit_ff} {
    variable mim_area_ff
    variable mim_bias
    set side [expr {sqrt($unit_ff / $mim_area_ff) - $mim_bias}]
    return [format %.2f [expr {round($side * 100.0) / 100.0}]]
}

# Capacitor index (0 to count - 1) of every unit, as a list of rows from the
# bottom, for a list of unit counts. The first half is filled row by row from
# the quotas, avoiding the left and lower neighbours, and the second half is
# its 180 degree image, so every capacitor's centroid is the array centre. A
# capacitor of an odd count takes the centre unit of an odd array.
proc gavel::mim_pattern {units rows columns} {
    set count [llength $units]
    set total [expr {$rows * $columns}]
    if {$total != [tcl::mathop::+ {*}$units]} {
        error "gavel::mim_array: $rows x $columns does not hold units $units"
    }
    set quota {}
    set centre -1
    foreach number $units {
        lappend quota [expr {$number / 2}]
        if {$number % 2} {
            set centre [llength $quota]
            incr centre -1
        }
    }
    set cell [lrepeat $total -1]
    set last -1
    for {set index 0} {$index < $total / 2} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set avoid {}
        if {$column > 0} {
            lappend avoid [lindex $cell [expr {$index - 1}]]
        }
        if {$row > 0} {
            lappend avoid [lindex $cell [expr {$index - $columns}]]
        }
        set best -1
        foreach strict {1 0} {
            set most 0
            for {set step 1} {$step <= $count} {incr step} {
                set candidate [expr {($last + $step) % $count}]
                set left [lindex $quota $candidate]
                if {$left == 0 || ($strict && $candidate in $avoid)} continue
                if {$left > $most} {
                    set most $left
                    set best $candidate
                }
            }
            if {$best >= 0} break
        }
        lset quota $best [expr {[lindex $quota $best] - 1}]
        lset cell $index $best
        lset cell [expr {$total - 1 - $index}] $best
        set last $best
    }
    if {$total % 2} {
        lset cell [expr {$total / 2}] $centre
    }
    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend pattern [lrange $cell [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $pattern
}

# Spacings and pitches as a dict. The channel above every row holds, from
# the bottom, the top-plate tracks of that row (metal3, capacitor 1 nearest)
# and the bottom-plate tracks of the row above (metal2). A VSS shield on
# metal3 runs below, between and above the top-plate tracks, so every track
# has the same neighbours and no top plate couples to another through its
# track. Every row ends in a dummy column at both sides, and the dummy ring
# adds a dummy row below and above the units.
proc gavel::mim_geometry {count side dummies} {
    # Bottom plates sit exactly this far apart, and every unrelated metal3
    # keeps the same distance from a plate (capm.2b, capm.11)
    set plate_space 1.20
    set plate_edge  0.14

    set top_pitch    0.70
    set top_width    0.40
    set bottom_pitch 0.46
    set bottom_width 0.30
    set stub         0.40
    set trunk_pitch  0.70
    set trunk_width  0.40

    set clear [expr {$plate_edge + $plate_space}]
    set first_top [expr {$clear + $top_pitch}]
    set last_top [expr {$clear + 2 * $count * $top_pitch + $top_width}]
    set first_bottom [expr {$last_top + 0.40 + $stub / 2.0}]
    set last_bottom [expr {$first_bottom + ($count - 1) * $bottom_pitch}]
    set channel [expr {$last_bottom + $bottom_width / 2.0 + 0.20 + $plate_edge}]
    set pitch_x [expr {$side + 2 * $plate_edge + $plate_space}]
    set pitch_y [expr {$side + $channel}]
    set dummy_rows $dummies

    set result {}
    foreach key {plate_edge clear top_pitch top_width bottom_pitch bottom_width stub
            trunk_pitch trunk_width first_top first_bottom channel pitch_x pitch_y
            dummy_rows} {
        lappend result $key [set $key]
    }
    return $result
}

# Rows and columns of the squarest outline, trunks and dummies included. An
# odd total needs an odd number of rows and of columns, which every divisor
# pair of it gives.
proc gavel::mim_shape {units side dummies} {
    set count [llength $units]
    set geometry [mim_geometry $count $side $dummies]
    dict with geometry {}
    set total [tcl::mathop::+ {*}$units]
    set margin [expr {2 * $clear + (3 * $count + 1) * $trunk_pitch}]
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {$total % $rows} continue
        set columns [expr {$total / $rows}]
        set width [expr {($columns + 2) * $pitch_x + $margin}]
        set height [expr {($rows + 2 * $dummy_rows) * $pitch_y}]
        set skew [expr {abs(log($width / $height))}]
        if {$best eq "" || $skew < [lindex $best 0] - 1e-9} {
            set best [list $skew $rows $columns]
        }
    }
    return [lrange $best 1 2]
}

# Contact box centred on a point
proc gavel::mim_cut {kind x y} {
    set half [expr {$kind eq "via2" ? 0.14 : 0.16}]
    return [list $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Units are one even count for every capacitor, or a list of one count per
# capacitor, of which at most one may be odd
proc gavel::mim_array_params {args} {
    array set option [options gavel::mim_array {-unit_ff 16.25 -units 2 -count 2 -dummies 1 -folder build} $args]
    set proc gavel::mim_array
    check_range $proc unit_ff $option(-unit_ff) 9.25 200.0
    check_integer $proc count $option(-count) 2 4
    check_integer $proc dummies $option(-dummies) 0 1
    if {[catch {llength $option(-units)} length]} {
        error "$proc: units '$option(-units)' is not a list"
    }
    if {$length == 1} {
        set units [string trim $option(-units)]
        check_integer $proc units $units 2 8
        if {$units % 2} {
            error "$proc: units $units is odd, which breaks the common centroid"
        }
        set counts [lrepeat $option(-count) $units]
        set tag u$units
    } else {
        if {$length != $option(-count)} {
            error "$proc: units '$option(-units)' gives $length capacitors, not $option(-count)"
        }
        set odd 0
        foreach number $option(-units) {
            check_integer $proc units $number 1 16
            incr odd [expr {$number % 2}]
        }
        if {$odd > 1} {
            error "$proc: units '$option(-units)' has $odd odd counts, which breaks the common centroid"
        }
        set counts {}
        foreach number $option(-units) {
            lappend counts [expr {$number}]
        }
        set units $counts
        set tag u[join $counts _]
    }
    set unit_ff [format %.2f $option(-unit_ff)]
    set name [format "gavel_mim_array_c%s_%s_n%d_d%d" [tag $unit_ff] \
        $tag $option(-count) $option(-dummies)]
    return [list name $name unit_ff $unit_ff side [mim_side $unit_ff] \
        units $units counts $counts count $option(-count) dummies $option(-dummies) \
        folder $option(-folder)]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc gavel::mim_array {args} {
    set params [mim_array_params {*}$args]
    dict with params {}
    start_cell $name
    reset_ports

    set geometry [mim_geometry $count $side $dummies]
    dict with geometry {}
    lassign [mim_shape $counts $side $dummies] rows columns
    set pattern [mim_pattern $counts $rows $columns]

    # ------------------------------------------------------------------------
    # Units
    # ------------------------------------------------------------------------
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend places [list $row $column [lindex $pattern $row $column]]
        }
    }
    for {set row [expr {-$dummy_rows}]} {$row < $rows + $dummy_rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} continue
            lappend places [list $row $column D]
        }
    }

    set contacts {}
    foreach place $places {
        lassign $place row column net
        set x1 [expr {$column * $pitch_x}]
        set y1 [expr {$row * $pitch_y}]
        set x2 [expr {$x1 + $side}]
        set y2 [expr {$y1 + $side}]
        paint m3 [expr {$x1 - $plate_edge}] [expr {$y1 - $plate_edge}] \
            [expr {$x2 + $plate_edge}] [expr {$y2 + $plate_edge}]
        paint mimcap $x1 $y1 $x2 $y2
        paint m4 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
        lappend contacts [list mimcc [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] \
            [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]]
    }

    # ------------------------------------------------------------------------
    # Stubs
    # ------------------------------------------------------------------------
    # bottom($net,$row) holds the right end of a bottom-plate track
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set net [lindex $pattern $row $column]
            set xc [expr {$column * $pitch_x + $side / 2.0}]
            set y1 [expr {$row * $pitch_y}]
            set y2 [expr {$y1 + $side}]

            # Every top-plate stub crosses the whole group of tracks, so each
            # capacitor's stubs overlap the same tracks and shields
            set yt [expr {$y2 + $first_top + 2 * $net * $top_pitch + $top_width / 2.0}]
            set ys [expr {$y2 + $first_top + 2 * ($count - 1) * $top_pitch + $top_width}]
            paint m4 [expr {$xc - $stub / 2}] [expr {$y2 - 0.30}] [expr {$xc + $stub / 2}] $ys
            lappend contacts [mim_cut via3 $xc $yt]

            # bottom plate down to its metal2 track
            set yb [expr {$y1 - $channel + $first_bottom + $net * $bottom_pitch}]
            paint m3 [expr {$xc - $stub / 2}] [expr {$yb - $stub / 2}] [expr {$xc + $stub / 2}] $y1
            lappend contacts [mim_cut via2 $xc $yb]
            if {![info exists bottom($net,$row)] || $xc > $bottom($net,$row)} {
                set bottom($net,$row) $xc
            }
        }
    }

    # ------------------------------------------------------------------------
    # Tracks, trunks and ports
    # ------------------------------------------------------------------------
    # Bottom-plate trunks on metal3 to the left, top-plate trunks on metal4
    # to the right between VSS shields, each track crossing the other trunks
    # on its own layer
    set left_edge [expr {-$pitch_x}]
    set right_edge [expr {$columns * $pitch_x + $side}]
    set right_shield [expr {$right_edge + $clear + $trunk_width / 2.0}]
    for {set net 0} {$net < $count} {incr net} {
        set left($net) [expr {$left_edge - $clear - $trunk_width / 2.0 - $net * $trunk_pitch}]
        set right($net) [expr {$right_shield + (2 * $net + 1) * $trunk_pitch}]
    }

    # Every top-plate track runs from the first column to the last shield in
    # every row, so all of them have the same length and cross the same trunks
    set track_start [expr {$side / 2.0 - $stub / 2}]
    set track_end [expr {$right_shield + 2 * $count * $trunk_pitch + $trunk_width / 2}]
    set top_span {}
    set bottom_span {}
    for {set net 0} {$net < $count} {incr net} {
        for {set row 0} {$row < $rows} {incr row} {
            set yt [expr {$row * $pitch_y + $side + $first_top + 2 * $net * $top_pitch + $top_width / 2.0}]
            wire m3 $top_width $track_start $yt $track_end $yt
            lappend contacts [mim_cut via3 $right($net) $yt]
            lappend top_span $yt
            if {[info exists bottom($net,$row)]} {
                set yb [expr {$row * $pitch_y - $channel + $first_bottom + $net * $bottom_pitch}]
                wire m2 $bottom_width [expr {$left($net) - $trunk_width / 2}] $yb \
                    [expr {$bottom($net,$row) + $stub / 2}] $yb
                lappend contacts [mim_cut via2 $left($net) $yb]
                lappend bottom_span $yb
            }
        }
    }

    set half [expr {$trunk_width / 2}]
    set top_low [expr {[tcl::mathfunc::min {*}$top_span] - $half}]
    set top_high [expr {[tcl::mathfunc::max {*}$top_span] + $half}]
    set bottom_low [expr {[tcl::mathfunc::min {*}$bottom_span] - $half}]
    set bottom_high [expr {[tcl::mathfunc::max {*}$bottom_span] + $half}]
    for {set net 0} {$net < $count} {incr net} {
        set index [expr {$net + 1}]
        set xl $left($net)
        set xr $right($net)
        paint m4 [expr {$xr - $half}] $top_low [expr {$xr + $half}] $top_high
        paint m3 [expr {$xl - $half}] $bottom_low [expr {$xl + $half}] $bottom_high
        port T$index m4 [expr {$xr - $half}] [expr {$top_high - $trunk_width}] [expr {$xr + $half}] $top_high
        port B$index m3 [expr {$xl - $half}] [expr {$bottom_high - $trunk_width}] [expr {$xl + $half}] $bottom_high
    }

    # ------------------------------------------------------------------------
    # Dummies and shields
    # ------------------------------------------------------------------------
    # Both plates of every dummy go to VSS. Each bottom plate reaches the
    # metal4 frame through a via3 on a tab pointing out of the array, because
    # metal3 tracks pass between the dummies on the right.
    set tab 0.40
    foreach place $places {
        lassign $place row column net
        if {$net ne "D"} continue
        set x1 [expr {$column * $pitch_x}]
        set y1 [expr {$row * $pitch_y}]
        set x2 [expr {$x1 + $side}]
        set y2 [expr {$y1 + $side}]
        set xc [expr {$x1 + $side / 2.0}]
        set yc [expr {$y1 + $side / 2.0}]
        if {$column < 0} {
            set box [list [expr {$x1 - $plate_edge - $tab}] [expr {$yc - $tab / 2}] \
                [expr {$x1 - $plate_edge}] [expr {$yc + $tab / 2}]]
        } elseif {$column >= $columns} {
            set box [list [expr {$x2 + $plate_edge}] [expr {$yc - $tab / 2}] \
                [expr {$x2 + $plate_edge + $tab}] [expr {$yc + $tab / 2}]]
        } elseif {$row < 0} {
            set box [list [expr {$xc - $tab / 2}] [expr {$y1 - $plate_edge - $tab}] \
                [expr {$xc + $tab / 2}] [expr {$y1 - $plate_edge}]]
        } else {
            set box [list [expr {$xc - $tab / 2}] [expr {$y2 + $plate_edge}] \
                [expr {$xc + $tab / 2}] [expr {$y2 + $plate_edge + $tab}]]
        }
        lassign $box bx1 by1 bx2 by2
        paint m3 {*}$box
        paint m4 [expr {min($bx1, $x1 + 0.08)}] [expr {min($by1, $y1 + 0.08)}] \
            [expr {max($bx2, $x2 - 0.08)}] [expr {max($by2, $y2 - 0.08)}]
        lappend contacts [mim_cut via3 [expr {($bx1 + $bx2) / 2}] [expr {($by1 + $by2) / 2}]]
    }

    # Shields around the top-plate tracks of every channel. The channel
    # under the lowest row has no such tracks, and is shielded only inside
    # the ring, where it looks like every other channel.
    set xa [expr {-$pitch_x + $side / 2.0}]
    set xb [expr {$columns * $pitch_x + $side / 2.0}]
    set shields {}
    for {set row [expr {1 - $dummy_rows}]} {$row <= $rows} {incr row} {
        set base [expr {($row - 1) * $pitch_y + $side + $top_width / 2.0 + $clear}]
        for {set index 0} {$index <= $count} {incr index} {
            set y [expr {$base + 2 * $index * $top_pitch}]
            wire m3 $top_width [expr {$xa - 0.20}] $y $track_end $y
            lappend contacts [mim_cut via3 $xa $y] [mim_cut via3 $xb $y]
            lappend shields $y
        }
    }

    # Metal4 frame over the dummy columns, closed by the dummy rows of the
    # ring. Without the ring the columns reach up to the highest shield.
    set x_low [expr {-$pitch_x + 0.08}]
    set x_high [expr {$columns * $pitch_x + $side - 0.08}]
    if {$dummy_rows} {
        set y_low [expr {-$pitch_y + 0.08}]
        set y_high [expr {$rows * $pitch_y + $side - 0.08}]
        paint m4 $x_low $y_low $x_high [expr {-$pitch_y + $side - 0.08}]
        paint m4 $x_low [expr {$rows * $pitch_y + 0.08}] $x_high $y_high
    } else {
        set y_low 0.08
        set y_high [expr {[tcl::mathfunc::max {*}$shields] + $top_width / 2.0}]
    }
    paint m4 $x_low $y_low [expr {-$pitch_x + $side - 0.08}] $y_high
    paint m4 [expr {$columns * $pitch_x + 0.08}] $y_low $x_high $y_high

    # Shields beside every top-plate trunk, joined to the frame at the bottom
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$right_shield + 2 * $index * $trunk_pitch}]
        paint m4 [expr {$x - $half}] $y_low [expr {$x + $half}] $top_high
    }
    paint m4 $x_high $y_low $track_end [expr {$y_low + $trunk_width}]
    port VSS m4 $x_low [expr {$y_high - 0.40}] [expr {$x_low + 0.40}] $y_high

    # Contacts last, so no later paint replaces them
    foreach contact $contacts {
        paint {*}$contact
    }

    save_cell $name $folder
    return $name
}
