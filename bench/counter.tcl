#!/usr/bin/env tclsh
# ==============================================================================
# counter.tcl    the controller's codes on the extracted readout
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] counter_figures.tcl]

# ------------------------------------------------------------------------------
# Timeline
# ------------------------------------------------------------------------------

# Times in ns. The readout runs with the controller of the transfer bench,
# but the controller's MISS input is held low, so that LOCK rises 32 REF
# cycles after EN_CP (at 1930 ns) whatever the loop's phase offset, and
# MEASURE opens windows of 2^K = 16 REF cycles every 17 cycles, the first
# with the pairs of the REF rising edges 2030 to 2405 ns. MEMS capacitance
# is 48.75 fF throughout. The pin starts at 0 fF, and 50 fF more is joined
# at 3275 ns and at 4125 ns, 20 ns after the last pairs of the third and
# fifth windows. REP_LO moves by up to 0.4 ns against REF for about 0.4 us
# after each step, so the pins are read in the third window, 1.75 us after
# the release, in the second window after the first step and in the third
# after the second, which settles slowest at ss_hot: 2880 to 3255 ns, 3730
# to 4105 ns and 5005 to 5380 ns, whose codes are valid at 3330, 4180 and
# 5455 ns.
#
# COUNT_CLK follows the rule of report Controller, section 4.3, with K = 4
# and p = 201: 40 MHz x 201 / 16 = 502.5 MHz, about the rate of the
# production window. It comes from a digital source whose edges the driver
# writes from 2800 ns on, inside the second window, which the counter then
# drops as cut short. A pulse source of that rate cost 1.6 times the
# CPU time per microsecond of a transfer run, because each of its edges is
# a breakpoint of the analog time step.
set cs_ff        48.75
set pins         {0 50 100}
set steps        {3275.0 4125.0}
set step_ff      50
set count_p      201
set window       16
set count_start  2800.0
set stop         5460.0
set load_ff      10

set count_period [expr {$readout_deck::period * $window / double($count_p)}]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc deck_text {temp} {
    global cs_ff steps step_ff count_period count_start stop load_ff
    set lines [readout_deck::source_lines "counter codes of the readout at $temp C"]
    lappend lines "acount \[d_count\] count_clock" ".model count_clock d_source(input_file=\"count_clk.txt\")" ""
    lappend lines {*}[readout_deck::controller_lines {ref reset_n start rep_lo fb rep_hi} {count_clk d_count}] ""

    lappend lines "cmems sense 0 ${cs_ff}f" [readout_deck::switch_model]
    set index 0
    foreach close $steps {
        incr index
        lappend lines {*}[readout_deck::switched_capacitor pin$index sense $step_ff $close]
    }
    lappend lines ""
    foreach output {fb rep_lo rep_hi vco_out miss lock} {
        lappend lines "cload_$output $output 0 ${load_ff}f"
    }

    set bits [concat d_code_valid [readout_deck::code_nodes]]
    lappend lines "" ".control" "set num_threads=1" \
        "option $readout_deck::tolerances" "option temp=$temp" \
        "save v(ref) v(rep_lo) v(fb) v(rep_hi)" \
        "tran ${readout_deck::max_step_ps}p ${stop}n 0 ${readout_deck::max_step_ps}p" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata waves.txt v(ref) v(rep_lo) v(fb) v(rep_hi)" \
        "eprint $bits > codes.txt" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# COUNT_CLK edges for the digital source, each rounded to the femtosecond
proc count_clock_text {} {
    global count_period count_start stop
    set lines [list "0 0s"]
    set level 1
    for {set edge 0} {$count_start + $edge * $count_period / 2 < $stop} {incr edge} {
        set time [expr {$count_start + $edge * $count_period / 2}]
        lappend lines [format "%.15e %ds" [expr {1e-9 * $time}] $level]
        set level [expr {1 - $level}]
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc main {} {
    global env pins steps count_period window stop
    readout_deck::check_environment
    set folder $env(SIGNOFF_DIR)/run
    set temp $env(SIGNOFF_TEMP)

    set pipe [readout_deck::start_run $folder [deck_text $temp] [list count_clk.txt [count_clock_text]]]
    lassign [readout_deck::finish_run $pipe $folder $temp 1 $stop] log waveform
    set times {}
    foreach time [dict get $waveform time] {
        lappend times [expr {1e9 * $time}]
    }
    set level [expr {$env(SIGNOFF_VDD) / 2.0}]
    set run [dict create count_period $count_period window $window pins $pins steps $steps]
    foreach {signal column} {ref v(ref) rep_lo v(rep_lo) fb v(fb) rep_hi v(rep_hi)} {
        if {![dict exists $waveform $column]} {
            error "no column $column in the waveforms"
        }
        dict set run $signal [transfer::rising_edges $times [dict get $waveform $column] $level]
    }
    dict set run codes [concat {*}[counter::read_codes $folder/codes.txt]]
    counter::write_run $folder/edges.txt $run "edges and codes of the counter run at $temp C, written by bench/counter.tcl"

    set handle [open $folder/cpu.txt]
    puts "counter run at $temp C: [string trim [read $handle]] for ${stop} ns"
    close $handle

    set result [counter::figures $run]
    set handle [open $env(SIGNOFF_DIR)/codes.txt w]
    puts $handle [counter::code_table [dict get $result rows]]
    close $handle
    puts [counter::code_table [dict get $result rows]]
    puts [counter::format_figures [dict get $result figures]]
}

if {[catch main message]} {
    puts stderr "counter: $message"
    exit 1
}
