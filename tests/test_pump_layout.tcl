# ==============================================================================
# test_pump_layout.tcl    channel planning of the charge pump layout
# ==============================================================================

source $root/layout/gavel/geometry.tcl
source $root/layout/cells/charge_pump.tcl

# Pins as {net x y side}, y 0 for the lower row and 10 for the upper one
proc pump_pins {entries} {
    set block::pump::pins {}
    foreach {net x side} $entries {
        block::pump::pin $net $x [expr {$side eq "lower" ? 0 : 10}] $side
    }
}

proc pump_row_of {rows net} {
    set index 0
    foreach row $rows {
        if {$net in $row} {
            return $index
        }
        incr index
    }
    error "net $net has no row"
}

# ------------------------------------------------------------------------------
# Rows of tracks
# ------------------------------------------------------------------------------

# A lower pin of one net under an upper pin of another puts the first net's
# track lower, whichever net comes first
test pump_rows_vertical_order {
    foreach nets {{a b} {b a}} {
        pump_pins {a 0 lower a 8 upper b 0.2 upper b 9 lower}
        set rows [block::pump::assign_rows $nets]
        check {[pump_row_of $rows a] < [pump_row_of $rows b]} "$nets $rows"
    }
}

# Tracks end 0.40 um past their outer pins, and tracks in one row keep the
# 0.30 um met3 spacing with 0.05 um to spare. Spans of 0 to 2 and 3.10 to 5
# leave 0.30 um between the tracks, too little to share a row, and 3.20
# leaves 0.40 um, enough
test pump_rows_sharing {
    pump_pins {a 0 lower a 2 lower b 3.10 lower b 5 lower}
    check {[llength [block::pump::assign_rows {a b}]] == 2}
    pump_pins {a 0 lower a 2 lower b 3.20 lower b 5 lower}
    check {[llength [block::pump::assign_rows {a b}]] == 1}
}

test pump_rows_loop {
    pump_pins {a 0 lower b 0.2 upper b 5 lower a 5.2 upper}
    must_fail {block::pump::assign_rows {a b}} "*form a loop*"
}

test pump_rows_net_without_pin {
    pump_pins {a 0 lower}
    must_fail {block::pump::assign_rows {a b}} "*net b has no pin*"
}

# ------------------------------------------------------------------------------
# Vertical spacing
# ------------------------------------------------------------------------------

# Two verticals of different nets from the lower row to the same height
# collide 0.40 um apart and pass 0.45 um apart, in either order
test pump_verticals_spacing {
    foreach {first second} {a b b a} {
        pump_pins [list $first 0 lower $second 0.40 lower]
        must_fail {block::pump::check_verticals {a 3 b 3}} "*collide*"
        pump_pins [list $first 0 lower $second 0.45 lower]
        block::pump::check_verticals {a 3 b 3}
    }
}

# A lower vertical up to y 3 and an upper one down to y 6 at the same x
# stand apart, and meet when the tracks swap
test pump_verticals_tracks {
    pump_pins {a 0 lower b 0 upper}
    block::pump::check_verticals {a 3 b 6}
    must_fail {block::pump::check_verticals {a 6 b 3}} "*collide*"
}

test pump_verticals_same_net {
    pump_pins {a 0 lower a 0.1 upper}
    block::pump::check_verticals {a 3}
}
