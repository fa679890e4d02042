#!/usr/bin/env tclsh
# ==============================================================================
# make_cases.tcl    writes the layout query's small test arrays
# ==============================================================================

# Two resistors of two res_high_po segments each, stripes D 1 2 2 1 D at a
# pitch of 166 units (0.83 um), inside a p-tap ring tied to port VSS. All
# numbers are internal units of 0.005 um (magscale 1 2).

set folder [file dirname [file normalize [info script]]]

proc rect {layer x1 y1 x2 y2} {
    global paint
    lappend paint($layer) "rect $x1 $y1 $x2 $y2"
}

# Band of the given width just outside the inner box, with an optional cut
# across its left side from y to y + 1
proc band {layer x1 y1 x2 y2 inset width cut} {
    set ox1 [expr {$x1 - $inset - $width}]
    set oy1 [expr {$y1 - $inset - $width}]
    set ox2 [expr {$x2 + $inset + $width}]
    set oy2 [expr {$y2 + $inset + $width}]
    set ix1 [expr {$ox1 + $width}]
    set iy1 [expr {$oy1 + $width}]
    set ix2 [expr {$ox2 - $width}]
    set iy2 [expr {$oy2 - $width}]
    rect $layer $ox1 $oy1 $ox2 $iy1
    rect $layer $ox1 $iy2 $ox2 $oy2
    rect $layer $ix2 $iy1 $ox2 $iy2
    if {$cut eq ""} {
        rect $layer $ox1 $iy1 $ix1 $iy2
    } else {
        rect $layer $ox1 $iy1 $ix1 $cut
        rect $layer $ox1 [expr {$cut + 1}] $ix1 $iy2
    }
}

proc write_mag {name layers lines labels} {
    global folder paint
    set text [list magic "tech sky130A" "magscale 1 2" "timestamp 1700000000"]
    foreach layer $layers {
        lappend text "<< $layer >>" {*}$paint($layer)
    }
    lappend text {*}$lines "<< labels >>" {*}$labels "<< end >>"
    set handle [open $folder/$name.mag w]
    puts $handle [join $text \n]
    close $handle
}

proc write_case {name args} {
    lassign [draw_array {*}$args] lines labels
    write_mag $name {psubdiff psubdiffcont xpolycontact ppolyres locali} $lines $labels
}

