#!/usr/bin/env tclsh
# ==============================================================================
# make_cases.tcl    writes the transfer bench's edge list cases
# ==============================================================================

# Every case is a run of an ideal loop with REF at 40 MHz (rising at 5 ns +
# n 25 ns), the enable at 100 ns, LOCK rising at 1000 ns and the sweep of
# 11 points from 48.75 to 81.25 fF, 6 cycles a point, 2 discarded. FB
# follows the internal fb by 0.1 ns, REP_LO leads FB by the sense interval
# and REP_HI follows REP_LO by the span interval. The 27 C run is linear,
# sense = 6 ps/fF (Cs - 40 fF) over a span of 250 ps, so each fF of reading
# error is 6 ps of sense interval at a point. Discarded cycles carry 9 ps
# more sense interval, which a wrong discard would read as 1.5 fF.

set folder [file dirname [file normalize [info script]]]
source [file join [file dirname $folder] generate.tcl]

set defaults {
    enable 100.0 sweep_start 1022.0 lock_ref 505.0 phase_ps 20.0
    gain 1.0 offset_ps 0.0 bump {} phase {} drop {} garble {}
    lock_rise {1000.0} lock_fall {}
}

# Options:
#   lock_ref     REF edge (ns) from which fb is within 20 ps, 1.5 ns before it
#   gain         scale of both intervals, which the ratio cancels
#   offset_ps    sense interval added at every point
#   bump         point and extra sense interval (ps), pairs
#   phase        REF edge (ns) and phase error (ps) there, pairs
#   drop         signal and REF edge (ns) whose edge is left out, pairs
#   garble       signal whose line gets a broken number
#   lock_rise    rising edges of LOCK (ns)
#   lock_fall    falling edges of LOCK (ns)
proc write_case {name comment args} {
    global folder defaults
    set options [dict merge $defaults $args]
    dict with options {}

    set points 11
    set cycles 6
    set discarded 2
    set sweep_end [expr {$sweep_start + $points * $cycles * 25.0}]
    set cs_list {}
    for {set point 0} {$point < $points} {incr point} {
        lappend cs_list [format %.2f [expr {48.75 + 3.25 * $point}]]
    }

    foreach signal {ref vco_fb rep_lo fb rep_hi} {
        set edges($signal) {}
    }
    for {set cycle 0} {5.0 + 25.0 * $cycle < $sweep_end + 25.0} {incr cycle} {
        set ref [expr {5.0 + 25.0 * $cycle}]
        set key [format %.1f $ref]
        lappend edges(ref) $ref
        if {$ref < $enable} continue

        if {[dict exists $phase $key]} {
            set error_ps [dict get $phase $key]
        } elseif {$ref >= $lock_ref} {
            set error_ps [expr {$cycle % 2 ? $phase_ps : -$phase_ps}]
        } else {
            set error_ps 1500.0
        }
        set vco_fb [expr {$ref + $error_ps / 1000.0}]
        lappend edges(vco_fb) $vco_fb

        # Sweep point and cycle of this REF edge
        set sense_ps 60.0
        if {$ref > $sweep_start && $ref < $sweep_end} {
            set index [expr {int(($ref - $sweep_start) / 25.0)}]
            set point [expr {$index / $cycles}]
            set cs [lindex $cs_list $point]
            set sense_ps [expr {6.0 * ($cs - 40.0) + $offset_ps}]
            if {[dict exists $bump $point]} {
                set sense_ps [expr {$sense_ps + [dict get $bump $point]}]
            }
            if {$index % $cycles < $discarded} {
                set sense_ps [expr {$sense_ps + 9.0}]
            }
        }
        set fb [expr {$vco_fb + 0.1}]
        set rep_lo [expr {$fb - $gain * $sense_ps / 1000.0}]
        set rep_hi [expr {$rep_lo + $gain * 0.25}]
        foreach signal {rep_lo fb rep_hi} {
            lappend edges($signal) [set $signal]
        }
    }

    foreach {signal at} $drop {
        set edges($signal) [generate::drop $edges($signal) $at]
    }

    set edges(lock_rise) $lock_rise
    set edges(lock_fall) $lock_fall
    set header [list "enable $enable" "sweep $sweep_start $cycles $discarded" "cs $cs_list" "idd_ua 150.0"]
    set signals {}
    foreach signal {ref vco_fb rep_lo fb rep_hi lock_rise lock_fall} {
        lappend signals $signal $edges($signal)
    }
    generate::write $folder/$name.txt $comment $header $signals $garble
}

# ------------------------------------------------------------------------------
# Linear runs
# ------------------------------------------------------------------------------

