# ==============================================================================
# test_counter.tcl    counter bench figures, window rule and driver
# ==============================================================================

source $root/bench/counter_figures.tcl
source $root/bench/transfer_figures.tcl
source $root/tests/bench_lib.tcl

set counter_cases $root/tests/cases/counter

proc counter_case {name} {
    global counter_cases
    counter::read_run $counter_cases/$name.txt
}

proc counter_error {name} {
    dict get [counter::figures [counter_case $name]] figures code_error_counts
}

proc counter_near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Codes from eprint
# ------------------------------------------------------------------------------

test counter_signed {
    check {[counter::signed {1 1 1}] == -1}
    check {[counter::signed {0 1 1}] == 3}
    check {[counter::signed {1 0 0}] == -4}
    check {[counter::signed {0 0 0}] == 0}
}

test counter_read_codes {
    set codes [counter::read_codes $counter_cases/eprint_ideal.txt]
    check {[llength $codes] == 3} $codes
    foreach code $codes expected {{2480.039 -1 1} {2905.027 0 1} {3330.041 1 1}} {
        lassign $code time sense span
        lassign $expected want_time want_sense want_span
        check {abs($time - $want_time) < 0.001 && $sense == $want_sense && $span == $want_span} $codes
    }
}

test counter_read_codes_broken {
    must_fail {counter::read_codes $counter_cases/eprint_unknown.txt} "*not a known logic level*"
    must_fail {counter::read_codes $counter_cases/eprint_missing_node.txt} "*not d_code_valid and the 48 code bits*"
    must_fail {counter::read_codes $counter_cases/eprint_no_rows.txt} "*has no rows*"
    must_fail {counter::read_codes $counter_cases/eprint_short_row.txt} "*not a time and 49 values*"
    must_fail {counter::read_codes $counter_cases/eprint_bad_time.txt} "*is not a time*"
    set folder [file join $root build tests counter]
    file mkdir $folder
    close [open $folder/empty_codes.txt w]
    must_fail {counter::read_codes $folder/empty_codes.txt} "*no eprint table*"
    must_fail {counter::read_codes $folder/no_such_codes.txt} "*"
}

# ------------------------------------------------------------------------------
# Figures on recorded runs
# ------------------------------------------------------------------------------

test counter_nearest {
    set result [counter::figures [counter_case nearest]]
    check {[counter_near [dict get $result figures code_error_counts] 0.4170]} $result
    foreach row [dict get $result rows] sense {-1.2060 0.0804 1.3668} {
        check {[counter_near [dict get $row expected_sense] $sense]} $row
        check {[counter_near [dict get $row expected_span] 3.4170]} $row
    }
}

test counter_limit {
    set limit [row_limit readout code_error max]
    set inside [counter_error limit_inside]
    set past [counter_error limit_past]
    check {[counter_near $inside 0.99]} $inside
    check {[counter_near $past 1.01]} $past
    check {$inside <= $limit && $past > $limit} "$inside $past $limit"
}

test counter_worst_either_end {
    check {[counter_near [counter_error worst_first] 1.2060]}
    check {[counter_near [counter_error worst_last] 1.4170]}
}

test counter_last_window {
    set result [counter::figures [counter_case last_window]]
    set row [lindex [dict get $result rows] 1]
    check {abs([dict get $row valid_ns] - 3330.012) < 0.001} $row
    check {[counter_near [dict get $result figures code_error_counts] 0.4170]} $result
}

test counter_drift_limit {
    set result [counter::figures [counter_case drift_inside]]
    check {[counter_near [dict get [lindex [dict get $result rows] 1] drift_ps] 39.9 0.01]} $result
    must_fail {counter_error drift_past} "*REP_LO moved 40.1 ps against REF in the window at the pin of 50 fF*"
}

test counter_windows {
    must_fail {counter_error step_late} "*no whole window at the pin of 50 fF*"
    must_fail {counter_error valid_off_edge} "*lies at no REF rising edge*"
}

