# ==============================================================================
# transfer_figures.tcl    edges, lock and readings of the transfer bench
# ==============================================================================

namespace eval transfer {
    variable signals {ref vco_fb rep_lo fb rep_hi}
    variable flag_signals {lock_rise lock_fall}
    variable lock_window_ps 100.0
    variable cs_low_ff 48.75
    variable cs_high_ff 81.25
}

# ------------------------------------------------------------------------------
# Waveforms and crossings
# ------------------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a
# dict of column name to list of values.
proc transfer::read_waveform {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$path: no samples"
    }
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path: no column names on the first line"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path line $number: [llength $line] values for [llength $names] columns"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set waveform {}
    foreach name $names column $columns {
        dict set waveform $name $column
    }
    return $waveform
}

# Crossings of the level in one direction (rising or falling), interpolated
# linearly between samples. A sample exactly on the level counts as the
# crossing.
proc transfer::crossings {times values level direction} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    if {$direction ni {rising falling}} {
        error "unknown crossing direction '$direction'"
    }
    set sign [expr {$direction eq "rising" ? 1.0 : -1.0}]
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $last_time} {
            error "time runs backwards at $time"
        }
        if {$sign * ($last_value - $level) < 0 && $sign * ($value - $level) >= 0} {
            lappend edges [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

proc transfer::rising_edges {times values level} {
    crossings $times $values $level rising
}

# First line of an ngspice log that voids the run, or "". A failed dynamic
# gmin step is followed by true gmin stepping, so of the failures only a
# failed measure counts.
proc transfer::log_trouble {log} {
    if {[regexp -line {^\s*Error.*|.*[Tt]imestep too small.*|.*could not find.*|.*aborted.*|.*meas.*failed.*} $log line]} {
        return [string trim $line]
    }
    return ""
}

# ------------------------------------------------------------------------------
# Edge lists
# ------------------------------------------------------------------------------

# Reads a file of lines "KEY VALUE ...", with # comments. counts gives the
# number of values of each key (-1 for any), and the keys in 'ordered' must
# list rising times. Every key must appear once, and every value must be a
# number. Returns a dict of key to values.
proc transfer::read_keyed {path counts ordered} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line}]} {
            error "$path line $number: not a list of values"
        }
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        if {![dict exists $counts $key]} {
            error "$path line $number: unknown key '$key'"
        }
        if {[dict exists $result $key]} {
            error "$path line $number: second '$key' line"
        }
        set count [dict get $counts $key]
        if {$count >= 0 && [llength $values] != $count} {
            error "$path line $number: '$key' takes $count values"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {$key in $ordered} {
            set last -Inf
            foreach value $values {
                if {$value <= $last} {
                    error "$path line $number: $key times not in order at $value"
                }
                set last $value
            }
        }
        dict set result $key $values
    }
    foreach key [dict keys $counts] {
        if {![dict exists $result $key]} {
            error "$path: no '$key' line"
        }
    }
    return $result
}

# An edge list holds one run, times in ns:
#   enable  TIME                      the controller's START rising edge
#   sweep   START CYCLES DISCARDED    first switch closing, REF cycles a point
#   cs      CS ...                    MEMS capacitance of each point, fF
#   idd_ua  CURRENT                   mean VDD current over the sweep
#   ref, vco_fb, rep_lo, fb, rep_hi   rising edges, vco_fb the internal fb
#   lock_rise, lock_fall              rising and falling edges of LOCK
proc transfer::read_edges {path} {
    variable signals
    variable flag_signals
    set counts {enable 1 sweep 3 cs -1 idd_ua 1}
    foreach signal [concat $signals $flag_signals] {
        dict set counts $signal -1
    }
    set run [read_keyed $path $counts [concat $signals $flag_signals]]

    # LOCK starts low after reset, so its edges alternate from a rising one
    set flag_edges {}
    foreach edge [dict get $run lock_rise] {
        lappend flag_edges [list $edge rise]
    }
    foreach edge [dict get $run lock_fall] {
        lappend flag_edges [list $edge fall]
    }
    set expected rise
    foreach entry [lsort -real -index 0 $flag_edges] {
        lassign $entry time kind
        if {$kind ne $expected} {
            error "$path: LOCK edges do not alternate from a rising one at $time ns"
        }
        set expected [expr {$kind eq "rise" ? "fall" : "rise"}]
    }

    lassign [dict get $run sweep] start cycles discarded
    if {$cycles != int($cycles) || $discarded != int($discarded) || $discarded < 0 || $cycles <= $discarded} {
        error "$path: sweep needs whole cycles with fewer discarded than cycles"
    }
    if {[llength [dict get $run cs]] < 2} {
        error "$path: the sweep needs two points or more"
    }
    return $run
}

proc transfer::write_edges {path run {comment ""}} {
    variable signals
    variable flag_signals
    set handle [open $path w]
    foreach line [split $comment \n] {
        puts $handle "# $line"
    }
    foreach key {enable sweep cs idd_ua} {
        puts $handle "$key [dict get $run $key]"
    }
    foreach signal [concat $signals $flag_signals] {
        set times {}
        foreach time [dict get $run $signal] {
            lappend times [format %.6f $time]
        }
        puts $handle "$signal $times"
    }
    close $handle
}

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

