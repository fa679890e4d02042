#!/usr/bin/env tclsh
# ==============================================================================
# make_cases.tcl    writes the counter bench's run cases
# ==============================================================================

# Every case is a counter run of an ideal readout with REF at 40 MHz
# (rising at 5 ns + n 25 ns, to 3755 ns), pins of 0, 50 and 100 fF from
# 2425 and 2850 ns, and codes valid 12 ps after the REF edges at 2480, 2905
# and 3330 ns for the windows of the REF edges 2030 to 2405, 2455 to 2830
# and 2880 to 3255 ns. REP_LO follows REF by 1 ns, REP_HI follows REP_LO by
# 425 ps, and FB follows REP_LO by -150, +10 and +170 ps at the three pins.
# COUNT_CLK has a period of 25 ns x 16 / 201 = 1.990050 ns, so a window's
# expected codes are 16 intervals over that period: N_sense -1.2060, 0.0804
# and 1.3668, N_span 3.4170. Each code is the nearest whole number to its
# expectation, plus the offset a case gives.

set folder [file dirname [file normalize [info script]]]
source [file join [file dirname $folder] generate.tcl]

set defaults {
    sense_ps {-150.0 10.0 170.0} sense_offset {0 0 0} span_offset {0 0 0}
    drop {} valid_shift 0.0 garble {} steps {2425.0 2850.0}
    valid {2480.0 2905.0 3330.0} drift_ps 0.0
}

# Options:
#   sense_ps      FB - REP_LO at each pin
#   sense_offset  counts added to each code's N_sense
#   span_offset   counts added to each code's N_span
#   drop          signal and REF edge (ns) whose edge is left out, pairs
#   valid_shift   time added to every code_valid edge
#   garble        signal whose line gets a broken number
#   steps         times at which the second and third pins are joined
#   valid         REF edges of the code_valid edges
#   drift_ps      REP_LO, FB and REP_HI move later by this much, evenly,
#                 over the REF edges 2455 to 2830 ns, and stay there

proc write_case {name comment args} {
    global folder defaults
    set options [dict merge $defaults $args]
    dict with options {}

    set count_period [expr {25.0 * 16 / 201}]
    set pins {0 50 100}
    set last_pairs [lmap time $valid {expr {$time - 75.0}}]

    foreach signal {ref rep_lo fb rep_hi} {
        set edges($signal) {}
    }
    for {set cycle 0} {5.0 + 25.0 * $cycle <= [lindex $valid end]} {incr cycle} {
        set ref [expr {5.0 + 25.0 * $cycle}]
        set part 0
        foreach step $steps {
            if {$ref > $step} {
                incr part
            }
        }
        set moved [expr {min(max(($ref - 2455.0) / 375.0, 0.0), 1.0) * $drift_ps / 1000.0}]
        set rep_lo [expr {$ref + 1.0 + $moved}]
        set fb [expr {$rep_lo + [lindex $sense_ps $part] / 1000.0}]
        set rep_hi [expr {$rep_lo + 0.425}]
        foreach signal {ref rep_lo fb rep_hi} {
            lappend edges($signal) [set $signal]
        }
    }
    foreach {signal at} $drop {
        set edges($signal) [generate::drop $edges($signal) $at]
    }

    # Codes from the edges of each window as drawn, before any drop
    set codes {}
    foreach time $valid last $last_pairs s_off [lrange [concat $sense_offset 0 0 0] 0 [llength $valid]-1] \
            p_off [lrange [concat $span_offset 0 0 0] 0 [llength $valid]-1] {
        set sense 0.0
        set span 0.0
        for {set index 0} {$index < 16} {incr index} {
            set ref [expr {$last - 25.0 * $index}]
            set part 0
            foreach step $steps {
                if {$ref > $step} {
                    incr part
                }
            }
            set sense [expr {$sense + [lindex $sense_ps $part] / 1000.0}]
            set span [expr {$span + 0.425}]
        }
        set n_sense [expr {round($sense / $count_period) + $s_off}]
        set n_span [expr {round($span / $count_period) + $p_off}]
        lappend codes [format %.3f [expr {$time + 0.012 + $valid_shift}]] $n_sense $n_span
    }

    set header [list "count_period [format %.9f $count_period]" "window 16" "pins $pins" "steps $steps"]
    set signals {}
    foreach signal {ref rep_lo fb rep_hi} {
        lappend signals $signal $edges($signal)
    }
    generate::write $folder/$name.txt $comment $header $signals $garble
    set handle [open $folder/$name.txt a]
    puts $handle "codes $codes"
    close $handle
}

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

write_case nearest "Every code is the nearest whole number: errors 0.2060, 0.0804 and\n0.3668 on N_sense and 0.4170 on N_span, so code_error_counts is 0.4170."

# FB at the third pin 125.622 ps after REP_LO: 16 x 0.125622 / 1.990050 =
# 1.0100 expected, and 123.134 ps gives 0.9900. Both round to 1, and the
# code of 2 lies 0.99 and 1.01 counts from them.
write_case limit_inside "N_sense at 100 fF is 2 against 1.0100 expected, 0.99 counts off." \
    sense_ps {-150.0 10.0 125.622} sense_offset {0 0 1}

write_case limit_past "N_sense at 100 fF is 2 against 0.9900 expected, 1.01 counts off." \
    sense_ps {-150.0 10.0 123.134} sense_offset {0 0 1}

write_case worst_first "N_sense at 0 fF is one count high (1.2060 off) and N_span at 100 fF\none count high (0.5830 off), so code_error_counts is 1.2060." \
    sense_offset {1 0 0} span_offset {0 0 1}

write_case worst_last "N_sense at 0 fF is one count low (0.7940 off) and N_span at 100 fF\none count low (1.4170 off), so code_error_counts is 1.4170." \
    sense_offset {-1 0 0} span_offset {0 0 -1}

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

write_case step_late "The second pin is joined at 2460 ns, inside the second window, so\nthe 50 fF pin has no whole window." \
    steps {2460.0 2850.0}

write_case valid_off_edge "Every code_valid edge lies 2 ns after its REF edge." \
    valid_shift 2.0

write_case last_window "Four windows, the second pin from 2425 ns and the third from\n3275 ns, so the 50 fF pin has two whole windows, of which the later\n(valid at 3330 ns) counts. The earlier one's N_sense is 3 counts high." \
    valid {2480.0 2905.0 3330.0 3755.0} steps {2425.0 3275.0} sense_offset {0 3 0 0}

write_case drift_inside "REP_LO moves 39.9 ps against REF over the window at 50 fF." \
    drift_ps 39.9

write_case drift_past "REP_LO moves 40.1 ps against REF over the window at 50 fF." \
    drift_ps 40.1

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

write_case missing_fb "The FB edge of the REF edge at 2105 ns (first window) is missing." \
    drop {fb 2105.0}

write_case garbled "The sixth REP_HI time has an x for its decimal point." \
    garble rep_hi
