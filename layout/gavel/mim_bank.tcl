# ==============================================================================
# mim_bank.tcl    unequal cap_mim_m3_1 capacitors from large units
# ==============================================================================

namespace eval gavel {}

# ------------------------------------------------------------------------------
# Units and groups
# ------------------------------------------------------------------------------

# Largest unit in fF whose side is at most side um
proc gavel::mim_unit_limit {side} {
    variable mim_area_ff
    variable mim_bias
    return [expr {$mim_area_ff * ($side + $mim_bias) ** 2}]
}

# Fewest equal units of at most side um for a capacitor, as units, unit side
# and grid of rows and columns, columns first so a group is no taller than wide
proc gavel::mim_bank_group {capacitance side} {
    # Start one unit below the exact count, because the side rounds to
    # 0.01 um and 9.25 fF then fits a 2 um unit
    set units [expr {max(1, int(ceil($capacitance / [mim_unit_limit $side] - 1e-9)) - 1)}]
    while {[mim_side [expr {$capacitance / $units}]] > $side} {
        incr units
    }
    set unit_side [mim_side [expr {$capacitance / $units}]]
    if {$unit_side < 2.0} {
        error "gavel::mim_bank: caps_ff $capacitance needs units of $unit_side um, under the 2 um unit"
    }
    set columns [expr {int(ceil(sqrt($units) - 1e-9))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    return [list units $units side $unit_side rows $rows columns $columns]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# The largest unit side defaults to the kit's 30 um limit of the cap_mim_m3_1
# device generator. A unit is at least 2 um, the generator's smallest.
proc gavel::mim_bank_params {args} {
    array set option [options gavel::mim_bank {-caps_ff {6000 250} -side 30 -folder build} $args]
    set proc gavel::mim_bank
    check_range $proc side $option(-side) 2.0 30.0
    if {[catch {llength $option(-caps_ff)} count]} {
        error "$proc: caps_ff '$option(-caps_ff)' is not a list"
    }
    check_integer $proc count $count 1 4
    set side [format %.2f $option(-side)]
    set caps {}
    set groups {}
    set tags {}
    foreach value $option(-caps_ff) {
        check_range $proc caps_ff $value 9.25 8000.0
        set value [format %.2f $value]
        lappend caps $value
        lappend groups [mim_bank_group $value $side]
        lappend tags [tag $value]
    }
    set name [format "gavel_mim_bank_c%s_s%s" [join $tags _] [tag $side]]
    return [list name $name caps $caps side $side count $count groups $groups \
        folder $option(-folder)]
}

# Plate outline of every group as x1 y1 x2 y2, groups left to right with
# their lowest units on one line. A plate reaches 0.14 um past its units
# and 0.60 um further down, where its port sits clear of the units.
proc gavel::mim_bank_plates {groups} {
    set edge 0.14
    set gap 1.48
    set foot 0.60
    set plates {}
    set x 0.0
    foreach group $groups {
        dict with group {}
        set width [expr {$columns * $side + ($columns - 1) * $gap}]
        set height [expr {$rows * $side + ($rows - 1) * $gap}]
        lappend plates [list [expr {$x - $edge}] [expr {-$edge - $foot}] \
            [expr {$x + $width + $edge}] [expr {$height + $edge}]]
        set x [expr {$x + $width + $gap}]
    }
    return $plates
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Each capacitor is one metal3 bottom plate under all of its units and one
# metal4 sheet over them. Units 1.48 um apart on a shared plate keep the
# plate spacing of capm.2b between their own plate outlines, and different
# plates stay 1.20 um apart.
proc gavel::mim_bank {args} {
    set params [mim_bank_params {*}$args]
    dict with params {}
    start_cell $name
    reset_ports

    set gap 1.48
    set contacts {}
    set index 0
    foreach group $groups plate [mim_bank_plates $groups] {
        incr index
        set unit_side [dict get $group side]
        set rows [dict get $group rows]
        set columns [dict get $group columns]
        set units [dict get $group units]
        lassign $plate px1 py1 px2 py2
        set x0 [expr {$px1 + 0.14}]

        # Bottom plate, units and contacts
        paint m3 {*}$plate
        set placed 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns && $placed < $units} {incr column} {
                set x1 [expr {$x0 + $column * ($unit_side + $gap)}]
                set y1 [expr {$row * ($unit_side + $gap)}]
                set x2 [expr {$x1 + $unit_side}]
                set y2 [expr {$y1 + $unit_side}]
                paint mimcap $x1 $y1 $x2 $y2
                lappend contacts [list mimcc [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] \
                    [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]]
                incr placed
            }
        }

        # Top-plate sheet over the units
        set sx1 [expr {$x0 + 0.08}]
        set sy1 0.08
        set sx2 [expr {$px2 - 0.14 - 0.08}]
        set sy2 [expr {$py2 - 0.14 - 0.08}]
        paint m4 $sx1 $sy1 $sx2 $sy2

        port T$index m4 $sx1 [expr {$sy2 - 0.40}] [expr {$sx1 + 0.40}] $sy2
        port B$index m3 $px1 $py1 [expr {$px1 + 0.40}] [expr {$py1 + 0.40}]
    }

    # Contacts last, so no later paint replaces them
    foreach contact $contacts {
        paint {*}$contact
    }

    # The layout query leaves these capacitors out of its matched sets
    magic::property unmatched mim
    save_cell $name $folder
    return $name
}