# The edge of a list nearest to a time, or "" when the list is empty
proc transfer::nearest {edges time} {
    set best ""
    foreach edge $edges {
        if {$best eq "" || abs($edge - $time) < abs($best - $time)} {
            set best $edge
        }
        if {$edge > $time} break
    }
    return $best
}

# Phase error of each REF cycle in ps, from the internal fb edges whose
# nearest REF edge is that cycle's. A cycle without such an edge has no
# error (""), and of several edges the largest error is kept. Edges more
# than half a period before the first REF edge or after the last belong to
# no recorded cycle and are left out.
proc transfer::phase_errors {ref vco_fb} {
    set errors [lrepeat [llength $ref] ""]
    if {[llength $ref] < 2} {
        error "fewer than two REF edges"
    }
    set half [expr {([lindex $ref end] - [lindex $ref 0]) / ([llength $ref] - 1) / 2.0}]
    set index 0
    foreach edge $vco_fb {
        while {$index + 1 < [llength $ref] && abs([lindex $ref $index+1] - $edge) < abs([lindex $ref $index] - $edge)} {
            incr index
        }
        set error_ps [expr {1000.0 * ($edge - [lindex $ref $index])}]
        if {abs($error_ps) > 1000.0 * $half} continue
        set kept [lindex $errors $index]
        if {$kept eq "" || abs($error_ps) > abs($kept)} {
            lset errors $index $error_ps
        }
    }
    return $errors
}

# The rising edge of LOCK after which the flag stays high up to the time
# 'to', if it rose at or before 'from', else ""
proc transfer::lock_assertion {run from to} {
    set rise ""
    foreach edge [dict get $run lock_rise] {
        if {$edge <= $from && ($rise eq "" || $edge > $rise)} {
            set rise $edge
        }
    }
    if {$rise eq ""} {
        return ""
    }
    foreach edge [dict get $run lock_fall] {
        if {$edge > $rise && $edge <= $to} {
            return ""
        }
    }
    return $rise
}

# REP_LO, FB and REP_HI edges of the REF cycle at the time, each the one
# nearest to it and within a quarter period
proc transfer::cycle_edges {run time period} {
    set edges {}
    foreach signal {rep_lo fb rep_hi} {
        set edge [nearest [dict get $run $signal] $time]
        if {$edge eq "" || abs($edge - $time) > $period / 4.0} {
            error "no $signal edge within a quarter period of REF at $time ns"
        }
        lappend edges $edge
    }
    return $edges
}

proc transfer::within_window {error_ps} {
    variable lock_window_ps
    expr {$error_ps ne "" && abs($error_ps) <= $lock_window_ps}
}

# Lock flag and phase errors, and with lock the intervals of every point
proc transfer::run_figures {run} {
    lassign [dict get $run sweep] start cycles discarded
    set cycles [expr {int($cycles)}]
    set discarded [expr {int($discarded)}]
    set ref [dict get $run ref]
    set points [llength [dict get $run cs]]

    # REF cycles of each point
    set first 0
    while {$first < [llength $ref] && [lindex $ref $first] <= $start} {
        incr first
    }
    set last [expr {$first + $points * $cycles - 1}]
    if {$last >= [llength $ref]} {
        error "REF edges end before the sweep does"
    }
    set period [expr {([lindex $ref $last] - [lindex $ref $first]) / ($last - $first)}]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set step [expr {[lindex $ref $index] - [lindex $ref $index-1]}]
        if {abs($step - $period) > 0.01 * $period} {
            error "REF edge missing or extra near [lindex $ref $index] ns"
        }
    }

    set errors [phase_errors $ref [dict get $run vco_fb]]
    set result [dict create locked 1 phase_held 1 flag_held 0 period $period points {}]

    # Lock flag: LOCK must be high from the first REF edge of the sweep to
    # its last measured one, and the lock time runs from the enable to the
    # assertion that holds so
    set rise [lock_assertion $run [lindex $ref $first] [lindex $ref $last]]
    if {$rise ne ""} {
        dict set result flag_held 1
        dict set result lock_time_us [expr {($rise - [dict get $run enable]) / 1000.0}]
    } else {
        dict set result locked 0
    }

    # Measured cycles of each point
    for {set point 0} {$point < $points} {incr point} {
        set measured {}
        set worst 0.0
        for {set cycle $discarded} {$cycle < $cycles} {incr cycle} {
            set index [expr {$first + $point * $cycles + $cycle}]
            lappend measured $index
            set error_ps [lindex $errors $index]
            if {![within_window $error_ps]} {
                dict set result locked 0
                dict set result phase_held 0
            }
            if {$error_ps eq ""} {
                set worst Inf
            } elseif {abs($error_ps) > abs($worst)} {
                set worst $error_ps
            }
        }
        dict lappend result points [dict create cs [lindex [dict get $run cs] $point] measured $measured worst_phase_ps $worst]
    }
    if {![dict get $result locked]} {
        return $result
    }

    # Signed intervals from the edges of the same VCO edge as each REF edge
    set updated {}
    foreach entry [dict get $result points] {
        set sense_sum 0.0
        set span_sum 0.0
        foreach index [dict get $entry measured] {
            lassign [cycle_edges $run [lindex $ref $index] $period] rep_lo fb rep_hi
            set sense_sum [expr {$sense_sum + 1000.0 * ($fb - $rep_lo)}]
            set span_sum [expr {$span_sum + 1000.0 * ($rep_hi - $rep_lo)}]
        }
        set count [llength [dict get $entry measured]]
        set dt_sense [expr {$sense_sum / $count}]
        set dt_span [expr {$span_sum / $count}]
        if {$dt_span == 0} {
            error "zero span interval at [dict get $entry cs] fF"
        }
        dict set entry dt_sense_ps $dt_sense
        dict set entry dt_span_ps $dt_span
        dict set entry ratio [expr {$dt_sense / $dt_span}]
        lappend updated $entry
    }
    dict set result points $updated
    return $result
}

