# ==============================================================================
# pfd.tcl    phase-frequency detector of kit standard cells
# ==============================================================================

namespace eval block {}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

namespace eval block::kit {
    variable prefix sky130_fd_sc_hd__

    # Row order, left to right, with the tap cells the kit needs. The DN
    # flip-flop and its output buffer are mirrored so that both flip-flop
    # outputs reach the NAND and their buffers on short wires.
    variable row {
        tap0   tapvpwrvgnd_1 0
        up     dfrtp_1       0
        up_out buf_8         0
        tap1   tapvpwrvgnd_1 0
        both   nand2_1       0
        delay  buf_2         0
        tap2   tapvpwrvgnd_1 0
        dn_out buf_8         h
        dn     dfrtp_1       h
        tap3   tapvpwrvgnd_1 0
    }
    variable width
    array set width {tapvpwrvgnd_1 0.46 dfrtp_1 9.20 nand2_1 1.38 buf_2 1.84 buf_8 5.52}

    # Pin access points in cell coordinates, each an mcon and via1 stack on
    # the pin's li, apart from RESET_B, whose via1 lands on the cell's own
    # met1 strap. The met1 pad of CLK ends 0.15 um short of the flip-flop's
    # internal met1 at x 0.55.
    variable pins
    array set pins {
        dfrtp_1,CLK      {0.240 1.440 li}
        dfrtp_1,Q        {8.965 1.530 li}
        dfrtp_1,RESET_B  {7.190 1.120 m1}
        nand2_1,A        {1.145 1.190 li}
        nand2_1,B        {0.225 1.190 li}
        nand2_1,Y        {0.685 0.680 li}
        buf_2,A          {0.230 1.190 li}
        buf_2,X          {1.145 1.870 li}
        buf_8,A          {0.235 1.190 li}
        buf_8,X          {1.940 1.995 li}
    }
}

# Via1 point of a pin of a placed kit cell, with its contacts drawn. A
# mirrored cell has its left edge at x.
proc block::kit::pin {type x name {mirrored 0}} {
    variable pins
    variable width
    lassign $pins($type,$name) px py layer
    if {$mirrored} {
        set px [expr {$width($type) - $px}]
    }
    set cx [expr {$x + $px}]
    if {$layer eq "li"} {
        gavel::via_at {mcon via1} $cx $py
    } else {
        # The pad reaches down onto the strap below, which would otherwise
        # leave a 0.04 um notch in the met1 of RESET_B
        gavel::via_at via1 $cx $py
        gavel::paint m1 [expr {$cx - 0.16}] [expr {$py - 0.20}] [expr {$cx + 0.16}] [expr {$py + 0.16}]
    }
    return [list $cx $py]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc block::pfd {folder} {
    set name pfd
    magic::addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    gavel::start_cell $name
    gavel::reset_ports

    # ------------------------------------------------------------------------
    # Row
    # ------------------------------------------------------------------------
    # A mirrored cell extends left of its origin, so it is placed by its right
    # edge
    set x 0.0
    foreach {instance type orientation} $kit::row {
        set right_edge [expr {$x + $kit::width($type)}]
        if {$orientation eq "h"} {
            gavel::place $kit::prefix$type $instance $right_edge 0.0 h
        } else {
            gavel::place $kit::prefix$type $instance $x 0.0
        }
        set at($instance) $x
        set x $right_edge
    }
    set right $x

    # Rails drawn again in the top cell, where the ports are labelled
    gavel::paint m1 0 2.48 $right 2.96
    gavel::paint m1 0 -0.24 $right 0.24

    # D tied high on li, from the pin's upper arm to the VPWR rail
    gavel::paint li [expr {$at(up) + 1.415}] 2.40 [expr {$at(up) + 1.680}] 2.70
    gavel::paint li [expr {$at(dn) + 9.20 - 1.680}] 2.40 [expr {$at(dn) + 9.20 - 1.415}] 2.70

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    set ref_pin    [kit::pin dfrtp_1 $at(up) CLK]
    set up_q       [kit::pin dfrtp_1 $at(up) Q]
    set up_reset   [kit::pin dfrtp_1 $at(up) RESET_B]
    set up_in      [kit::pin buf_8 $at(up_out) A]
    set up_pin     [kit::pin buf_8 $at(up_out) X]
    set fb_pin     [kit::pin dfrtp_1 $at(dn) CLK 1]
    set dn_q       [kit::pin dfrtp_1 $at(dn) Q 1]
    set dn_reset   [kit::pin dfrtp_1 $at(dn) RESET_B 1]
    set dn_in      [kit::pin buf_8 $at(dn_out) A 1]
    set dn_pin     [kit::pin buf_8 $at(dn_out) X 1]
    set both_up    [kit::pin nand2_1 $at(both) B]
    set both_dn    [kit::pin nand2_1 $at(both) A]
    set both_out   [kit::pin nand2_1 $at(both) Y]
    set delay_in   [kit::pin buf_2 $at(delay) A]
    set delay_out  [kit::pin buf_2 $at(delay) X]

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    # Short links stay on met2 inside the row. Risers climb on met2 to met3
    # tracks above the row: RESET_B at y 3.6, the DN flip-flop output at 4.4,
    # ports at 5.4. Links are as wide as the via pads, so no notch is left
    # where they meet.
    set link    0.32
    set wide2   0.20
    set wide3   0.30
    set reset_y 3.60
    set dn_y    4.40
    set port_y  5.40

    lassign $up_q qx qy
    lassign $both_up bx by
    gavel::path m2 $link [list $qx $qy $qx $by $bx $by]

    lassign $dn_q qx qy
    lassign $dn_in ix iy
    gavel::path m2 $link [list $qx $qy $qx $iy $ix $iy]

    lassign $both_out ox oy
    lassign $delay_in ix iy
    gavel::path m2 $link [list $ox $oy $ix $oy $ix $iy]

    foreach {point track} [list $up_reset $reset_y $delay_out $reset_y $dn_reset $reset_y \
            $both_dn $dn_y $dn_q $dn_y $ref_pin $port_y $fb_pin $port_y \
            $up_pin $port_y $dn_pin $port_y] {
        lassign $point px py
        gavel::wire m2 $wide2 $px $py $px $track
        gavel::via_at via2 $px $track
    }
    gavel::wire m3 $wide3 [lindex $up_reset 0] $reset_y [lindex $dn_reset 0] $reset_y
    gavel::wire m3 $wide3 [lindex $both_dn 0] $dn_y [lindex $dn_q 0] $dn_y

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    foreach {port point} [list REF $ref_pin FB $fb_pin UP $up_pin DN $dn_pin] {
        set px [lindex $point 0]
        gavel::pad $px $port_y
        gavel::port $port m3 [expr {$px - 0.15}] [expr {$port_y - 0.15}] [expr {$px + 0.15}] [expr {$port_y + 0.15}]
    }
    gavel::port VDD m1 0 2.48 0.46 2.96
    gavel::port VSS m1 0 -0.24 0.46 0.24

    gavel::save_cell $name $folder
    return $name
}
