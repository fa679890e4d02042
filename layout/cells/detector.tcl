# ==============================================================================
# detector.tcl    sense and replica detection paths of the readout
# ==============================================================================

namespace eval block {}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Label boxes and outline of a drawn cell, in um
proc block::outline {cell names} {
    set grid $gavel::grid
    magic::load $cell -silent
    magic::select top cell
    set result [dict create bbox [lmap value [magic::box values] {expr {$value * $grid}}]]
    magic::select clear
    foreach name $names {
        magic::findlabel $name
        dict set result $name [lmap value [magic::box values] {expr {$value * $grid}}]
    }
    return $result
}

# Box of a label moved to the instance origin
proc block::at {info name x y} {
    lassign [dict get $info $name] x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc block::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Vias from one metal to another at a point, with a pad on every metal
# between. Cuts are painted last, so later wires cannot replace them.
proc block::stack {x y from to} {
    variable cuts
    set vias {via1 0.26 0.32 0.32 via2 0.28 0.40 0.50 via3 0.32 0.50 0.40}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lrange $vias [expr {4 * ($level - 1)}] [expr {4 * $level - 1}]] cut size lower upper
        foreach metal [list m$level m[expr {$level + 1}]] pad [list $lower $upper] {
            set half [expr {$pad / 2.0}]
            gavel::paint $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set half [expr {$size / 2.0}]
        lappend cuts [list $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
}

# Port at x, y down on met4 to channel track index of the caller
proc block::drop {x y index} {
    upvar 1 track track span span
    stack $x $y 2 4
    gavel::wire m4 0.40 $x [expr {$y + 0.20}] $x [expr {$track($index) - 0.20}]
    stack $x $track($index) 3 4
    lappend span($index) $x
}

# Starving gates of a placed starved inverter tied on, VN to the n-tap ring
# and VP to the p-tap ring, on met2 over the rings
proc block::tie_starving {info x y} {
    lassign [at $info VN $x $y] x1 y1 x2 y2
    gavel::paint m1 $x1 $y1 $x2 [expr {$y2 + 0.05}]
    set vn_x [expr {($x1 + $x2) / 2.0}]
    set vn_y [expr {($y1 + $y2 + 0.05) / 2.0}]
    lassign [at $info VDD $x $y] rx1 ry1
    set supply_y [expr {$ry1 + 0.205}]
    stack $vn_x $vn_y 1 2
    stack $vn_x $supply_y 1 2
    gavel::wire m2 0.32 $vn_x $vn_y $vn_x $supply_y

    lassign [at $info VP $x $y] x1 y1 x2 y2
    gavel::paint m1 $x1 [expr {$y1 - 0.05}] $x2 $y2
    set vp_x [expr {($x1 + $x2) / 2.0}]
    set vp_y [expr {($y1 - 0.05 + $y2) / 2.0}]
    set ground_x [expr {$rx1 + 0.205}]
    set ground_y [expr {$ry1 - 0.78 - 0.205}]
    stack $vp_x $vp_y 1 2
    stack $ground_x $ground_y 1 2
    gavel::path m2 0.32 [list $vp_x $vp_y $ground_x $vp_y $ground_x $ground_y]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc block::detector {folder} {
    set name detector
    variable cuts {}

    set driver [gavel::part det_driver $folder]
    set threshold [gavel::part det_threshold $folder]
    set buffer [gavel::part det_buffer $folder]
    set rdet [gavel::part det_rdet $folder]
    set mim [gavel::part det_mim $folder]

    set inverter_ports {IN OUT VN VP VDD VSS}
    set driver_info [outline $driver $inverter_ports]
    set threshold_info [outline $threshold $inverter_ports]
    set buffer_info [outline $buffer $inverter_ports]
    set rdet_info [outline $rdet {P1 N1 P2 N2 P3 N3 VSS}]
    set mim_info [outline $mim {T1 B1 T2 B2 T3 B3 VSS}]

    gavel::start_cell $name
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------
    # The MIM array lies at the bottom, a channel of met3 tracks above it,
    # then one row of drivers, the Rdet array, and threshold and buffer
    # pairs. Paths are numbered as the resistors: 1 sense, 2 Cr_lo, 3 Cr_hi.
    set gap 1.40
    set row_y 22.0
    set track_y0 15.0
    set track_pitch 0.80
    set track_width 0.40

    lassign [dict get $driver_info bbox] dx1 dy1 dx2 dy2
    set x [expr {-$dx1}]
    set drivers {}
    for {set path 1} {$path <= 3} {incr path} {
        gavel::place $driver driver$path $x $row_y
        lappend drivers $x
        set x [expr {$x + ($dx2 - $dx1) + $gap}]
    }

    # The array's VSS frame rises between the first two drivers
    lassign [dict get $mim_info bbox] mx1 my1 mx2 my2
    lassign [centre [dict get $mim_info VSS]] vss_cx
    set mim_x [expr {[lindex $drivers 0] + $dx2 + $gap / 2.0 - $vss_cx}]
    set mim_y 0.0
    gavel::place $mim mim $mim_x $mim_y

    lassign [dict get $rdet_info bbox] rx1 ry1 rx2 ry2
    set rdet_x [expr {$x - $rx1}]
    set rdet_y [expr {$row_y + $dy1 - $ry1}]
    gavel::place_flat $rdet rdet $rdet_x $rdet_y
    set escape_x [expr {$rdet_x + $rx2 + 0.60}]
    set x [expr {$escape_x + 5 * 0.80 + 1.20}]

    # Each threshold stage sits higher than its buffer by the offset of the
    # two inverters' ports, so its output meets the buffer input on one
    # straight link
    lassign [dict get $threshold_info bbox] tx1 ty1 tx2 ty2
    lassign [dict get $buffer_info bbox] bx1 by1 bx2 by2
    set lift [expr {[lindex [dict get $buffer_info IN] 1] - [lindex [dict get $threshold_info OUT] 1]}]
    set stages {}
    for {set path 1} {$path <= 3} {incr path} {
        set tx [expr {$x - $tx1}]
        set bx [expr {$x + ($tx2 - $tx1) + $gap - $bx1}]
        gavel::place $threshold threshold$path $tx [expr {$row_y + $lift}]
        gavel::place $buffer buffer$path $bx $row_y
        lappend stages [list $tx $bx]
        set x [expr {$bx + $bx2 + $gap}]
    }
    set row_right [expr {$x - $gap}]

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # VSS bar under the row, VDD bar over it, and a strap from every ring
    set vss_y1 [expr {$row_y + $dy1 - 0.66}]
    set vss_y2 [expr {$row_y + $dy1}]
    set vdd_y1 [expr {$rdet_y + $ry2 + 0.48}]
    set vdd_y2 [expr {$vdd_y1 + 0.60}]
    gavel::paint m1 0 $vss_y1 $row_right $vss_y2
    gavel::paint m1 0 $vdd_y1 $row_right $vdd_y2

    set inverters {}
    foreach x $drivers {
        lappend inverters [list $driver_info $x $row_y]
    }
    foreach pair $stages {
        lassign $pair tx bx
        lappend inverters [list $threshold_info $tx [expr {$row_y + $lift}]]
        lappend inverters [list $buffer_info $bx $row_y]
    }
    foreach entry $inverters {
        lassign $entry info x y
        lassign [dict get $info bbox] x1 y1 x2 y2
        set left [expr {$x + $x1 + 0.18}]
        set right [expr {$x + $x2 - 0.18}]
        gavel::paint m1 $left $vss_y1 $right [expr {$y + $y1 + 0.41}]
        gavel::paint m1 $left [expr {$y + $y2 - 0.18 - 0.41}] $right $vdd_y2
        tie_starving $info $x $y
    }
    gavel::paint m1 [expr {$rdet_x + $rx1}] $vss_y1 [expr {$rdet_x + $rx2}] [expr {$rdet_y + $ry1 + 0.41}]

    # ------------------------------------------------------------------------
    # Channel tracks
    # ------------------------------------------------------------------------
    # Track 0 is VCO_IN, 1 to 3 the driver outputs, 4 to 6 the detection
    # nodes. Every connection drops on met4 from its port to its track.
    for {set index 0} {$index < 7} {incr index} {
        set track($index) [expr {$track_y0 + $index * $track_pitch}]
        set span($index) {}
    }

    foreach x $drivers path {1 2 3} {
        lassign [centre [at $driver_info IN $x $row_y]] ix iy
        drop $ix $iy 0
        lassign [centre [at $driver_info OUT $x $row_y]] ox oy
        drop $ox $oy $path
    }

    # Rdet ports leave the array on met2 in steps, so each drops on its own x
    set step 0
    foreach port {P1 N1 P2 N2 P3 N3} {
        lassign [at $rdet_info $port $rdet_x $rdet_y] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        set x [expr {$escape_x + $step * 0.80}]
        gavel::wire m2 0.30 $x1 $y [expr {$x + 0.20}] $y
        set path [string index $port 1]
        drop $x $y [expr {[string index $port 0] eq "P" ? $path : $path + 3}]
        incr step
    }

    set outputs {FB REP_LO REP_HI}
    foreach pair $stages path {1 2 3} output $outputs {
        lassign $pair tx bx
        lassign [centre [at $threshold_info IN $tx [expr {$row_y + $lift}]]] ix iy
        drop $ix $iy [expr {$path + 3}]

        # threshold output to buffer input on met3, over the met2 ties
        lassign [centre [at $threshold_info OUT $tx [expr {$row_y + $lift}]]] x1 y1
        lassign [centre [at $buffer_info IN $bx $row_y]] x2 y2
        stack $x1 $y1 2 3
        stack $x2 $y2 2 3
        gavel::wire m3 0.40 $x1 $y1 $x2 $y2

        # buffer output up over the VDD bar to its port
        lassign [centre [at $buffer_info OUT $bx $row_y]] ox oy
        stack $ox $oy 2 4
        set top [expr {$vdd_y2 + 0.80}]
        gavel::wire m4 0.40 $ox [expr {$oy + 0.20}] $ox $top
        gavel::port $output m4 [expr {$ox - 0.20}] [expr {$top - 0.40}] [expr {$ox + 0.20}] $top
    }

    # MIM top plates: Cr_lo on path 2, Cr_hi on path 3
    foreach port {T1 T2} index {5 6} {
        lassign [at $mim_info $port $mim_x $mim_y] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        gavel::wire m4 0.40 $x $y1 $x [expr {$track($index) + 0.20}]
        block::stack $x $track($index) 3 4
        lappend span($index) $x
    }

    # ------------------------------------------------------------------------
    # Self-test switch
    # ------------------------------------------------------------------------
    # The smallest NMOS that meets its on-resistance, drain on the self-test
    # top plate so its junction stays off the sense node while open
    lassign [at $mim_info T3 $mim_x $mim_y] x1 t3_low x2 t3_high
    set t3_x [expr {($x1 + $x2) / 2.0}]
    set sx [expr {$mim_x + $mx2 + 2.40}]
    set sy [expr {$vss_y1 - 0.41 - 0.40 - 1.49 - 0.40 - 0.60}]
    set switch [gavel::mos n 1.0 0.15 1 $sx $sy]
    lassign [dict get $switch extent] ex1 ey1 ex2 ey2
    set ring_box [list [expr {$ex1 - 0.40}] [expr {$ey1 - 0.40}] [expr {$ex2 + 0.40}] [expr {$ey2 + 0.40}]]
    gavel::draw_ring p {*}$ring_box 0.41 ""
    lassign $ring_box rbx1 rby1 rbx2 rby2
    gavel::paint m1 [expr {$rbx1 - 0.41}] [expr {$rby2 - 0.01}] [expr {$rbx2 + 0.41}] $vss_y2
    gavel::paint m1 $row_right $vss_y1 [expr {$rbx2 + 0.41}] $vss_y2

    # source to the sense track, drain to T3, gate out to the left
    lassign [lindex [dict get $switch source] 0] x1 y1 x2 y2
    set source_x [expr {($x1 + $x2) / 2.0}]
    set pad_y [expr {($y1 + $y2) / 2.0}]
    gavel::paint m1 [expr {$source_x - 0.16}] [expr {$pad_y - 0.16}] [expr {$source_x + 0.16}] [expr {$pad_y + 0.16}]
    stack $source_x $pad_y 1 2
    set source_out [expr {$rbx1 - 1.20}]
    gavel::wire m2 0.32 [expr {$source_x}] $pad_y $source_out $pad_y
    stack $source_out $pad_y 2 3
    gavel::wire m3 0.50 $source_out $pad_y $source_out [expr {$track(4) + 0.20}]
    lappend span(4) $source_out

    lassign [lindex [dict get $switch drain] 0] x1 y1 x2 y2
    set drain_x [expr {($x1 + $x2) / 2.0}]
    gavel::paint m1 [expr {$drain_x - 0.16}] [expr {$pad_y - 0.16}] [expr {$drain_x + 0.16}] [expr {$pad_y + 0.16}]
    stack $drain_x $pad_y 1 2
    set drain_out [expr {$rbx2 + 1.20}]
    gavel::wire m2 0.32 $drain_x $pad_y $drain_out $pad_y
    stack $drain_out $pad_y 2 4
    set t3_y [expr {$t3_high + 1.20}]
    gavel::path m4 0.40 [list $t3_x $t3_low $t3_x $t3_y $drain_out $t3_y $drain_out $pad_y]

    lassign [dict get $switch gate] gx1 gy1 gx2 gy2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    set gate_y [expr {($gy1 + $gy2) / 2.0}]
    gavel::paint m1 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.16}] [expr {$gate_x + 0.16}] [expr {$gate_y + 0.16}]
    stack $gate_x $gate_y 1 2
    set gate_out [expr {$rbx2 + 2.00}]
    gavel::wire m2 0.32 $gate_x $gate_y $gate_out $gate_y
    gavel::port SELFTEST m2 [expr {$gate_out - 0.32}] [expr {$gate_y - 0.16}] $gate_out [expr {$gate_y + 0.16}]

    # ------------------------------------------------------------------------
    # Tracks and ports
    # ------------------------------------------------------------------------
    for {set index 0} {$index < 7} {incr index} {
        set low [expr {[tcl::mathfunc::min {*}$span($index)] - 0.20}]
        set high [expr {[tcl::mathfunc::max {*}$span($index)] + 0.20}]
        if {$index == 0} {
            set low 0
        }
        gavel::wire m3 $track_width $low $track($index) $high $track($index)
    }
    set low [expr {$track(0) - $track_width / 2.0}]
    gavel::port VCO_IN m3 0 $low 0.40 [expr {$low + $track_width}]
    set sense_x [expr {$source_out}]
    gavel::port SENSE m3 [expr {$sense_x - 0.20}] [expr {$track(4) - 0.20}] [expr {$sense_x + 0.20}] [expr {$track(4) + 0.20}]

    # MIM bottom plates to VSS on met3 through the tab of the top left dummy,
    # and the array's frame up to the VSS bar
    set side [dict get [gavel::mim_array_params {*}[lindex [dict get $gavel::parts det_mim] 1]] side]
    lassign [at $mim_info VSS $mim_x $mim_y] vx1 vy1 vx2 vy2
    set tab_y [expr {$vy2 + 0.08 - $side / 2.0}]
    foreach port {B1 B2 B3} {
        lassign [at $mim_info $port $mim_x $mim_y] x1 y1 x2 y2
        gavel::paint m3 $x1 $y1 $x2 [expr {$tab_y + 0.20}]
    }
    set b_low [lindex [at $mim_info B3 $mim_x $mim_y] 0]
    gavel::paint m3 $b_low [expr {$tab_y - 0.20}] [expr {$vx1 - 0.22}] [expr {$tab_y + 0.20}]
    set vss_x [expr {($vx1 + $vx2) / 2.0}]
    gavel::paint m4 $vx1 $vy1 $vx2 [expr {$vss_y2 - 0.13}]
    stack $vss_x [expr {$vss_y2 - 0.33}] 1 4

    gavel::port VDD m1 0 $vdd_y1 0.40 $vdd_y2
    gavel::port VSS m1 0 $vss_y1 0.40 $vss_y2

    foreach cut $cuts {
        gavel::paint {*}$cut
    }
    gavel::save_cell $name $folder
    return $name
}
