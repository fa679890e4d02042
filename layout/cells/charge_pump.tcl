# ==============================================================================
# charge_pump.tcl    cascoded charge pump with its bias and dummy buffer
# ==============================================================================

namespace eval block::pump {
    variable pins {}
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
        0   { return [list [expr {$x + $cx}] [expr {$y + $cy}]] }
        270 { return [list [expr {$x - $cy}] [expr {$y + $cx}]] }
        default { error "charge_pump: orientation $orientation not handled" }
    }
}

# ------------------------------------------------------------------------------
# Channel pins
# ------------------------------------------------------------------------------

# A pin is met2 at x, y that a vertical takes to the net's channel track
proc block::pump::pin {net x y} {
    variable pins
    lappend pins [list $net [gavel::snap $x] [gavel::snap $y]]
}

# Checks that verticals of different nets keep their spacing where they overlap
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

proc block::pump::via2_at {x y} {
    gavel::paint m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    gavel::paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ------------------------------------------------------------------------------
# Own devices
# ------------------------------------------------------------------------------

# Draws a row of devices inside one guard ring. Each device is
# {w l fingers gate source drain}. With route up the ring's outer top edge
# lies at edge and every pin leaves upwards, with route down its outer bottom
# edge does and pins leave downwards. Sources on the ring's own supply are
# strapped to the ring on met1. Returns the outer box, the n-well included.
proc block::pump::island {type route devices x0 edge} {
    set clear 0.50
    set ring 0.41
    set slot 1.30
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set grow [expr {$type eq "p" ? 0.18 : 0.0}]
    set flip [expr {$route eq "down"}]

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

    # devices
    set straps {}
    set x [expr {$inner_x1 + $clear + 0.66}]
    foreach device $devices {
        lassign $device w l fingers gate source drain
        set drawn [gavel::mos $type $w $l $fingers $x $y0 $flip]

        # gate bar out to a via left of the device
        lassign [dict get $drawn gate] gx1 gy1 gx2 gy2
        set gy [expr {($gy1 + $gy2) / 2.0}]
        gavel::paint m1 [expr {$x - 0.66}] $gy1 $gx1 $gy2
        gavel::via_at via1 [expr {$x - 0.5}] $gy
        pin $gate [expr {$x - 0.5}] $gy

        foreach key {source drain} net [list $source $drain] {
            foreach box [dict get $drawn $key] {
                lassign $box cx1 cy1 cx2 cy2
                if {$net eq $supply} {
                    lappend straps [list $cx1 $cy1 $cx2 $cy2]
                    continue
                }
                set cx [expr {($cx1 + $cx2) / 2.0}]
                set cy [expr {$y0 + $w / 2.0}]
                gavel::via_at via1 $cx $cy
                pin $net $cx $cy
            }
        }
        set x [expr {$x + [gavel::mos_length $l $fingers] + $slot}]
    }
    set inner_x2 [expr {$x - $slot + $clear}]

    # supply straps to the ring
    foreach box $straps {
        lassign $box cx1 cy1 cx2 cy2
        if {$flip} {
            gavel::paint m1 $cx1 $cy2 $cx2 [expr {$inner_y2 + $ring / 2.0}]
        } else {
            gavel::paint m1 $cx1 [expr {$inner_y1 - $ring / 2.0}] $cx2 $cy1
        }
    }

    set outer [gavel::draw_ring [expr {$type eq "n" ? "p" : "n"}] \
        $inner_x1 $inner_y1 $inner_x2 $inner_y2 $ring ""]

    # ring to its supply track, at the far end of the channel side
    set rx [expr {$inner_x2 + $ring / 2.0}]
    set ry [expr {$flip ? $inner_y1 - $ring / 2.0 : $inner_y2 + $ring / 2.0}]
    gavel::via_at via1 $rx $ry
    pin $supply $rx $ry
    return $outer
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc block::charge_pump {folder} {
    set pump::pins {}
    set name charge_pump

    # parts and their geometry
    set parts {}
    foreach key {pump_dn_mirror pump_up_mirror pump_reference pump_buffer} {
        set cell [gavel::part $key $folder]
        dict set parts $key cell $cell
        dict set parts $key box [pump::cell_box $cell]
        dict set parts $key labels [pump::labels $folder $cell]
    }
    foreach key [dict keys $parts] {
        set $key [dict get $parts $key cell]
        set ${key}_box [dict get $parts $key box]
        set ${key}_labels [dict get $parts $key labels]
    }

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
    pump::pin ref [expr {$px + 0.15}] $py
    lassign [pump::port_at $pump_dn_mirror_labels OUT $xn $yn] px py
    pump::pin dn_out [expr {$px + 0.15}] $py
    lassign [pump::port_at $pump_dn_mirror_labels VC $xn $yn] px py
    set vx [expr {$xn + 12.2}]
    gavel::paint m2 [expr {$vx - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.15}] [expr {$py + 0.16}]
    pump::pin vcn $vx $py
    set ry [expr {$yn + $by2 - 0.205}]
    gavel::via_at via1 [expr {$xn + 2.0}] $ry
    pump::pin VSS [expr {$xn + 2.0}] $ry
    set right [expr {$xn + $bx2}]

    # Buffer pair. Its met2 lines span the pair, so each leaves by a step to
    # the left, the lower the line the further out.
    lassign $pump_buffer_box bx1 by1 bx2 by2
    set xd [expr {$right + 4.0 - $bx1}]
    set yd [expr {-$by2}]
    gavel::place $pump_buffer xbuffer $xd $yd
    set inp_y [expr {$yd + 2 * 2.0 + 3.87}]
    pump::pin VCTRL [expr {$xd + 1.0}] $inp_y
    foreach {net line_y step} [list dummy [expr {2 * 2.0 + 3.37}] 1.0 load [expr {2.0 + 2.3}] 1.6 \
            dummy [expr {2.0 + 1.8}] 2.2 tail [expr {2.0 + 1.3}] 2.8] {
        set ly [expr {$yd + $line_y}]
        set vx [expr {$xd - $step}]
        gavel::paint m2 [expr {$vx - 0.16}] [expr {$ly - 0.16}] $xd [expr {$ly + 0.16}]
        pump::pin $net $vx $ly
    }
    set ry [expr {$yd + $by2 - 0.205}]
    gavel::via_at via1 [expr {$xd + $bx2 - 1.2}] $ry
    pump::pin VSS [expr {$xd + $bx2 - 1.2}] $ry
    set right [expr {$xd + $bx2}]

    # Reference resistor, turned so that its port lines end on its top edge.
    # N1 and P2 join above that edge, which puts both resistors in series.
    # The instance is flattened in place, because Magic writes no RPM layer
    # for a res_high_po inside a subcell and extraction then finds
    # res_generic_po.
    lassign $pump_reference_box bx1 by1 bx2 by2
    set xr [expr {$right + 2.0 + $by2}]
    set yr [expr {-$bx2}]
    gavel::place $pump_reference xreference $xr $yr 270
    magic::select cell xreference
    magic::flatten -doinplace
    magic::select clear
    set top [expr {$yr + $bx2}]
    lassign [pump::port_at $pump_reference_labels P1 $xr $yr 270] px py
    pump::pin ref_top $px $top
    lassign [pump::port_at $pump_reference_labels N2 $xr $yr 270] px py
    pump::pin ref $px $top
    lassign [pump::port_at $pump_reference_labels N1 $xr $yr 270] nx -
    lassign [pump::port_at $pump_reference_labels P2 $xr $yr 270] qx -
    gavel::paint m2 [expr {min($nx, $qx) - 0.16}] [expr {$top - 0.32}] \
        [expr {max($nx, $qx) + 0.16}] [expr {$top + 0.32}]
    set ry [expr {$top - 0.205}]
    gavel::via_at via1 [expr {$xr - 5.0}] $ry
    pump::pin VSS [expr {$xr - 5.0}] $ry
    set right [expr {$xr - $by1}]

    # PMOS devices: enable and drive inverters, reference switch, off pulls,
    # UP steering switches, cascode bias and buffer load
    set outer [pump::island p up {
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
    } [expr {$right + 2.0}] 0]
    set right [lindex $outer 2]

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------
    set nets {VDD VSS UP DN EN_CP VCTRL en_bar up_bar dn_bar ref_top ref vcn vcp
        up_in sink_inner up_out dn_out dummy load tail}
    set tracks {}
    set y 1.0
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $pump::track_pitch}]
    }
    set upper [expr {$y - $pump::track_pitch + 1.0}]

    # ------------------------------------------------------------------------
    # Upper row, pins leave downwards
    # ------------------------------------------------------------------------
    # UP mirror. OUT is taken out left of IN, VC straight down.
    lassign $pump_up_mirror_box bx1 by1 bx2 by2
    set xp [expr {-$bx1 + 1.0}]
    set yp [expr {$upper - $by1}]
    gavel::place $pump_up_mirror xup $xp $yp
    lassign [pump::port_at $pump_up_mirror_labels IN $xp $yp] px py
    pump::pin up_in [expr {$px + 0.15}] $py
    lassign [pump::port_at $pump_up_mirror_labels VC $xp $yp] px py
    pump::pin vcp [expr {$px + 0.15}] $py
    lassign [pump::port_at $pump_up_mirror_labels OUT $xp $yp] px py
    set vx [expr {$xp + 12.2}]
    gavel::paint m2 [expr {$vx - 0.16}] [expr {$py - 0.16}] [expr {$px + 0.15}] [expr {$py + 0.16}]
    pump::pin up_out $vx $py
    set ry [expr {$yp + $by1 + 0.18 + 0.205}]
    gavel::via_at via1 [expr {$xp + 3.0}] $ry
    pump::pin VDD [expr {$xp + 3.0}] $ry
    set upper_right [expr {$xp + $bx2}]

    # NMOS devices: drive inverters, off pulls, DN steering switches, bias
    # sinks, the cascoded sink of the UP mirror's input and the buffer tail
    pump::island n down {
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
    } [expr {$upper_right + 2.0}] $upper

    # ------------------------------------------------------------------------
    # Verticals and tracks
    # ------------------------------------------------------------------------
    pump::check_verticals $tracks
    set spans {}
    foreach entry $pump::pins {
        lassign $entry net x y
        set ty [dict get $tracks $net]
        gavel::wire m2 $pump::vertical $x $y $x $ty
        pump::via2_at $x $ty
        dict lappend spans $net $x
    }
    foreach net $nets {
        if {![dict exists $spans $net]} {
            error "charge_pump: net $net has no pin"
        }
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
