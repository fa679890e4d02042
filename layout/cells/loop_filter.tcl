# ==============================================================================
# loop_filter.tcl    zero resistor, C1 and C2 of the loop filter
# ==============================================================================

namespace eval block {}

# Vias from one metal to another at a point, a pad on every metal between.
# Cuts wait in the caller's list, so later metal cannot replace them.
proc block::filter_stack {x y from to} {
    upvar 1 cuts cuts
    set vias {via1 0.26 0.32 0.32 via2 0.28 0.40 0.74 via3 0.32 0.50 0.40}
    for {set level $from} {$level < $to} {incr level} {
        lassign [lrange $vias [expr {4 * ($level - 1)}] [expr {4 * $level - 1}]] cut size lower upper
        foreach metal [list m$level m[expr {$level + 1}]] pad [list $lower $upper] {
            set half [expr {$pad / 2.0}]
            set tall [expr {$metal eq "m3" ? 0.37 : $half}]
            gavel::paint $metal [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
        }
        set half [expr {$size / 2.0}]
        lappend cuts [list $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# R runs from VCTRL through its two halves to the C1 top plate. C2 sits on
# VCTRL, and both bottom plates on VSS.
proc block::loop_filter {folder} {
    set name loop_filter
    set cuts {}

    set bank [gavel::part filter_caps $folder]
    set resistor [gavel::part filter_resistor $folder]
    lassign [gavel::cell_box $bank] bx1 by1 bx2 by2
    lassign [gavel::cell_box $resistor] rx1 ry1 rx2 ry2
    lassign [gavel::port_box $bank B2] c2_left
    lassign [gavel::port_box $bank T2] - - - c2_top

    gavel::start_cell $name
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------
    # The resistor stands over C2, beside C1, with 1.4 um of metal3 spacing
    # kept from both plates even though it carries none
    gavel::place $bank bank 0 0
    set res_x [expr {$c2_left + 0.30 - $rx1}]
    set res_y [expr {$c2_top + 0.22 + 1.40 - $ry1}]
    gavel::place_flat $resistor resistor $res_x $res_y
    set edge [expr {$res_x + $rx2}]

    foreach port {P1 N1 P2 N2} {
        lassign [gavel::port_at $resistor $port $res_x $res_y] - y($port)
    }

    # ------------------------------------------------------------------------
    # Zero resistor
    # ------------------------------------------------------------------------
    # The two halves join in series at the cell edge
    gavel::paint m2 $edge [expr {$y(N1) - 0.15}] [expr {$edge + 0.30}] [expr {$y(P2) + 0.15}]

    # VCTRL from P1 up a metal4 column to the port, and down onto the C2 sheet
    set vctrl_x [expr {$bx2 + 0.70}]
    gavel::wire m2 0.30 [expr {$edge - 0.30}] $y(P1) [expr {$vctrl_x + 0.20}] $y(P1)
    filter_stack $vctrl_x $y(P1) 2 4
    set sheet_y [expr {$c2_top - 5.0}]
    gavel::path m4 0.40 [list [expr {$vctrl_x - 2.0}] $sheet_y $vctrl_x $sheet_y $vctrl_x [expr {$by2 - 0.20}]]
    gavel::port VCTRL m4 [expr {$vctrl_x - 0.20}] [expr {$by2 - 0.40}] [expr {$vctrl_x + 0.20}] $by2

    # N2 over the resistor and onto the C1 sheet
    set n2_x [expr {$edge + 0.80}]
    set c1_y [expr {$res_y + $ry2 + 1.50}]
    lassign [gavel::port_box $bank T1] - - c1_right
    gavel::wire m2 0.30 [expr {$edge - 0.30}] $y(N2) [expr {$n2_x + 0.20}] $y(N2)
    filter_stack $n2_x $y(N2) 2 4
    gavel::path m4 0.40 [list $n2_x $y(N2) $n2_x $c1_y [expr {$c2_left - 3.0}] $c1_y]

    # ------------------------------------------------------------------------
    # VSS
    # ------------------------------------------------------------------------
    # A metal3 bar joins both bottom plates along their feet, and runs out
    # past the VCTRL column to a metal1 strap up to the resistor's ring
    set bar_y1 [expr {$by1 - 0.80}]
    set vss_x [expr {$vctrl_x + 1.20}]
    gavel::paint m3 $bx1 $bar_y1 [expr {$vss_x + 0.37}] $by1
    filter_stack $vss_x [expr {$bar_y1 + 0.40}] 1 3
    set ring_y [expr {$res_y + $ry1 + 0.205}]
    gavel::path m1 0.41 [list $vss_x [expr {$bar_y1 + 0.40}] $vss_x $ring_y [expr {$edge - 0.41}] $ring_y]
    gavel::port VSS m3 $bx1 $bar_y1 [expr {$bx1 + 0.40}] $by1

    foreach cut $cuts {
        gavel::paint {*}$cut
    }
    gavel::save_cell $name $folder
    return $name
}