test counter_broken {
    must_fail {counter_error missing_fb} "*no fb edge within a quarter period of REF at 2105.0*"
    must_fail {counter_case garbled} "*not a number*"
    set folder [file join $root build tests counter]
    file mkdir $folder
    close [open $folder/empty_run.txt w]
    must_fail {counter::read_run $folder/empty_run.txt} "*no 'count_period' line*"
    must_fail {counter_case no_such_case} "*"

    # A window of part of a cycle and a code that is not whole
    set handle [open $counter_cases/nearest.txt]
    set text [read $handle]
    close $handle
    foreach {name from to pattern} {
        part_window "window 16" "window 16.7" "*whole number of cycles*"
        part_code "2480.012 -1 3" "2480.012 -1.5 3" "*not whole numbers*"
    } {
        set handle [open $folder/$name.txt w]
        puts $handle [string map [list $from $to] $text]
        close $handle
        must_fail {counter::read_run $folder/$name.txt} $pattern
    }
}

# ------------------------------------------------------------------------------
# Window rule of the controller model
# ------------------------------------------------------------------------------

# Runs the controller model alone in ngspice on ideal edges: REP_LO 1 ns
# after REF, FB 0.3 ns after REP_LO and REP_HI 0.425 ns after it, except
# that FB lies 5 ns after REP_LO in the REF cycles given. Returns the
# codes and the run's edges.
proc counter_model_run {name model odd} {
    global root
    set folder [file join $root build tests counter $name]
    file delete -force $folder
    file mkdir $folder
    set period [expr {25.0 * 16 / 201}]
    set fb_points "0 0"
    for {set cycle 0} {5.0 + 25.0 * $cycle < 3400.0} {incr cycle} {
        set ref [expr {5.0 + 25.0 * $cycle}]
        set delay [expr {$ref in $odd ? 6.0 : 1.3}]
        set rise [expr {$ref + $delay}]
        append fb_points " [format %.4f $rise]n 0 [format %.4f [expr {$rise + 0.05}]]n 1.8"
        append fb_points " [format %.4f [expr {$rise + 10.0}]]n 1.8 [format %.4f [expr {$rise + 10.05}]]n 0"
    }
    set codes [readout_deck::code_nodes]
    set handle [open $folder/deck.sp w]
    puts $handle [join [list "controller window rule" \
        "vref ref 0 pulse(0 1.8 5n 50p 50p 12.45n 25n)" \
        "vcount count_clk 0 pulse(0 1.8 1900n 50p 50p [expr {$period / 2 - 0.05}]n ${period}n)" \
        "vreset reset_n 0 pwl(0 0 1n 0 1.1n 1.8)" \
        "vstart start 0 pwl(0 0 10n 0 10.1n 1.8)" \
        "vlo rep_lo 0 pulse(0 1.8 6n 50p 50p 10n 25n)" \
        "vhi rep_hi 0 pulse(0 1.8 6.425n 50p 50p 10n 25n)" \
        "vfb fb 0 pwl($fb_points)" \
        "ain \[ref count_clk reset_n start rep_lo fb rep_hi\] \[d_ref d_count d_reset d_start d_lo d_fb d_hi\] bridge" \
        ".model bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p" \
        "azero d_zero zero_source" ".model zero_source d_pulldown" \
        "actl \[d_ref d_count d_reset d_start d_zero d_zero d_lo d_fb d_hi\] \[d_en_bias d_en_vco d_en_cp d_preset d_selftest d_lock d_code_valid d_code_selftest $codes\] null controller" \
        ".model controller d_cosim simulation=\"$model\" delay=1p" \
        ".control" "set num_threads=1" "tran 100p 3340n 0 100p" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata waves.txt v(ref) v(rep_lo) v(fb) v(rep_hi)" \
        "eprint d_code_valid $codes > codes.txt" ".endc" ".end"] \n]
    close $handle
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1 </dev/null"} message]} {
        error "ngspice failed in $folder: $message"
    }
    set waveform [transfer::read_waveform $folder/waves.txt]
    set times [lmap time [dict get $waveform time] {expr {1e9 * $time}}]
    set run [dict create count_period $period window 16 pins 0 steps {}]
    foreach signal {ref rep_lo fb rep_hi} {
        dict set run $signal [transfer::rising_edges $times [dict get $waveform v($signal)] 0.9]
    }
    dict set run codes [concat {*}[counter::read_codes $folder/codes.txt]]
    return $run
}

# The first cycle of the first window (REF at 2030 ns) and the last of the
# second (2830 ns) carry 4.7 ns more sense interval, 2.3617 counts: those
# windows expect (15 x 0.3 + 5.0) / 1.990050 = 4.7737 counts and the third
# 16 x 0.3 / 1.990050 = 2.4120. A window rule one cycle off in either
# direction would leave one of them out and miss its code by 2.4 counts.
test counter_window_rule {
    global root
    set run [counter_model_run window_rule $root/build/cosim/readout_control.so {2030.0 2830.0}]
    set codes [dict get $run codes]
    check {[llength $codes] >= 9} $codes
    foreach {time sense span} [lrange $codes 0 8] want {4.7737 4.7737 2.4120} {
        lassign [counter::window_cycles $run $time] first last
        lassign [counter::expected $run $first $last] expected_sense expected_span
        check {abs($expected_sense - $want) < 0.01} "$time $expected_sense"
        check {abs($sense - $expected_sense) < 1.0} "$time $sense $expected_sense"
        check {abs($span - $expected_span) < 1.0} "$time $span $expected_span"
    }
}

# ------------------------------------------------------------------------------
# Driver on the ideal readout
# ------------------------------------------------------------------------------

proc counter_ideal_run {name bench} {
    lassign [run_ideal_driver $bench/counter.tcl $name 27] output folder
    if {![regexp -line {^code_error_counts = (\S+)$} $output -> value]} {
        error "no code_error_counts in: $output"
    }
    return [list $value $folder]
}

# The ideal readout's intervals are 4 kOhm ln 2 (Cs + pin - 90 fF) for the
# sense path, -114.4, 24.3 and 162.9 ps at 0, 50 and 100 fF of pin, and
# 4 kOhm ln 2 50 fF = 138.6 ps for the span. Its comparators add a few ps
# (the span read 143.70 ps in the transfer bench), so the expected codes
# are held to 8 ps a cycle, about a sixteenth of a count over the window.
test counter_ideal_driver {
    global root
    lassign [counter_ideal_run ideal $root/bench] value folder
    check {$value < [row_limit readout code_error max]} $value
    set result [counter::figures [counter::read_run $folder/run/edges.txt]]
    set scale [expr {25.0 * 16 / 201 / 16 * 1000.0}]
    foreach row [dict get $result rows] sense {-114.4 24.3 162.9} {
        set sense_ps [expr {[dict get $row expected_sense] * $scale}]
        set span_ps [expr {[dict get $row expected_span] * $scale}]
        check {abs($sense_ps - $sense) < 8.0} "$row $sense_ps"
        check {abs($span_ps - 138.6) < 8.0} "$row $span_ps"
    }
}

# The driver exits non-zero without its inputs or when ngspice fails
test counter_driver_inputs {
    check_driver_inputs $root/bench/counter.tcl code_error_counts
}

# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

# An unsigned counter (review case C1) counts FB before REP_LO upwards, so
# at 0 fF of pin the ideal readout's N_sense turns from -1 to +1 against
# -0.94 expected
test counter_fault_unsigned {
    global root
    set copy [file join $root build tests counter fault_unsigned]
    file delete -force $copy
    file mkdir $copy
    foreach item {rtl bench Makefile} {
        file copy $root/$item $copy/$item
    }
    exec patch -s -p1 -d $copy < $root/tests/faults/unsigned_sense.patch
    exec make -s -C $copy cosim >@stdout
    lassign [counter_ideal_run fault_unsigned_run $copy/bench] value folder
    check {$value > [row_limit readout code_error max]} $value
}
