#!/usr/bin/env tclsh
# ==============================================================================
# transfer.tcl    readout transfer sweep with its 27 C calibration
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] transfer_figures.tcl]
source [file join [file dirname [file normalize [info script]]] readout_deck.tcl]

# ------------------------------------------------------------------------------
# Timeline and sweep
# ------------------------------------------------------------------------------

# Times in ns. The controller drives the enables (the timeline of
# bench/readout_deck.tcl): PRESET pulls VCTRL towards the divider tap from
# 130 ns for 1 us through the divider and the loop filter's zero resistor,
# a time constant of about 0.4 us. The VCO stays stopped until PRESET falls
# at 1130 ns, when EN_VCO and EN_CP rise together. The latest of the
# sign-off's runs to settle within 30 ps of its final phase, a mismatch
# sample at tt, did so 0.17 us before the sweep starts when the bench drove
# the enables itself, 30 ns earlier than the controller does (Readout
# blocks, section 8.1). Each switch closes 20 ns after a REF rising edge, while
# SENSE is low and settled, so it shares no charge. The first cycle after a
# switch already gave the intervals of the later ones, so one cycle of each
# point is discarded and four are measured.
set period           $readout_deck::period
set sweep_start      2625.0
set cycles           5
set discarded        1
set points           11
set base_ff          48.75
set step_ff          3.25
set pin_ff           50
set load_ff          10
set max_step_ps      $readout_deck::max_step_ps
set tail             2.0
set calibration_temp 27
set tolerances       $readout_deck::tolerances

set sweep_end [expr {$sweep_start + $points * $cycles * $period}]
set stop [expr {$sweep_end + $tail}]
set cs_list {}
for {set point 0} {$point < $points} {incr point} {
    lappend cs_list [format %.2f [expr {$base_ff + $point * $step_ff}]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The transfer bench drives only the controller's sequencer and lock
# detector: COUNT_CLK, the self-test request and the counter's edge inputs
# stay low, so the counter makes no events.
proc deck_text {temp} {
    global period sweep_start cycles points base_ff step_ff
    global pin_ff load_ff max_step_ps tolerances stop sweep_end calibration_temp

    set lines [readout_deck::source_lines "transfer sweep of the readout at $temp C"]
    lappend lines "" {*}[readout_deck::controller_lines {ref reset_n start miss}] ""

    # MEMS steps: each 3.25 fF capacitor waits at 0 V on its resistor until
    # its switch closes
    lappend lines "cmems sense 0 ${base_ff}f" "cpin  sense 0 ${pin_ff}f" [readout_deck::switch_model]
    for {set point 1} {$point < $points} {incr point} {
        set close [expr {$sweep_start + $point * $cycles * $period}]
        lappend lines {*}[readout_deck::switched_capacitor step$point sense $step_ff $close]
    }
    lappend lines ""
    foreach output {fb rep_lo rep_hi vco_out miss lock} {
        lappend lines "cload_$output $output 0 ${load_ff}f"
    }

    # The operating point before the enables, at 27 C in both runs, is the
    # record that the two runs hold the same mismatch sample
    lappend lines "" ".control" "set num_threads=1" \
        "option $tolerances" "option temp=$calibration_temp" "op" "wrdata sample.txt all" \
        "save v(ref) v(xdut.fb_pfd) v(rep_lo) v(fb) v(rep_hi) v(lock) v(xdut.vctrl) i(vdd)" \
        "option temp=$temp" \
        "tran ${max_step_ps}p ${stop}n 0 ${max_step_ps}p" \
        "meas tran supply avg i(vdd) from=${sweep_start}n to=${sweep_end}n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata waves.txt v(ref) v(xdut.fb_pfd) v(rep_lo) v(fb) v(rep_hi) v(lock) v(xdut.vctrl)" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc start_run {folder temp} {
    readout_deck::start_run $folder [deck_text $temp]
}

proc finish_run {pipe folder temp} {
    global stop
    lassign [readout_deck::finish_run $pipe $folder $temp 2 $stop] log waveform
    if {![regexp -line {^supply\s*=\s*(\S+)} $log -> supply] || ![string is double -strict $supply]} {
        error "no mean supply current in $folder/run.log"
    }
    return [list $waveform [expr {-1e6 * $supply}]]
}

proc edge_list {waveform idd_ua} {
    global env sweep_start cycles discarded cs_list
    set level [expr {$env(SIGNOFF_VDD) / 2.0}]
    set enable [expr {$readout_deck::enable + $readout_deck::ramp / 2}]
    set times {}
    foreach time [dict get $waveform time] {
        lappend times [expr {1e9 * $time}]
    }
    set run [dict create enable $enable sweep [list $sweep_start $cycles $discarded] cs $cs_list idd_ua $idd_ua]
    foreach {signal column direction} {ref v(ref) rising vco_fb v(xdut.fb_pfd) rising rep_lo v(rep_lo) rising
            fb v(fb) rising rep_hi v(rep_hi) rising lock_rise v(lock) rising lock_fall v(lock) falling} {
        if {![dict exists $waveform $column]} {
            error "no column $column in the waveforms"
        }
        dict set run $signal [transfer::crossings $times [dict get $waveform $column] $level $direction]
    }
    return $run
}

proc main {} {
    global env calibration_temp stop
    readout_deck::check_environment
    set folder $env(SIGNOFF_DIR)
    set temp $env(SIGNOFF_TEMP)

    # The calibration runs beside the corner run, one thread each. At 27 C
    # one run is both.
    set labels corner
    set pipes(corner) [start_run $folder/corner $temp]
    if {abs($temp - $calibration_temp) > 1e-6} {
        lappend labels calibration
        set pipes(calibration) [start_run $folder/calibration $calibration_temp]
    }

    # Both runs are waited for before either one's failure is raised
    set runs {}
    set failures {}
    foreach label $labels {
        set run_temp [expr {$label eq "corner" ? $temp : $calibration_temp}]
        set code [catch {
            lassign [finish_run $pipes($label) $folder/$label $run_temp] waveform idd_ua
            set run [edge_list $waveform $idd_ua]
            transfer::write_edges $folder/$label/edges.txt $run "edges of the $label run at $run_temp C, written by bench/transfer.tcl"
            dict set runs $label $run
            set handle [open $folder/$label/cpu.txt]
            puts "$label run at $run_temp C: [string trim [read $handle]] for ${stop} ns"
            close $handle
        } message]
        if {$code} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    if {[llength $labels] == 1} {
        dict set runs calibration [dict get $runs corner]
    } else {
        foreach label $labels {
            set handle [open $folder/$label/sample.txt]
            set sample($label) [read $handle]
            close $handle
        }
        if {$sample(corner) ne $sample(calibration) || $sample(corner) eq ""} {
            error "the corner and calibration runs differ at their 27 C operating point"
        }
        puts "corner and calibration runs agree at their 27 C operating point"
    }

    # At 27 C the calibration run is the corner run, so the drift is 0
    set result [transfer::figures [dict get $runs corner] [dict get $runs calibration]]
    set handle [open $folder/points.txt w]
    puts $handle [transfer::point_table [dict get $result corner] "corner run at $temp C, 27 C calibration"]
    if {[llength $labels] > 1} {
        puts $handle \n[transfer::point_table [dict get $result calibration] "calibration run at $calibration_temp C"]
    }
    close $handle
    puts [transfer::format_figures [dict get $result figures]]
}

if {[catch main message]} {
    puts stderr "transfer: $message"
    exit 1
}
