# ==============================================================================
# counter_figures.tcl    codes of the counter bench against the edge times
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] transfer_figures.tcl]
source [file join [file dirname [file normalize [info script]]] readout_deck.tcl]

namespace eval counter {
    variable signals {ref rep_lo fb rep_hi}

    # code_valid rises at the third REF rising edge after the REF edge of a
    # window's last pair (report Controller, section 4.2)
    variable latency 3

    # A window's codes lie within one count of its intervals only while the
    # edges hold their phase to COUNT_CLK. A range of D in REP_LO - REF over
    # the window can add up to 32 D / T_COUNT to that bound, 0.64 counts at
    # this limit, and settled windows showed 17 to 29 ps.
    variable drift_limit_ps 40.0
}

# ------------------------------------------------------------------------------
# Codes from eprint
# ------------------------------------------------------------------------------

# Reads a table that ngspice's eprint wrote of d_code_valid and the 48 code
# bits. Returns the codes as a list of {time n_sense n_span}, one for each
# rising edge of code_valid, with the codes that stand at that time.
proc counter::read_codes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [split $text \n]
    set start [lsearch -exact $lines "Time or Step"]
    if {$start < 0} {
        error "$path: no eprint table"
    }
    set names {}
    set index [expr {$start + 1}]
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] ne ""} {
        lappend names [string trim [lindex $lines $index]]
        incr index
    }
    if {$names ne [concat d_code_valid [readout_deck::code_nodes]]} {
        error "$path: the table holds [llength $names] nodes, not d_code_valid and the 48 code bits"
    }

    set codes {}
    set rows 0
    set valid 0
    for {incr index} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq ""} continue
        if {[string match "\\*\\*\\*\\**" $line]} break
        set number [expr {$index + 1}]
        if {[catch {llength $line} count] || $count != [llength $names] + 1} {
            error "$path line $number: not a time and [llength $names] values"
        }
        set time [lindex $line 0]
        if {![string is double -strict $time]} {
            error "$path line $number: '$time' is not a time"
        }
        set bits {}
        foreach value [lrange $line 1 end] {
            if {![regexp {^([01])[srz]$} $value -> bit]} {
                error "$path line $number: '$value' is not a known logic level"
            }
            lappend bits $bit
        }
        incr rows
        set now [lindex $bits 0]
        if {$now && !$valid} {
            lappend codes [list [expr {1e9 * $time}] [signed [lrange $bits 1 24]] [signed [lrange $bits 25 48]]]
        }
        set valid $now
    }
    if {$rows == 0} {
        error "$path: the eprint table has no rows"
    }
    return $codes
}