# Paints one array into paint and returns its extra lines and labels
proc draw_array {args} {
    global paint
    array unset paint
    array set option {-shift 0 -cut "" -right_dummy 1 -port 1 -garble 0 -ring_port VSS
        -float_dummy 0 -longer 0 -dummy_shift 0 -ring_right 1000}
    array set option $args

    # stripes
    set pitch 166
    set width 70
    set xs {}
    for {set stripe 0} {$stripe < 6} {incr stripe} {
        lappend xs [expr {$stripe * $pitch}]
    }
    lset xs 4 [expr {[lindex $xs 4] + $option(-shift)}]
    lset xs 5 [expr {[lindex $xs 5] + $option(-dummy_shift)}]
    set stripes {0 1 2 3 4}
    if {$option(-right_dummy)} {
        lappend stripes 5
    }

    # -longer stretches both stripes of resistor 2 by that many units
    foreach stripe $stripes {
        set x [lindex $xs $stripe]
        set top [expr {168 + ($stripe in {2 3} ? $option(-longer) : 0)}]
        rect ppolyres $x 0 [expr {$x + $width}] $top
        rect xpolycontact $x -60 [expr {$x + $width}] 0
        rect xpolycontact $x $top [expr {$x + $width}] [expr {$top + 60}]
    }
    lassign $xs x0 x1 x2 x3 x4 x5

    # resistor 1 joined under the array, resistor 2 over it
    rect locali $x1 -160 [expr {$x1 + $width}] -60
    rect locali $x4 -160 [expr {$x4 + $width}] -60
    rect locali [expr {$x1 + $width}] -160 $x4 -120
    rect locali [expr {$x2 + $width}] [expr {168 + $option(-longer)}] $x3 [expr {228 + $option(-longer)}]

    # port pads
    rect locali $x1 228 [expr {$x1 + $width}] 268
    rect locali $x4 228 [expr {$x4 + $width}] 268
    rect locali $x2 -100 [expr {$x2 + $width}] -60
    rect locali $x3 -100 [expr {$x3 + $width}] -60

    # Ring around the inner box, dummies strapped to it. The right side of
    # the inner box is set by -ring_right, and a ring drawn over the right
    # dummy meets its heads without a strap.
    set right $option(-ring_right)
    set inner [list -100 -260 $right 368]
    band psubdiff {*}$inner 0 24 $option(-cut)
    band psubdiffcont {*}$inner 24 34 $option(-cut)
    band psubdiff {*}$inner 58 24 $option(-cut)
    band locali {*}$inner 0 24 ""
    band locali {*}$inner 58 24 ""
    if {$option(-float_dummy)} {
        rect locali -30 -60 $x0 228
    } else {
        rect locali -100 -60 $x0 0
        rect locali -100 168 $x0 228
    }
    if {$option(-right_dummy) && $x5 + $width < $right} {
        rect locali [expr {$x5 + $width}] -60 $right 0
        rect locali [expr {$x5 + $width}] 168 $right 228
    }

    set lines {}
    if {$option(-garble)} {
        lappend lines "rect 0 0 seventy 168"
    }
    set labels {}
    set number 0
    foreach {label x1 y1 x2 y2} [list \
            P1 $x1 228 [expr {$x1 + $width}] 268 \
            N1 $x4 228 [expr {$x4 + $width}] 268 \
            P2 $x2 -100 [expr {$x2 + $width}] -60 \
            N2 $x3 -100 [expr {$x3 + $width}] -60 \
            $option(-ring_port) -182 -342 -158 -318] {
        lappend labels "rlabel locali $x1 $y1 $x2 $y2 0 $label"
        if {$label ne "VSS" || $option(-port)} {
            lappend labels "port [incr number] nsew signal bidirectional"
        }
    }
    return [list $lines $labels]
}