write_case linear "Linear 27 C run, phase errors of 20 ps from the REF edge at 505 ns,\nLOCK from 1000 ns, 0.9 us after the enable."

write_case linear_scaled "Both intervals 10 % longer and the sense interval 30 ps longer than\nin linear.txt. With the calibration of linear.txt every reading is\n5 fF high, and with its own calibration it is exact." \
    gain 1.1 offset_ps 30.0

# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

write_case phase_inside "Phase error of +99.5 ps at the third cycle of point 4 (REF edge\n1680 ns, measured) and -99.5 ps at the third cycle of point 9 (REF\nedge 2430 ns, measured)." \
    phase {1680.0 99.5 2430.0 -99.5}

write_case phase_past "Phase error of +100.5 ps at the third cycle of point 4 (REF edge\n1680 ns, measured)." \
    phase {1680.0 100.5}

write_case phase_past_lead "Phase error of -100.5 ps at the third cycle of point 9 (REF edge\n2430 ns, measured)." \
    phase {2430.0 -100.5}

write_case phase_past_discarded "Phase error of 300 ps at the first cycle of point 4 (REF edge\n1630 ns, discarded). Lock holds on every measured cycle." \
    phase {1630.0 300.0}

write_case no_fb_edge "The internal fb edge of the REF edge at 1680 ns (point 4, measured)\nis missing." \
    drop {vco_fb 1680.0}

# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

write_case lock_time_inside "LOCK from 10080 ns, 9.98 us after the enable, with the sweep from\n10122 ns." \
    sweep_start 10122.0 lock_ref 10080.0 lock_rise {10080.0}

write_case lock_time_past "LOCK from 10130 ns, 10.03 us after the enable, with the sweep from\n10172 ns." \
    sweep_start 10172.0 lock_ref 10130.0 lock_rise {10130.0}

# The sweep's first REF edge is at 1030 ns and its last measured one at
# 2655 ns
write_case flag_inside "LOCK rises at 1029.5 ns, half a nanosecond before the first REF edge\nof the sweep, 0.9295 us after the enable." \
    lock_rise {1029.5}

write_case flag_late "LOCK rises at 1030.5 ns, half a nanosecond after the first REF edge\nof the sweep." \
    lock_rise {1030.5}

write_case flag_dropped "LOCK rises at 1000 ns, falls at 1650 ns inside the sweep and rises\nagain at 1700 ns." \
    lock_rise {1000.0 1700.0} lock_fall {1650.0}

write_case flag_relock "LOCK rises at 600 ns, falls at 700 ns and rises again at 900 ns, before\nthe sweep, so the lock time is 0.8 us, from the second rise." \
    lock_rise {600.0 900.0} lock_fall {700.0}

write_case flag_fall_inside "LOCK rises at 1000 ns and falls at 2654.5 ns, half a nanosecond\nbefore the last measured REF edge of the sweep." \
    lock_rise {1000.0} lock_fall {2654.5}

write_case flag_fall_after "LOCK rises at 1000 ns and falls at 2655.5 ns, half a nanosecond after\nthe last measured REF edge of the sweep." \
    lock_rise {1000.0} lock_fall {2655.5}

write_case flag_none "LOCK never rises." \
    lock_rise {}

write_case flag_unordered "LOCK falls at 900 ns before it rises at 1000 ns." \
    lock_fall {900.0}

# ------------------------------------------------------------------------------
# Nonlinearity
# ------------------------------------------------------------------------------

write_case nonlinearity_inside "Sense interval 3.84 ps long at point 5 (65 fF), which reads\n0.64 fF high with the calibration of linear.txt." \
    bump {5 3.84}

write_case nonlinearity_past "Sense interval 3.96 ps long at point 5 (65 fF), which reads\n0.66 fF high with the calibration of linear.txt." \
    bump {5 3.96}

write_case worst_first "Sense interval 3 ps long at point 0 (0.5 fF high) and 1.8 ps short\nat point 7 (0.3 fF low), with the calibration of linear.txt." \
    bump {0 3.0 7 -1.8}

write_case worst_last "Sense interval 3 ps short at point 10 (0.5 fF low) and 1.8 ps long\nat point 3 (0.3 fF high), with the calibration of linear.txt." \
    bump {10 -3.0 3 1.8}

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

write_case missing_rep_hi "The REP_HI edge of the REF edge at 1680 ns (point 4, measured) is\nmissing." \
    drop {rep_hi 1680.0}

write_case missing_ref "The REF edge at 1680 ns (point 4) is missing." \
    drop {ref 1680.0}

write_case garbled "The sixth REP_LO time has an x for its decimal point." \
    garble rep_lo