# Two's complement value of bits given most significant first
proc counter::signed {bits} {
    set value 0
    foreach bit $bits {
        set value [expr {2 * $value + $bit}]
    }
    if {[lindex $bits 0]} {
        set value [expr {$value - (1 << [llength $bits])}]
    }
    return $value
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A run holds, times in ns:
#   count_period  T            COUNT_CLK period
#   window        CYCLES       REF cycles of a window, 2^K
#   pins          FF ...       pin capacitance of each part of the run
#   steps         TIME ...     time at which each pin after the first is joined
#   ref, rep_lo, fb, rep_hi    rising edges
#   codes         TIME N_SENSE N_SPAN ...   code_valid rising edges and codes
proc counter::read_run {path} {
    variable signals
    set counts {count_period 1 window 1 pins -1 steps -1 codes -1}
    foreach signal $signals {
        dict set counts $signal -1
    }
    set run [transfer::read_keyed $path $counts [concat $signals steps]]
    if {[llength [dict get $run steps]] != [llength [dict get $run pins]] - 1} {
        error "$path: [llength [dict get $run pins]] pins need [expr {[llength [dict get $run pins]] - 1}] steps"
    }
    if {[llength [dict get $run codes]] % 3} {
        error "$path: codes come in threes of time, N_sense and N_span"
    }
    foreach {time sense span} [dict get $run codes] {
        if {![string is entier -strict $sense] || ![string is entier -strict $span]} {
            error "$path: the codes at $time ns are not whole numbers"
        }
    }
    set window [dict get $run window]
    if {![string is entier -strict $window] || $window < 1} {
        error "$path: the window must be a whole number of cycles"
    }
    if {[dict get $run count_period] <= 0} {
        error "$path: the COUNT_CLK period must be positive"
    }
    return $run
}

proc counter::write_run {path run {comment ""}} {
    variable signals
    set handle [open $path w]
    foreach line [split $comment \n] {
        puts $handle "# $line"
    }
    foreach key [concat {count_period window pins steps} $signals codes] {
        puts $handle [string trimright "$key [dict get $run $key]"]
    }
    close $handle
}

# REF edge indices of the window whose code became valid at the time
proc counter::window_cycles {run valid_time} {
    variable latency
    set ref [dict get $run ref]
    set index -1
    set best Inf
    set position 0
    foreach edge $ref {
        if {abs($edge - $valid_time) < $best} {
            set best [expr {abs($edge - $valid_time)}]
            set index $position
        }
        incr position
    }
    if {$index < 0 || $best > 1.0} {
        error "code_valid at $valid_time ns lies at no REF rising edge"
    }
    set last [expr {$index - $latency}]
    set first [expr {$last - int([dict get $run window]) + 1}]
    if {$first < 0} {
        error "the window of the code at $valid_time ns starts before the first REF edge"
    }
    return [list $first $last]
}

# Expected codes of a window, the sums of FB - REP_LO and REP_HI - REP_LO
# over its cycles in COUNT_CLK periods, and the range of REP_LO - REF over
# them in ps
proc counter::expected {run first last} {
    set ref [dict get $run ref]
    set period [expr {[lindex $ref 1] - [lindex $ref 0]}]
    set sense 0.0
    set span 0.0
    set phases {}
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $ref $index]
        lassign [transfer::cycle_edges $run $time $period] rep_lo fb rep_hi
        set sense [expr {$sense + $fb - $rep_lo}]
        set span [expr {$span + $rep_hi - $rep_lo}]
        lappend phases [expr {1000.0 * ($rep_lo - $time)}]
    }
    set count_period [dict get $run count_period]
    set drift [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
    return [list [expr {$sense / $count_period}] [expr {$span / $count_period}] $drift]
}

# For each pin, the last code whose whole window lies at that pin, with
# its expected codes; and code_error_counts, the largest difference of a
# code from its expectation. A window in which the loop still moved fails.
proc counter::figures {run} {
    variable drift_limit_ps
    set pins [dict get $run pins]
    set bounds [concat -Inf [dict get $run steps] Inf]
    set ref [dict get $run ref]
    set rows {}
    set worst 0.0
    set index 0
    foreach pin $pins {
        set from [lindex $bounds $index]
        set to [lindex $bounds $index+1]
        set found ""
        foreach {time sense span} [dict get $run codes] {
            lassign [window_cycles $run $time] first last
            if {[lindex $ref $first] > $from && [lindex $ref $last] < $to} {
                set found [list $time $sense $span $first $last]
            }
        }
        if {$found eq ""} {
            error "no whole window at the pin of $pin fF"
        }
        lassign $found time sense span first last
        lassign [expected $run $first $last] expected_sense expected_span drift
        if {$drift > $drift_limit_ps} {
            error [format "REP_LO moved %.1f ps against REF in the window at the pin of %s fF" $drift $pin]
        }
        set error [expr {max(abs($sense - $expected_sense), abs($span - $expected_span))}]
        set worst [expr {max($worst, $error)}]
        lappend rows [dict create pin_ff $pin valid_ns $time n_sense $sense n_span $span \
            expected_sense $expected_sense expected_span $expected_span drift_ps $drift error $error]
        incr index
    }
    return [dict create figures [dict create code_error_counts $worst] rows $rows]
}

proc counter::format_figures {figures} {
    format "code_error_counts = %.4f" [dict get $figures code_error_counts]
}

proc counter::code_table {rows} {
    set lines [list [format "%-7s %10s %8s %8s %14s %14s %10s %10s %8s %8s" \
        pin_ff valid_ns n_sense n_span expected_sense expected_span ratio edge_ratio drift_ps error]]
    foreach row $rows {
        dict with row {}
        set ratio -
        if {$n_span != 0} {
            set ratio [format %.4f [expr {double($n_sense) / $n_span}]]
        }
        set edge_ratio -
        if {$expected_span != 0} {
            set edge_ratio [format %.4f [expr {$expected_sense / $expected_span}]]
        }
        lappend lines [format "%-7.2f %10.3f %8d %8d %14.4f %14.4f %10s %10s %8.1f %8.4f" \
            $pin_ff $valid_ns $n_sense $n_span $expected_sense $expected_span $ratio $edge_ratio $drift_ps $error]
    }
    join $lines \n
}
