# ==============================================================================
# test_net_load.tcl    net capacitance of an extracted netlist
# ==============================================================================

set net_load_script $root/bench/net_load.tcl
set net_load_case   $root/tests/cases/bench/net_load.spice

proc net_load_run {args} {
    global net_load_script
    set status 0
    if {[catch {exec tclsh $net_load_script {*}$args 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $text
        }
        set status [lindex $code 2]
    }
    set run [dict create status $status text $text]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+) fF$} $line -> net value]} {
            dict set run $net $value
        }
    }
    return $run
}

# Hand sums: A = 1 + 2 + 0.5 fF over its three nodes, B = 0.5 + 4 fF with a
# continued line, and AB must not count towards A
test net_load_sums {
    set run [net_load_run $net_load_case A B]
    check {[dict get $run status] == 0} [dict get $run text]
    check {abs([dict get $run A] - 3.5) < 1e-9} [dict get $run text]
    check {abs([dict get $run B] - 4.5) < 1e-9} [dict get $run text]
}

test net_load_case_blind {
    set run [net_load_run $net_load_case b a]
    check {abs([dict get $run a] - 3.5) < 1e-9} [dict get $run text]
    check {abs([dict get $run b] - 4.5) < 1e-9} [dict get $run text]
}

test net_load_missing_net {
    set run [net_load_run $net_load_case A nothing]
    check {[dict get $run status] != 0}
    check {[string match "*no node of net nothing*" [dict get $run text]]} [dict get $run text]
}

test net_load_garbled {
    set run [net_load_run $root/tests/cases/bench/net_load_garbled.spice A]
    check {[dict get $run status] != 0}
    check {[string match "*has no value*" [dict get $run text]]} [dict get $run text]
}

test net_load_missing_file {
    set run [net_load_run $root/tests/cases/bench/no_such_netlist.spice A]
    check {[dict get $run status] != 0}
}
