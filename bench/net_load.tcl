#!/usr/bin/env tclsh
# ==============================================================================
# net_load.tcl    wiring capacitance of named nets in an extracted netlist
# ==============================================================================

# Usage: tclsh bench/net_load.tcl NETLIST NET ...
# Prints "NET = C" in fF for each net, the sum of every capacitor with one end
# on a node of the net. Magic's rc extraction splits a net NAME into nodes
# NAME__suffix, and SPICE names are case-blind, so both are matched.

proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $text -> number] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    error "value '$text' is not a number"
}

proc net_of {node nets} {
    set node [string tolower $node]
    foreach net $nets {
        if {$node eq $net || [string first ${net}__ $node] == 0} {
            return $net
        }
    }
    return ""
}

proc net_load {path nets} {
    if {![file isfile $path]} {
        error "net_load: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # continuation lines joined to their element
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set nets [lmap net $nets {string tolower $net}]
    set seen {}
    foreach net $nets {
        dict set load $net 0.0
    }
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        foreach node [lrange $line 1 end] {
            set net [net_of $node $nets]
            if {$net ne ""} {
                dict set seen $net 1
            }
        }
        if {![string match -nocase c* [lindex $line 0]]} continue
        if {[llength $line] < 4} {
            error "net_load: capacitor line '$line' has no value"
        }
        lassign $line name node1 node2 value
        set farad [spice_value $value]
        set net1 [net_of $node1 $nets]
        set net2 [net_of $node2 $nets]
        foreach net [lsort -unique [list $net1 $net2]] {
            if {$net ne ""} {
                dict set load $net [expr {[dict get $load $net] + $farad}]
            }
        }
    }
    foreach net $nets {
        if {![dict exists $seen $net]} {
            error "net_load: no node of net $net in $path"
        }
    }
    return $load
}

if {[info exists argv0] && [file tail $argv0] eq "net_load.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh bench/net_load.tcl NETLIST NET ..."
        exit 2
    }
    if {[catch {net_load [lindex $argv 0] [lrange $argv 1 end]} load]} {
        puts stderr $load
        exit 1
    }
    foreach net [lrange $argv 1 end] {
        puts [format "%s = %.3f fF" $net [expr {[dict get $load [string tolower $net]] * 1e15}]]
    }
}
