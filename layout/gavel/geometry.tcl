# ==============================================================================
# geometry.tcl    units, vias, wires, labels and ports
# ==============================================================================

namespace eval gavel {
    variable grid 0.005
    variable rules
    array set rules {
        licon       0.17
        mcon        0.17
        via1        0.26
        via2        0.28
        li_width    0.17
        m1_width    0.14
        m2_width    0.14
        m3_width    0.30
        m1_space    0.14
        m2_space    0.14
        diff_space  0.27
        tap_space   0.13
        nwell_encl  0.18
        nwell_space 1.27
    }
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

proc gavel::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc gavel::snap_up {value} {
    variable grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc gavel::check_range {proc name value low high} {
    if {![string is double -strict $value]} {
        error "$proc: $name '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        error "$proc: $name $value is outside $low to $high"
    }
}

proc gavel::check_integer {proc name value low high} {
    if {![string is integer -strict $value]} {
        error "$proc: $name '$value' is not a whole number"
    }
    check_range $proc $name $value $low $high
}

proc gavel::check_choice {proc name value choices} {
    if {$value ni $choices} {
        error "$proc: $name '$value' is not one of [join $choices {, }]"
    }
}

# Option list over its defaults, refusing names the proc does not know
proc gavel::options {proc defaults arguments} {
    array set option $defaults
    if {[llength $arguments] % 2} {
        error "$proc: option '[lindex $arguments end]' has no value"
    }
    foreach {key value} $arguments {
        if {![info exists option($key)]} {
            error "$proc: unknown option '$key'"
        }
        set option($key) $value
    }
    return [array get option]
}

# Name part for a value in um, 0.42 -> 0p42
proc gavel::tag {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [string map {. p - m} $text]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc gavel::start_cell {name} {
    if {$name in [magic::cellname list allcells]} {
        error "gavel: cell $name is drawn twice"
    }
    magic::load $name -silent
    magic::box values 0 0 0 0
}

proc gavel::save_cell {name folder} {
    variable mag_folder [file normalize $folder/mag]
    file mkdir $folder/mag $folder/gds
    magic::load $name -silent
    magic::select top cell
    magic::gds write $folder/gds/$name.gds
    magic::cellname filepath $name [file normalize $folder/mag]
    magic::save
    magic::select clear
}

# Draws a primitive of the parts table once per Magic run and returns its name
proc gavel::part {key folder} {
    variable parts
    if {![info exists parts] || ![dict exists $parts $key]} {
        error "gavel::part: no part '$key' in the parts table"
    }
    lassign [dict get $parts $key] proc options
    set name [dict get [${proc}_params {*}$options] name]
    if {$name ni [magic::cellname list allcells]} {
        $proc {*}$options -folder $folder
    }
    return $name
}

# Places an instance with its origin at x, y in um
proc gavel::place {cell instance x y {orientation 0}} {
    magic::box values 0 0 0 0
    magic::getcell $cell child 0 0 parent [snap $x]um [snap $y]um $orientation
    magic::identify $instance
    magic::select clear
}

# Box of a port label of a saved cell in um, read from its .mag, because
# Magic without a window cannot find labels of a cell other than the edit cell
proc gavel::port_box {cell name} {
    variable mag_folder
    set path [file join $mag_folder $cell.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set unit 0.01
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^[rf]label \S+ (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (.+)$} $line -> x1 y1 x2 y2 label]} {
            if {[lindex $label end] eq $name} {
                set found [list $x1 $y1 $x2 $y2]
            }
        }
    }
    if {![llength $found]} {
        error "gavel::port_box: $cell has no label $name"
    }
    set result {}
    foreach value $found {
        lappend result [expr {$value * $unit}]
    }
    return $result
}

# Centre of a port of an instance placed unrotated at x, y
proc gavel::port_at {cell name x y} {
    lassign [port_box $cell $name] x1 y1 x2 y2
    return [list [snap [expr {$x + ($x1 + $x2) / 2.0}]] [snap [expr {$y + ($y1 + $y2) / 2.0}]]]
}

# Places an instance and flattens it into the edit cell without its labels.
# Magic writes a res_high_po that sits in a subcell of a GDS without its RPM
# implant (86/20), and it then extracts as generic poly, so resistor arrays
# are flattened into the blocks.
proc gavel::place_flat {cell instance x y} {
    place $cell $instance $x $y
    magic::flatten -nolabels -doinplace $instance
}

# Bounding box of a drawn cell in um
proc gavel::cell_box {cell} {
    set edit [magic::cellname list self]
    magic::load $cell -silent
    set box [bbox]
    magic::load $edit -silent
    return $box
}

proc gavel::bbox {} {
    magic::select top cell
    set values [magic::box values]
    magic::select clear
    variable grid
    set result {}
    foreach value $values {
        lappend result [format %.3f [expr {$value * $grid}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------------------

proc gavel::area {x1 y1 x2 y2} {
    set xl [snap [expr {min($x1, $x2)}]]
    set xh [snap [expr {max($x1, $x2)}]]
    set yl [snap [expr {min($y1, $y2)}]]
    set yh [snap [expr {max($y1, $y2)}]]
    magic::box values ${xl}um ${yl}um ${xh}um ${yh}um
}

proc gavel::paint {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Ring between an outer box and the same box shrunk by width
proc gavel::ring {layer x1 y1 x2 y2 width} {
    paint $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

# Straight wire of the given width between two points on one axis
proc gavel::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-9} {
        paint $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-9} {
        paint $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        error "gavel::wire: $x1,$y1 to $x2,$y2 is not horizontal or vertical"
    }
}

# Wire through a list of corner points
proc gavel::path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {abs($y1 - $y2) < 1e-9} {
            paint $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
        } else {
            wire $layer $width $x1 [expr {min($y1, $y2) - $half}] $x1 [expr {max($y1, $y2) + $half}]
        }
    }
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# li to met1 contact filling a box, the box at least 0.17 each way
proc gavel::via_li_m1 {x1 y1 x2 y2} {
    paint li $x1 $y1 $x2 $y2
    paint mcon $x1 $y1 $x2 $y2
    paint m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
}

# met1 to met2 via filling a box, the box at least 0.26 each way
proc gavel::via_m1_m2 {x1 y1 x2 y2} {
    paint m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    paint via1 $x1 $y1 $x2 $y2
    paint m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}

# Via of the given kind centred on a point
proc gavel::via_at {kind x y} {
    if {[llength $kind] > 1} {
        foreach step $kind {
            via_at $step $x $y
        }
        return
    }
    switch -- $kind {
        mcon {
            via_li_m1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        via1 {
            via_m1_m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            paint m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            paint m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        }
        via3 {
            paint m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
            paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            paint m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        }
        default {
            error "gavel::via_at: unknown via '$kind'"
        }
    }
}

# Met3 landing of a lone via stack, tall enough for the minimum met3 area
proc gavel::pad {x y} {
    paint m3 [expr {$x - 0.165}] [expr {$y - 0.37}] [expr {$x + 0.165}] [expr {$y + 0.37}]
}

# ------------------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------------------

proc gavel::port {name layer x1 y1 x2 y2 {use signal}} {
    variable port_index
    if {![info exists port_index]} {
        set port_index 0
    }
    area $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make [incr port_index]
    magic::port use $use
    magic::port class bidirectional
}

proc gavel::reset_ports {} {
    variable port_index
    set port_index 0
}