# ------------------------------------------------------------------------------
# Calibration and figures
# ------------------------------------------------------------------------------

# Readings of one run with the two-point calibration of another, added to
# each point as reading_ff and error_ff
proc transfer::calibrate {result calibration} {
    variable cs_low_ff
    variable cs_high_ff
    set low [lindex [dict get $calibration points] 0]
    set high [lindex [dict get $calibration points] end]
    if {[dict get $low cs] != $cs_low_ff || [dict get $high cs] != $cs_high_ff} {
        error "the calibration needs the points $cs_low_ff and $cs_high_ff fF at the ends of the sweep"
    }
    set ratio_low [dict get $low ratio]
    set ratio_high [dict get $high ratio]
    if {$ratio_high == $ratio_low} {
        error "calibration ratios are equal at both ends"
    }
    set gain [expr {($cs_high_ff - $cs_low_ff) / ($ratio_high - $ratio_low)}]
    set updated {}
    foreach entry [dict get $result points] {
        set reading [expr {$cs_low_ff + ([dict get $entry ratio] - $ratio_low) * $gain}]
        dict set entry reading_ff $reading
        dict set entry error_ff [expr {$reading - [dict get $entry cs]}]
        lappend updated $entry
    }
    dict set result points $updated
    return $result
}

# Figures of a corner run and its 27 C calibration run. At 27 C both are
# the same edge list. Returns the figures and both calibrated runs.
proc transfer::figures {corner_run calibration_run} {
    if {[dict get $corner_run cs] ne [dict get $calibration_run cs]} {
        error "the two runs sweep different points"
    }
    set corner [run_figures $corner_run]
    set calibration [run_figures $calibration_run]
    set figures [dict create lock_held [expr {[dict get $corner locked] && [dict get $calibration locked]}]]

    if {[dict get $figures lock_held]} {
        set calibration [calibrate $calibration $calibration]
        set corner [calibrate $corner $calibration]
        dict set figures lock_time_us [dict get $corner lock_time_us]
        set nonlinearity 0.0
        set drift 0.0
        foreach entry [dict get $corner points] reference [dict get $calibration points] {
            set nonlinearity [expr {max($nonlinearity, abs([dict get $entry error_ff]))}]
            set drift [expr {max($drift, abs([dict get $entry reading_ff] - [dict get $reference reading_ff]))}]
        }
        dict set figures nonlinearity_ff $nonlinearity
        dict set figures temp_drift_ff $drift
    }
    dict set figures idd_ua [dict get $corner_run idd_ua]
    return [dict create figures $figures corner $corner calibration $calibration]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc transfer::format_figures {figures} {
    set lines {}
    foreach {name format} {lock_held %d lock_time_us %.4f nonlinearity_ff %.4f temp_drift_ff %.4f idd_ua %.2f} {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [format $format [dict get $figures $name]]"
        }
    }
    return [join $lines \n]
}

# Per-point table of one calibrated or uncalibrated run
proc transfer::point_table {result title} {
    set lines [list "# $title" [format "%-8s %12s %12s %10s %11s %10s %12s" \
        cs_ff dt_sense_ps dt_span_ps ratio reading_ff error_ff phase_ps]]
    foreach entry [dict get $result points] {
        set row [format "%-8.2f" [dict get $entry cs]]
        foreach {key format} {dt_sense_ps %12.3f dt_span_ps %12.3f ratio %10.6f reading_ff %11.4f error_ff %10.4f} {
            if {[dict exists $entry $key]} {
                append row " " [format $format [dict get $entry $key]]
            } else {
                append row " " [format [regsub {\.\d+f} $format s] -]
            }
        }
        set worst [dict get $entry worst_phase_ps]
        append row " " [expr {$worst eq "Inf" ? [format %12s none] : [format %12.2f $worst]}]
        lappend lines $row
    }
    return [join $lines \n]
}