# One PMOS of w 0.42 um and l 0.15 um in an n-tap ring 0.8 um wide around
# the inner box 0 0 8 4 um, with ports G, D, S and the ring's port. The
# n-well passes the ring's outer edge by -well units, and by -well_right on
# the right.
proc write_probe {name args} {
    global paint
    array unset paint
    array set option {-port VDD -well 36 -well_right 36}
    array set option $args

    # device, tiled as Magic writes it
    rect pmos 182 120 212 204
    foreach {x1 y1 x2 y2} {120 192 182 204  120 132 132 192  166 132 182 192  120 120 182 132
            212 192 274 204  212 132 228 192  262 132 274 192  212 120 274 132} {
        rect pdiff $x1 $y1 $x2 $y2
    }
    rect pdiffc 132 132 166 192
    rect pdiffc 228 132 262 192
    foreach {x1 y1 x2 y2} {164 286 230 302  164 252 180 286  214 252 230 286  164 236 230 252
            182 204 212 236  182 94 212 120} {
        rect poly $x1 $y1 $x2 $y2
    }
    rect polycont 180 252 214 286
    foreach {x1 y1 x2 y2} {164 252 180 286  214 252 230 286  132 192 166 208  132 116 166 132
            228 192 262 208  228 116 262 132} {
        rect locali $x1 $y1 $x2 $y2
    }

    # ring and well
    set inner {0 0 1600 800}
    band nsubdiff {*}$inner 0 63 ""
    band nsubdiffcont {*}$inner 63 34 ""
    band nsubdiff {*}$inner 97 63 ""
    band locali {*}$inner 0 63 ""
    band locali {*}$inner 97 63 ""
    set grow $option(-well)
    rect nwell [expr {-160 - $grow}] [expr {-160 - $grow}] [expr {1760 + $option(-well_right)}] \
        [expr {960 + $grow}]

    set labels {}
    set number 0
    foreach {label x1 y1 x2 y2} [list G 164 252 180 286 D 228 192 262 208 S 132 192 166 208 \
            $option(-port) -160 -160 -97 -97] {
        lappend labels "rlabel locali $x1 $y1 $x2 $y2 0 $label" \
            "port [incr number] nsew signal bidirectional"
    }
    write_mag $name {nwell pmos pdiff pdiffc nsubdiff nsubdiffcont poly polycont locali} {} $labels
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Two instances of a query array part side by side, the second turned half
# a turn, a kit inverter beside them and an array of the block's own paint
# under them. The rings are strapped on locali and VSS is labelled on the
# first part's ring. Own array ends are ports P1 to N2, like the real
# blocks' arrays whose ends run to other devices. A part turned half a turn
# about (2300, 108) covers the same box as one moved right by 1400 units.
proc write_block {name args} {
    global folder paint
    array set option {-left query_array -right query_array -own_shift 0 -strap 1 -kit 1
        -missing 0}
    array set option $args

    lassign [draw_array -shift $option(-own_shift)] - own_labels
    set dy -1000
    foreach layer [array names paint] {
        set moved {}
        foreach line $paint($layer) {
            lassign $line - x1 y1 x2 y2
            lappend moved "rect $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]"
        }
        set paint($layer) $moved
    }
    set labels {}
    set number 0
    foreach line $own_labels {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x1 y1 x2 y2 rotation label
            if {$label eq "VSS"} continue
            lappend labels "rlabel $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] 0 $label" \
                "port [incr number] nsew signal bidirectional"
        }
    }

    # straps between the rings and the VSS port
    rect locali 500 -574 540 -318
    if {$option(-strap)} {
        rect locali 1058 0 1242 40
    }
    rect locali -182 -342 -158 -318
    lappend labels "rlabel locali -182 -342 -158 -318 0 VSS" "port [incr number] nsew signal bidirectional"

    set uses {}
    foreach {cell instance transform box} [list \
            $option(-left) left {1 0 0 0 1 0} {-182 -342 1082 450} \
            $option(-right) right {-1 0 2300 0 -1 108} {-182 -342 1082 450}] {
        lappend uses "use $cell $instance" "timestamp 1700000000" "transform $transform" "box $box"
    }
    if {$option(-kit)} {
        lappend uses "use sky130_fd_sc_hd__inv_1 gate" "timestamp 1700000000" \
            "transform 1 0 2700 0 1 0" "box -38 -48 314 592"
    }
    if {$option(-missing)} {
        lappend uses "use query_nothing nothing" "timestamp 1700000000" \
            "transform 1 0 3200 0 1 0" "box 0 0 100 100"
    }
    write_mag $name {psubdiff psubdiffcont xpolycontact ppolyres locali} $uses $labels
}

# A block that holds a whole block case as its one instance, with VSS on
# a pad of its own over the inner block's pad
proc write_nested {name inner} {
    global paint
    array unset paint
    rect locali -182 -342 -158 -318
    set uses [list "use $inner inner" "timestamp 1700000000" "transform 1 0 0 0 1 0" \
        "box -182 -1342 2482 592"]
    write_mag $name locali $uses [list "rlabel locali -182 -342 -158 -318 0 VSS" \
        "port 1 nsew signal bidirectional"]
}

write_case query_array
write_case query_array_shift1 -shift 1
write_case query_array_shift2 -shift 2
write_case query_array_gap -cut 50
write_case query_array_no_dummy -right_dummy 0
write_case query_array_loose_ring -port 0
write_case query_array_garbled -garble 1
write_case query_array_float_dummy -float_dummy 1
write_case query_array_ring_vdd -ring_port VDD
write_case query_array_longer -longer 1
write_case query_array_far_dummy -dummy_shift 1
write_case query_array_ring_touch -ring_right 900
write_case query_array_ring_over -ring_right 899
write_probe query_probe
write_probe query_probe_vss -port VSS
write_probe query_probe_well_out -well_right 37
write_block query_block
write_block query_block_part_fault -right query_array_shift2
write_block query_block_own_shift1 -own_shift 1
write_block query_block_own_fault -own_shift 2
write_block query_block_unstrapped -strap 0
write_block query_block_missing -missing 1
write_nested query_block_nested query_block
