# ==============================================================================
# test_netlister.tcl    schematic netlists and the stripe order
# ==============================================================================

source $root/netlist/netlister.tcl

proc netlist_of {proc args} {
    return [netlist::$proc [gavel::${proc}_params {*}$args]]
}

proc centroid {order name} {
    set places [lsearch -all $order $name]
    return [expr {double([tcl::mathop::+ {*}$places]) / [llength $places]}]
}

# ------------------------------------------------------------------------------
# Stripe order
# ------------------------------------------------------------------------------

# Hand count: D 1 2 2 1 D puts resistor 1 at 1 and 4, resistor 2 at 2 and 3
test order_small_by_hand {
    set order [gavel::resistor_order 2 2 1]
    check {$order eq "D 1 2 2 1 D"}
    check {[centroid $order 1] == 2.5}
    check {[centroid $order 2] == 2.5}
}

test order_common_centroid {
    foreach count {2 3 4} {
        foreach segments {2 4 6 8} {
            set order [gavel::resistor_order $count $segments 2]
            set middle [expr {([llength $order] - 1) / 2.0}]
            for {set resistor 1} {$resistor <= $count} {incr resistor} {
                check {abs([centroid $order $resistor] - $middle) < 1e-9} "count $count segments $segments"
                check {[llength [lsearch -all $order $resistor]] == $segments}
            }
            check {[lrange $order 0 1] eq "D D" && [lrange $order end-1 end] eq "D D"}
        }
    }
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

test resistor_netlist_chain {
    set lines [netlist_of resistor_array -width 0.69 -length 8 -segments 4 -count 3 -dummies 1]
    check {[llength [lsearch -all $lines XR*]] == 12}
    check {[llength [lsearch -all $lines "XD* VSS VSS VSS *"]] == 2}
    check {[lsearch $lines ".subckt * P1 N1 P2 N2 P3 N3 VSS"] >= 0}
    # walk resistor 2 from P2 to N2
    set node P2
    set steps 0
    foreach line $lines {
        if {[lindex $line 1] eq $node && [string match XR* $line]} {
            check {[lindex $line 4] eq "sky130_fd_pr__res_high_po_0p69" && [lindex $line 5] eq "l=8.000"}
            set node [lindex $line 2]
            incr steps
        }
    }
    check {$node eq "N2" && $steps == 4}
}

test inverter_netlist_devices {
    set lines [netlist_of starved_inverter -wn 1 -wp 2 -l 0.15 -swn 1 -swp 2 -sl 0.5]
    check {[lsearch $lines "XMN2 nn VN VSS VSS sky130_fd_pr__nfet_01v8 w=1.000 l=0.500"] >= 0}
    check {[lsearch $lines "XMP1 OUT IN np VDD sky130_fd_pr__pfet_01v8 w=2.000 l=0.150"] >= 0}
}

test ring_netlist_probe {
    set lines [netlist_of guard_ring -type n -box {0 0 8 4}]
    check {[lsearch $lines "XM1 D G S VDD sky130_fd_pr__pfet_01v8 w=0.420 l=0.150"] >= 0}
    set lines [netlist_of guard_ring -type p -probe 0]
    check {[llength [lsearch -all $lines X*]] == 0}
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc netlister_status {args} {
    set folder [file join [pwd] build tests netlister]
    file delete -force $folder
    set code [catch {exec tclsh $::root/netlist/netlister.tcl {*}$args $folder 2>@1} output]
    return [list $code $output]
}

test netlister_missing_sweep {
    lassign [netlister_status $root/tests/cases/no_such_sweep.tcl] code output
    check {$code != 0} $output
}

test netlister_garbled_sweep {
    lassign [netlister_status $root/tests/cases/sweep_garbled.tcl] code output
    check {$code != 0 && [string match "*no netlist for primitive 'mirror'*" $output]} $output
    lassign [netlister_status $root/tests/cases/sweep_out_of_range.tcl] code output
    check {$code != 0 && [string match "*length 25 is outside*" $output]} $output
}

test netlister_sweep {
    lassign [netlister_status $root/layout/cells/sweep.tcl] code output
    check {$code == 0} $output
    source $root/layout/cells/sweep.tcl
    check {[llength [split [string trim $output] \n]] == [llength $sweep] / 2}
}

# Hand count: four 27.24 um units on T1 B1 and one 11.03 um unit on T2 B2,
# with no dummies and no VSS port
test mim_bank_netlist {
    set lines [netlist_of mim_bank -caps_ff {6000 250} -side 30]
    check {[lsearch $lines ".subckt gavel_mim_bank_c6000_250_s30 T1 B1 T2 B2"] >= 0}
    check {[llength [lsearch -all $lines "XC1_* T1 B1 sky130_fd_pr__cap_mim_m3_1 w=27.240 l=27.240"]] == 4}
    check {[llength [lsearch -all $lines "XC2_* T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.030 l=11.030"]] == 1}
    check {[llength [lsearch -all $lines X*]] == 5}
}
