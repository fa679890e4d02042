# ==============================================================================
# test_transfer.tcl    transfer bench figures on recorded edge lists
# ==============================================================================

source $root/bench/transfer_figures.tcl
source $root/tests/bench_lib.tcl

set transfer_cases $root/tests/cases/transfer

proc transfer_case {name} {
    global transfer_cases
    transfer::read_edges $transfer_cases/$name.txt
}

# Figures of a corner case against a calibration case
proc transfer_figures {corner {calibration linear}} {
    dict get [transfer::figures [transfer_case $corner] [transfer_case $calibration]] figures
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Rising through 0.9 V at 1.5 ns and 6.5 ns, falling at 3.5 and 9 ns
test transfer_crossing_ramp {
    set waveform [transfer::read_waveform $transfer_cases/crossing_ramp.txt]
    set edges [transfer::rising_edges [dict get $waveform time] [dict get $waveform v(a)] 0.9]
    check {[llength $edges] == 2} $edges
    check {[near [lindex $edges 0] 1.5e-9 1e-18]} $edges
    check {[near [lindex $edges 1] 6.5e-9 1e-18]} $edges
}

test transfer_crossing_falling {
    set waveform [transfer::read_waveform $transfer_cases/crossing_ramp.txt]
    set edges [transfer::crossings [dict get $waveform time] [dict get $waveform v(a)] 0.9 falling]
    check {[llength $edges] == 2} $edges
    check {[near [lindex $edges 0] 3.5e-9 1e-18]} $edges
    check {[near [lindex $edges 1] 9.0e-9 1e-18]} $edges
    must_fail {transfer::crossings {0 1} {0 1} 0.5 both} "*unknown crossing direction*"
}

test transfer_crossing_garbled {
    set folder [file join $root build tests transfer]
    file mkdir $folder
    set handle [open $folder/garbled_waves.txt w]
    puts $handle " time v(a)\n 0.0 0.0\n 1e-9 0.x5\n 2e-9 1.8"
    close $handle
    must_fail {transfer::read_waveform $folder/garbled_waves.txt} "*not a number*"
    set handle [open $folder/short_waves.txt w]
    puts $handle " time v(a)\n 0.0 0.0\n 1e-9"
    close $handle
    must_fail {transfer::read_waveform $folder/short_waves.txt} "*values for 2 columns*"
}

test transfer_crossing_empty {
    set folder [file join $root build tests transfer]
    file mkdir $folder
    close [open $folder/empty_waves.txt w]
    must_fail {transfer::read_waveform $folder/empty_waves.txt} "*no samples*"
    must_fail {transfer::read_waveform $folder/no_such_waves.txt} "*"
}

# ------------------------------------------------------------------------------
# Simulator log
# ------------------------------------------------------------------------------

test transfer_log_trouble {
    set settled "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    check {[transfer::log_trouble $settled] eq ""}
    foreach line {"Error: unknown subckt: xdut" "doAnalyses: TRAN:  Timestep too small; time = 1e-06" \
            "run simulation(s) aborted" "meas tran supply failed!"} {
        check {[transfer::log_trouble $settled$line\n] eq $line} $line
    }
}

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

test transfer_hand_calculation {
    set result [transfer::figures [transfer_case hand_corner] [transfer_case hand_calibration]]
    set figures [dict get $result figures]
    check {[dict get $figures lock_held] == 1} $figures
    check {[near [dict get $figures lock_time_us] 0.030]} $figures
    check {[near [dict get $figures nonlinearity_ff] 2.1125]} $figures
    check {[near [dict get $figures temp_drift_ff] 3.25]} $figures
    check {[near [dict get $figures idd_ua] 123.0]} $figures

    set expected {{50.8625 2.1125 30 250} {66.4625 1.4625 150 250} {82.7125 1.4625 275 250}}
    foreach entry [dict get $result corner points] values $expected {
        lassign $values reading error sense span
        check {[near [dict get $entry reading_ff] $reading]} $entry
        check {[near [dict get $entry error_ff] $error]} $entry
        check {[near [dict get $entry dt_sense_ps] $sense]} $entry
        check {[near [dict get $entry dt_span_ps] $span]} $entry
    }
    check {[near [dict get [lindex [dict get $result corner points] 1] worst_phase_ps] -40.0]}
    set calibration [lindex [dict get $result calibration points] 1]
    check {[near [dict get $calibration reading_ff] 63.2125]} $calibration
}

# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

# Edges 20 ns before the first REF edge and after the last belong to no
# cycle, and of two edges on one cycle the larger error is kept
test transfer_phase_errors {
    set errors [transfer::phase_errors {5.0 30.0 55.0} {-15.0 5.01 30.02 29.95 55.03 75.0}]
    check {[llength $errors] == 3} $errors
    foreach error_ps $errors expected {10.0 -50.0 30.0} {
        check {[near $error_ps $expected]} $errors
    }
    set errors [transfer::phase_errors {5.0 30.0 55.0} {30.02}]
    check {[lindex $errors 0] eq "" && [lindex $errors 2] eq ""} $errors
}

test transfer_linear {
    set figures [transfer_figures linear]
    check {[dict get $figures lock_held] == 1} $figures
    check {[near [dict get $figures lock_time_us] 0.9]} $figures
    check {[near [dict get $figures nonlinearity_ff] 0.0 1e-9]} $figures
    check {[near [dict get $figures temp_drift_ff] 0.0 1e-9]} $figures
    check {[near [dict get $figures idd_ua] 150.0]} $figures
}

test transfer_phase_inside {
    set figures [transfer_figures phase_inside]
    check {[dict get $figures lock_held] == 1} $figures
}

# Without lock only lock_held and idd_ua remain
test transfer_phase_past {
    foreach name {phase_past phase_past_lead no_fb_edge} {
        set figures [transfer_figures $name]
        check {[dict get $figures lock_held] == 0} "$name $figures"
        check {[lsort [dict keys $figures]] eq {idd_ua lock_held}} "$name $figures"
        check {[transfer::format_figures $figures] eq "lock_held = 0\nidd_ua = 150.00"} $name
    }
}

# The calibration run must hold lock as well
test transfer_phase_past_calibration {
    set figures [transfer_figures linear phase_past]
    check {[dict get $figures lock_held] == 0} $figures
}

test transfer_phase_discarded {
    set figures [transfer_figures phase_past_discarded]
    check {[dict get $figures lock_held] == 1} $figures
    check {[near [dict get $figures lock_time_us] 0.9]} $figures
}

# ------------------------------------------------------------------------------
# Lock flag
# ------------------------------------------------------------------------------

# LOCK must be high from the first REF edge of the sweep (1030 ns) to its
# last measured one (2655 ns)
test transfer_flag_first_edge {
    set inside [transfer_figures flag_inside]
    check {[dict get $inside lock_held] == 1} $inside
    check {[near [dict get $inside lock_time_us] 0.9295]} $inside
    set late [transfer_figures flag_late]
    check {[dict get $late lock_held] == 0} $late
    check {[lsort [dict keys $late]] eq {idd_ua lock_held}} $late
}

test transfer_flag_dropped {
    foreach name {flag_dropped flag_none} {
        set figures [transfer_figures $name]
        check {[dict get $figures lock_held] == 0} "$name $figures"
        check {![dict exists $figures lock_time_us]} "$name $figures"
    }
    set inside [transfer_figures flag_fall_inside]
    check {[dict get $inside lock_held] == 0} $inside
    set after [transfer_figures flag_fall_after]
    check {[dict get $after lock_held] == 1} $after
    check {[near [dict get $after lock_time_us] 0.9]} $after
}

# Of two assertions the one that holds through the sweep sets the lock time
test transfer_flag_relock {
    set figures [transfer_figures flag_relock]
    check {[dict get $figures lock_held] == 1} $figures
    check {[near [dict get $figures lock_time_us] 0.8]} $figures
}

# The flag of the 27 C run counts as well
test transfer_flag_calibration {
    set figures [transfer_figures linear flag_late]
    check {[dict get $figures lock_held] == 0} $figures
}

# The phase alone no longer makes lock: the run keeps both verdicts
test transfer_flag_and_phase {
    set result [transfer::run_figures [transfer_case flag_late]]
    check {[dict get $result phase_held] == 1 && [dict get $result flag_held] == 0} $result
    set result [transfer::run_figures [transfer_case phase_past]]
    check {[dict get $result phase_held] == 0 && [dict get $result flag_held] == 1} $result
}

test transfer_flag_unordered {
    must_fail {transfer_case flag_unordered} "*LOCK edges do not alternate*"
}

# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

test transfer_lock_time_limit {
    set limit [row_limit readout.limits lock_time max]
    set inside [transfer_figures lock_time_inside lock_time_inside]
    set past [transfer_figures lock_time_past lock_time_past]
    check {[near [dict get $inside lock_time_us] 9.98]} $inside
    check {[near [dict get $past lock_time_us] 10.03]} $past
    check {[dict get $inside lock_time_us] <= $limit}
    check {[dict get $past lock_time_us] > $limit}
}

# ------------------------------------------------------------------------------
# Calibration and nonlinearity
# ------------------------------------------------------------------------------

test transfer_nonlinearity_limit {
    set limit [row_limit readout.limits nonlinearity max]
    set inside [transfer_figures nonlinearity_inside]
    set past [transfer_figures nonlinearity_past]
    check {[near [dict get $inside nonlinearity_ff] 0.64]} $inside
    check {[near [dict get $past nonlinearity_ff] 0.66]} $past
    check {[dict get $inside nonlinearity_ff] <= $limit}
    check {[dict get $past nonlinearity_ff] > $limit}
}

test transfer_worst_either_end {
    foreach name {worst_first worst_last} {
        set figures [transfer_figures $name]
        check {[near [dict get $figures nonlinearity_ff] 0.5]} "$name $figures"
        check {[near [dict get $figures temp_drift_ff] 0.5]} "$name $figures"
    }
}

# The corner run reads with the 27 C run's calibration, never its own
test transfer_calibration_run {
    set figures [transfer_figures linear_scaled]
    check {[near [dict get $figures nonlinearity_ff] 5.0]} $figures
    check {[near [dict get $figures temp_drift_ff] 5.0]} $figures
    set own [transfer_figures linear_scaled linear_scaled]
    check {[near [dict get $own nonlinearity_ff] 0.0]} $own
    check {[near [dict get $own temp_drift_ff] 0.0]} $own
}

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

test transfer_missing_edge {
    must_fail {transfer_figures missing_rep_hi} "*no rep_hi edge*"
    must_fail {transfer_figures missing_ref} "*REF edge missing*"
}

test transfer_garbled {
    must_fail {transfer_case garbled} "*not a number*"
    set folder [file join $root build tests transfer]
    file mkdir $folder
    set handle [open $transfer_cases/linear.txt]
    set text [read $handle]
    close $handle
    set handle [open $folder/unordered_ref.txt w]
    puts $handle [string map {"ref 5.000000 30.000000" "ref 30.000000 5.000000"} $text]
    close $handle
    must_fail {transfer::read_edges $folder/unordered_ref.txt} "*ref times not in order at 5.000000*"
}

test transfer_empty {
    must_fail {transfer_case no_data} "*no 'enable' line*"
    set folder [file join $root build tests transfer]
    file mkdir $folder
    set handle [open $transfer_cases/linear.txt]
    set text [read $handle]
    close $handle
    set handle [open $folder/no_lock_lines.txt w]
    puts $handle [regsub -all -line {^lock_(rise|fall).*$} $text ""]
    close $handle
    must_fail {transfer::read_edges $folder/no_lock_lines.txt} "*no 'lock_rise' line*"
    close [open $folder/empty_edges.txt w]
    must_fail {transfer::read_edges $folder/empty_edges.txt} "*no 'enable' line*"
    must_fail {transfer_case no_such_case} "*"
}

# The driver exits non-zero without its inputs or when ngspice fails
test transfer_driver_inputs {
    check_driver_inputs $root/bench/transfer.tcl lock_held
}

# ------------------------------------------------------------------------------
# Driver on the ideal readout
# ------------------------------------------------------------------------------

# Figures printed by the driver on the ideal readout at one temperature
proc transfer_ideal_run {temp} {
    global root
    lassign [run_ideal_driver $root/bench/transfer.tcl ideal_$temp $temp] output folder
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set figures output $output
    dict set figures folder $folder
    return $figures
}

# Each closed switch must add one 3.25 fF step to SENSE and none to the
# replicas. The ideal readout holds MISS low, so the controller, whose START
# crosses at 10.05 ns, raises EN_CP at the REF edge at 1130 ns and LOCK 32
# REF cycles later, at 1930 ns plus the 1 ps delays and half the 100 ps
# output ramp, a lock time of 1.920 us. The ideal comparators bend the ratio
# by about 0.3 fF, so the steps are held to 10 %. The span of 143.70 ps was
# recorded with the bench's own step settings (143.31 ps with a 10 ps
# maximum step, reltol 1e-4 and trtol 1), against 138.6 ps for 4 kOhm ln 2
# 50 fF.
test transfer_ideal_driver {
    foreach temp {27 125} {
        set figures [transfer_ideal_run $temp]
        set folder [dict get $figures folder]
        check {[dict get $figures lock_held] == 1} $figures
        check {[near [dict get $figures lock_time_us] 1.920 0.0002]} $figures
        check {[near [dict get $figures idd_ua] 1800.0 0.01]} $figures
        check {[near [dict get $figures temp_drift_ff] 0.0]} $figures
        check {[dict get $figures nonlinearity_ff] < 0.65} $figures
        check {[file exists $folder/points.txt]}
        set labels [expr {$temp == 27 ? {corner} : {corner calibration}}]
        foreach label $labels {
            set result [transfer::run_figures [transfer::read_edges $folder/$label/edges.txt]]
            set previous ""
            foreach entry [dict get $result points] {
                check {[near [dict get $entry dt_span_ps] 143.70 0.5]} $entry
                if {$previous ne ""} {
                    set step [expr {[dict get $entry dt_sense_ps] - $previous}]
                    check {abs($step - 9.0) < 0.9} "$label step $step ps"
                }
                set previous [dict get $entry dt_sense_ps]
            }
        }
        if {$temp != 27} {
            check {[string match "*runs agree at their 27 C*" [dict get $figures output]]} $figures
        }
    }
}
