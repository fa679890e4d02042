# ==============================================================================
# charge_pump.tcl    cascoded charge pump with its bias and dummy buffer
# ==============================================================================

namespace eval block::pump {
    variable pins {}
    variable drawing 1
    variable track_pitch 0.70
    variable vertical 0.20
    variable spacing 0.45
}

# ------------------------------------------------------------------------------
# Part geometry
# ------------------------------------------------------------------------------

# Port boxes of a saved cell in um, read from its .mag labels
proc block::pump::labels {folder cell} {
    set handle [open $folder/mag/$cell.mag]
    set text [read $handle]
    close $handle
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        error "charge_pump: $cell.mag has no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "rlabel"} continue
        lassign $line - - x1 y1 x2 y2 - name
        dict set result $name [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    return $result
}

proc block::pump::cell_box {cell} {
    magic::load $cell -silent
    return [gavel::bbox]
}

# Centre of a port of a placed part, in the parent's um
proc block::pump::port_at {labels name x y {orientation 0}} {
    if {![dict exists $labels $name]} {
        error "charge_pump: part has no port $name"
    }
    lassign [dict get $labels $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    switch -- $orientation {
        0       { return [list [expr {$x + $cx}] [expr {$y + $cy}]] }
        90      { return [list [expr {$x + $cy}] [expr {$y - $cx}]] }
        default { error "charge_pump: orientation $orientation not handled" }
    }
}

# ------------------------------------------------------------------------------
# Drawing that a planning pass can skip
# ------------------------------------------------------------------------------

# A pin is met2 at x, y that a vertical takes to the net's channel track,
# from the lower row (side lower) or the upper one
proc block::pump::pin {net x y side} {
    variable pins
    lappend pins [list $net [gavel::snap $x] [gavel::snap $y] $side]
}

proc block::pump::paint {layer x1 y1 x2 y2} {
    variable drawing
    if {$drawing} {
        gavel::paint $layer $x1 $y1 $x2 $y2
    }
}

proc block::pump::via1 {x y} {
    variable drawing
    if {$drawing} {
        gavel::via_at via1 $x $y
    }
}

proc block::pump::via2 {x y} {
    gavel::paint m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    gavel::paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc block::pump::place {cell instance x y {orientation 0}} {
    variable drawing
    if {$drawing} {
        gavel::place $cell $instance $x $y $orientation
    }
}

# ------------------------------------------------------------------------------
# Own devices
# ------------------------------------------------------------------------------

# A row of devices inside one guard ring. Each device is
# {w l fingers gate source drain}. With route up the ring's outer top edge
# lies at edge and every pin leaves upwards, with route down its outer bottom
# edge does and pins leave downwards. Sources on the ring's own supply are
# strapped to the ring on met1. Returns the outer box, the n-well included.
proc block::pump::island {type route devices x0 edge} {
    variable drawing
    set clear 0.50
    set ring 0.41
    set slot 1.30
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set grow [expr {$type eq "p" ? 0.18 : 0.0}]
    set flip [expr {$route eq "down"}]
    set side [expr {$flip ? "upper" : "lower"}]

    set wmax 0
    foreach device $devices {
        set wmax [expr {max($wmax, [lindex $device 0])}]
    }
    if {$flip} {
        set low -0.49
        set high [expr {$wmax + 0.13}]
        set y0 [expr {$edge + $grow + $ring + $clear - $low}]
    } else {
        set low -0.13
        set high [expr {$wmax + 0.49}]
        set y0 [expr {$edge - $grow - $ring - $clear - $high}]
    }
    set inner_y1 [expr {$y0 + $low - $clear}]
    set inner_y2 [expr {$y0 + $high + $clear}]
    set inner_x1 [expr {$x0 + $grow + $ring}]

    # devices, gate bars out to a via left of each device
    set straps {}
    set x [expr {$inner_x1 + $clear + 0.66}]
    foreach device $devices {
        lassign $device w l fingers gate source drain
        set gy [expr {$flip ? $y0 - 0.325 : $y0 + $w + 0.325}]
        if {$drawing} {
            set drawn [gavel::mos $type $w $l $fingers $x $y0 $flip]
            lassign [dict get $drawn gate] gx1 gy1 gx2 gy2
            gavel::paint m1 [expr {$x - 0.66}] $gy1 $gx1 $gy2
        }
        via1 [expr {$x - 0.5}] $gy
        pin $gate [expr {$x - 0.5}] $gy $side

        set pitch [expr {[gavel::snap $l] + 0.33}]
        for {set column 0} {$column <= $fingers} {incr column} {
            set net [expr {$column % 2 ? $drain : $source}]
            set cx [expr {$x + 0.145 + $column * $pitch}]
            if {$net eq $supply} {
                lappend straps [list $cx $w]
                continue
            }
            set cy [expr {$y0 + $w / 2.0}]
            via1 $cx $cy
            pin $net $cx $cy $side
        }
        set x [expr {$x + [gavel::mos_length $l $fingers] + $slot}]
    }
    set inner_x2 [expr {$x - $slot + $clear}]

    # supply straps to the ring
    foreach strap $straps {
        lassign $strap cx w
        if {$flip} {
            paint m1 [expr {$cx - 0.115}] [expr {$y0 + $w}] [expr {$cx + 0.115}] [expr {$inner_y2 + $ring / 2.0}]
        } else {
            paint m1 [expr {$cx - 0.115}] [expr {$inner_y1 - $ring / 2.0}] [expr {$cx + 0.115}] $y0
        }
    }

    set ring_type [expr {$type eq "n" ? "p" : "n"}]
    if {$drawing} {
        gavel::draw_ring $ring_type $inner_x1 $inner_y1 $inner_x2 $inner_y2 $ring ""
    }

    # ring to its supply track, at the far end of the channel side
    set rx [expr {$inner_x2 + $ring / 2.0}]
    set ry [expr {$flip ? $inner_y1 - $ring / 2.0 : $inner_y2 + $ring / 2.0}]
    via1 $rx $ry
    pin $supply $rx $ry $side
    return [list [expr {$inner_x1 - $ring - $grow}] [expr {$inner_y1 - $ring - $grow}] \
        [expr {$inner_x2 + $ring + $grow}] [expr {$inner_y2 + $ring + $grow}]]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Packs the nets' tracks into rows, left edge first. A net whose pin from the
# lower row stands within the spacing of another net's pin from the upper
# row must take a lower row than that net, or their verticals would meet.
proc block::pump::assign_rows {nets} {
    variable pins
    variable spacing
    set low {}
    set high {}
    foreach entry $pins {
        lassign $entry net x
        if {![dict exists $low $net] || $x < [dict get $low $net]} {
            dict set low $net $x
        }
        if {![dict exists $high $net] || $x > [dict get $high $net]} {
            dict set high $net $x
        }
    }
    foreach net $nets {
        if {![dict exists $low $net]} {
            error "charge_pump: net $net has no pin"
        }
        dict set below $net {}
    }
    foreach lower $pins {
        lassign $lower net1 x1 - side1
        if {$side1 ne "lower"} continue
        foreach upper $pins {
            lassign $upper net2 x2 - side2
            if {$side2 ne "upper" || $net1 eq $net2} continue
            if {abs($x1 - $x2) < $spacing - 1e-6} {
                dict lappend below $net2 $net1
            }
        }
    }

    set rows {}
    set placed {}
    set left $nets
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set waiting 0
            foreach other [dict get $below $net] {
                if {$other ni $placed} {
                    set waiting 1
                }
            }
            if {!$waiting} {
                lappend ready [list $net [dict get $low $net]]
            }
        }
        if {![llength $ready]} {
            error "charge_pump: the channel's vertical constraints form a loop among $left"
        }
        set row {}
        set end -1e9
        foreach entry [lsort -real -index 1 $ready] {
            set net [lindex $entry 0]
            if {[dict get $low $net] - 0.40 > $end + 0.40 + 0.30 + 0.05} {
                lappend row $net
                set end [dict get $high $net]
            }
        }
        lappend rows $row
        lappend placed {*}$row
        set left [lmap net $left {if {$net in $row} continue; set net}]
    }
    return $rows
}

# Verticals of different nets must keep their spacing where they overlap
proc block::pump::check_verticals {tracks} {
    variable pins
    variable spacing
    set spans {}
    foreach entry $pins {
        lassign $entry net x y
        set ty [dict get $tracks $net]
        lappend spans [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
    foreach first $spans {
        foreach second $spans {
            lassign $first net1 x1 low1 high1
            lassign $second net2 x2 low2 high2
            if {$net1 eq $net2} continue
            if {abs($x1 - $x2) < $spacing - 1e-6 && $low1 < $high2 + 0.4 && $low2 < $high1 + 0.4} {
                error "charge_pump: verticals of $net1 and $net2 at x $x1 and $x2 collide"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Upper row, pins leave downwards from its bottom edge at upper
# ------------------------------------------------------------------------------

proc block::pump::upper_row {parts upper} {
    dict with parts {}

    # UP mirror. OUT is taken out left of IN, VC straight down.
    lassign $pump_up_mirror_box bx1 by1 bx2 by2
    set xp [expr {-$bx1 + 1.0}]
    set yp [expr {$upper - $by1}]
    place $pump_up_mirror xup $xp $yp
    lassign [port_at $pump_up_mirror_labels IN $xp $yp] px py
    pin up_in [expr {$px + 0.15}] $py upper
    lassign [port_at $pump_up_mirror_labels VC $xp $yp] px py
    pin vcp [expr {$px + 0.15}] $py upper
    lassign [port_at $pump_up_mirror_labels OUT $xp $yp] px py
    set vx [expr {$xp + 12.2}]
    paint m2 [expr {$vx - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.15}] [expr {$py + 0.16}]
    pin up_out $vx $py upper
    set ry [expr {$yp + $by1 + 0.18 + 0.205}]
    via1 [expr {$xp + 3.0}] $ry
    pin VDD [expr {$xp + 3.0}] $ry upper
    set right [expr {$xp + $bx2}]

    # PMOS devices: drive inverters, reference switch, off pulls, UP
    # steering switches, cascode bias and buffer load
    set outer [island p down {
        {0.84 0.15 1 EN_CP VDD en_bar}
        {0.84 0.15 1 UP VDD up_bar}
        {0.84 0.15 1 DN VDD dn_bar}
        {1 0.5 1 en_bar VDD ref_top}
        {0.42 0.15 1 EN_CP VDD vcp}
        {0.42 0.15 1 EN_CP VDD up_in}
        {2 0.15 1 up_bar up_out VCTRL}
        {2 0.15 1 UP up_out dummy}
        {1 4 1 vcp VDD vcp}
        {1 4 1 vcp VDD vcn}
        {8 1 1 load VDD load}
        {8 1 1 load VDD dummy}
    } [expr {$right + 2.0}] $upper]
    set right [lindex $outer 2]

    # Reference resistor, turned so that its port lines end on its bottom
    # edge. N1 and P2 join below that edge, which puts both resistors in
    # series. The instance is flattened in place, because Magic writes no
    # RPM layer for a res_high_po inside a subcell and extraction then
    # finds res_generic_po.
    lassign $pump_reference_box bx1 by1 bx2 by2
    set xr [expr {$right + 2.0 - $by1}]
    set yr [expr {$upper + $bx2}]
    place $pump_reference xreference $xr $yr 90
    variable drawing
    if {$drawing} {
        magic::select cell xreference
        magic::flatten -nolabels -doinplace
        magic::select clear
    }
    set bottom $upper
    lassign [port_at $pump_reference_labels P1 $xr $yr 90] px
    pin ref_top $px $bottom upper
    lassign [port_at $pump_reference_labels N2 $xr $yr 90] px
    pin ref $px $bottom upper
    lassign [port_at $pump_reference_labels N1 $xr $yr 90] nx
    lassign [port_at $pump_reference_labels P2 $xr $yr 90] qx
    paint m2 [expr {min($nx, $qx) - 0.16}] [expr {$bottom - 0.32}] \
        [expr {max($nx, $qx) + 0.16}] [expr {$bottom + 0.32}]
    set ry [expr {$bottom + 0.205}]
    via1 [expr {$xr + 5.0}] $ry
    pin VSS [expr {$xr + 5.0}] $ry upper
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc block::charge_pump {folder} {
    set pump::pins {}
    set pump::drawing 1
    set name charge_pump

    # parts and their geometry
    set parts {}
    foreach key {pump_dn_mirror pump_up_mirror pump_reference pump_buffer} {
        set cell [gavel::part $key $folder]
        dict set parts $key $cell
        dict set parts ${key}_box [pump::cell_box $cell]
        dict set parts ${key}_labels [pump::labels $folder $cell]
    }
    dict with parts {}

    gavel::start_cell $name
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Lower row, pins leave upwards to the channel above y 0
    # ------------------------------------------------------------------------
    # DN mirror. VC is taken out left of IN, the only line that no other
    # crosses on its way up.
    lassign $pump_dn_mirror_box bx1 by1 bx2 by2
    set xn [expr {-$bx1}]
    set yn [expr {-$by2}]
    gavel::place $pump_dn_mirror xdn $xn $yn
    lassign [pump::port_at $pump_dn_mirror_labels IN $xn $yn] px py
    pump::pin ref [expr {$px + 0.15}] $py lower
    lassign [pump::port_at $pump_dn_mirror_labels OUT $xn $yn] px py
    pump::pin dn_out [expr {$px + 0.15}] $py lower
    lassign [pump::port_at $pump_dn_mirror_labels VC $xn $yn] px py
    set vx [expr {$xn + 12.2}]
    gavel::paint m2 [expr {$vx - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.15}] [expr {$py + 0.16}]
    pump::pin vcn $vx $py lower
    set ry [expr {$yn + $by2 - 0.205}]
    gavel::via_at via1 [expr {$xn + 2.0}] $ry
    pump::pin VSS [expr {$xn + 2.0}] $ry lower
    set right [expr {$xn + $bx2}]

    # Buffer pair. Its met2 lines span the pair, so each leaves by a step to
    # the left, the lower the line the further out.
    lassign $pump_buffer_box bx1 by1 bx2 by2
    set xd [expr {$right + 4.0 - $bx1}]
    set yd [expr {-$by2}]
    gavel::place $pump_buffer xbuffer $xd $yd
    pump::pin VCTRL [expr {$xd + 1.0}] [expr {$yd + 2 * 2.0 + 3.87}] lower
    foreach {net line_y step} [list dummy [expr {2 * 2.0 + 3.37}] 1.0 load [expr {2.0 + 2.3}] 1.6 \
            dummy [expr {2.0 + 1.8}] 2.2 tail [expr {2.0 + 1.3}] 2.8] {
        set ly [expr {$yd + $line_y}]
        set vx [expr {$xd - $step}]
        gavel::paint m2 [expr {$vx - 0.16}] [expr {$ly - 0.16}] $xd [expr {$ly + 0.16}]
        pump::pin $net $vx $ly lower
    }
    set ry [expr {$yd + $by2 - 0.205}]
    gavel::via_at via1 [expr {$xd + $bx2 - 1.2}] $ry
    pump::pin VSS [expr {$xd + $bx2 - 1.2}] $ry lower
    set right [expr {$xd + $bx2}]

    # NMOS devices: drive inverters, off pulls, DN steering switches, bias
    # sinks, the cascoded sink of the UP mirror's input and the buffer tail.
    # The sink is drawn as two fingers of the DN mirror's own unit, because
    # the kit's model bins give one w 8 l 8 device 5.9 % more current than
    # two w 4 l 8 units at the same gate voltage.
    pump::island n up {
        {0.42 0.15 1 EN_CP VSS en_bar}
        {0.42 0.15 1 UP VSS up_bar}
        {0.42 0.15 1 DN VSS dn_bar}
        {0.42 0.15 1 en_bar VSS ref}
        {0.42 0.15 1 en_bar VSS vcn}
        {1 0.15 1 DN dn_out VCTRL}
        {1 0.15 1 dn_bar dn_out dummy}
        {2 4 1 ref VSS vcp}
        {0.5 4 1 vcn VSS vcn}
        {2 4 1 ref VSS tail}
        {4 8 2 ref VSS sink_inner}
        {4 1 2 vcn sink_inner up_in}
    } [expr {$right + 2.0}] 0

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------
    # A planning pass of the upper row gives its pins, the rows of tracks
    # then fix the channel's height, and the row is drawn above it.
    set nets {VDD VSS UP DN EN_CP VCTRL en_bar up_bar dn_bar ref_top ref vcn vcp
        up_in sink_inner up_out dn_out dummy load tail}
    set lower_pins $pump::pins
    set pump::drawing 0
    pump::upper_row $parts 0
    set planned [lrange $pump::pins [llength $lower_pins] end]
    set rows [pump::assign_rows $nets]
    set pump::drawing 1
    set pump::pins $lower_pins

    set tracks {}
    set y 1.0
    foreach row $rows {
        foreach net $row {
            dict set tracks $net $y
        }
        set y [expr {$y + $pump::track_pitch}]
    }
    set upper [expr {$y - $pump::track_pitch + 1.0}]
    pump::upper_row $parts $upper
    set drawn [lrange $pump::pins [llength $lower_pins] end]
    if {[lmap entry $drawn {lindex $entry 1}] ne [lmap entry $planned {lindex $entry 1}]} {
        error "charge_pump: the upper row's pins moved between planning and drawing"
    }

    # ------------------------------------------------------------------------
    # Verticals, tracks and ports
    # ------------------------------------------------------------------------
    pump::check_verticals $tracks
    set spans {}
    foreach entry $pump::pins {
        lassign $entry net x y
        set ty [dict get $tracks $net]
        gavel::wire m2 $pump::vertical $x $y $x $ty
        pump::via2 $x $ty
        dict lappend spans $net $x
    }
    foreach net $nets {
        set xs [dict get $spans $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.40}]
        set ty [dict get $tracks $net]
        gavel::wire m3 0.34 $x1 $ty $x2 $ty
        if {$net in {VDD VSS UP DN EN_CP VCTRL}} {
            gavel::port $net m3 $x1 [expr {$ty - 0.15}] [expr {$x1 + 0.30}] [expr {$ty + 0.15}]
        }
    }

    gavel::save_cell $name $folder
    return $name
}
