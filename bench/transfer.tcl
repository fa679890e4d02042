#!/usr/bin/env tclsh
# ==============================================================================
# transfer.tcl    readout transfer sweep with its 27 C calibration
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] transfer_figures.tcl]

# ------------------------------------------------------------------------------
# Timeline and sweep
# ------------------------------------------------------------------------------

# Times in ns. EN_BIAS and PRESET rise at 100 ns, and PRESET pulls VCTRL
# towards the divider tap for 1 us through the divider and the loop filter's
# zero resistor, a time constant of about 0.4 us. The VCO stays stopped
# until PRESET falls, when EN_VCO and EN_CP rise together, as the
# controller's sequencer raises them. The latest of the sign-off's runs to
# settle within 30 ps of its final phase, a mismatch sample at tt, did so
# 0.17 us before the sweep starts (Readout blocks, section 8.1). Each switch
# closes 20 ns after a REF rising edge, while SENSE is low and settled, so
# it shares no charge. The first cycle after a switch already gave the
# intervals of the later ones, so one cycle of each point is discarded and
# four are measured.
set period           25.0
set ref_delay        5.0
set enable           100.0
set ramp             1.0
set release          1100.0
set sweep_start      2625.0
set cycles           5
set discarded        1
set points           11
set base_ff          48.75
set step_ff          3.25
set pin_ff           50
set load_ff          10
set max_step_ps      400
set tail             2.0
set calibration_temp 27

# The step follows the truncation error. A fixed 25 ps step took more than
# three times the CPU time and was no closer to a tight truncation control.
# The KLU solver saved 3 to 10 % of the CPU time but raised the
# nonlinearity by about 0.1 fF against ngspice's default Sparse 1.3, which
# stays (report Run times, sections 5.1 and 5.2).
set tolerances       {reltol=1e-4 trtol=3 bypass=1 abstol=1e-10 vntol=1e-4}

set sweep_end [expr {$sweep_start + $points * $cycles * $period}]
set stop [expr {$sweep_end + $tail}]
set cs_list {}
for {set point 0} {$point < $points} {incr point} {
    lappend cs_list [format %.2f [expr {$base_ff + $point * $step_ff}]]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc deck_text {temp} {
    global env period ref_delay enable ramp release sweep_start cycles points base_ff step_ff
    global pin_ff load_ff max_step_ps tolerances stop sweep_end calibration_temp

    set high [expr {$period / 2 - 0.05}]
    lappend lines "transfer sweep of the readout at $temp C" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        "" \
        "xdut vdd 0 ref sense en_bias en_vco en_cp preset selftest miss fb rep_lo rep_hi vco_out readout" \
        "" \
        "vdd      vdd      0 {vdd}" \
        "vref     ref      0 pulse(0 {vdd} ${ref_delay}n 50p 50p ${high}n ${period}n)" \
        "ven_bias en_bias  0 pwl(0 0 ${enable}n 0 [expr {$enable + $ramp}]n {vdd})" \
        "ven_vco  en_vco   0 pwl(0 0 ${release}n 0 [expr {$release + $ramp}]n {vdd})" \
        "vpreset  preset   0 pwl(0 0 ${enable}n 0 [expr {$enable + $ramp}]n {vdd} ${release}n {vdd} [expr {$release + $ramp}]n 0)" \
        "ven_cp   en_cp    0 pwl(0 0 ${release}n 0 [expr {$release + $ramp}]n {vdd})" \
        "vtest    selftest 0 0" \
        ""

    # MEMS steps: each 3.25 fF capacitor waits at 0 V on its resistor until
    # its switch closes
    lappend lines "cmems sense 0 ${base_ff}f" "cpin  sense 0 ${pin_ff}f" \
        ".model mems_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"
    for {set point 1} {$point < $points} {incr point} {
        set close [expr {$sweep_start + $point * $cycles * $period}]
        lappend lines "sstep$point sense step$point close$point 0 mems_switch" \
            "cstep$point step$point 0 ${step_ff}f" \
            "rstep$point step$point 0 1g" \
            "vclose$point close$point 0 pwl(0 0 ${close}n 0 [expr {$close + 0.1}]n 1)"
    }
    lappend lines ""
    foreach output {fb rep_lo rep_hi vco_out miss} {
        lappend lines "cload_$output $output 0 ${load_ff}f"
    }

    # The operating point before the enables, at 27 C in both runs, is the
    # record that the two runs hold the same mismatch sample
    lappend lines "" ".control" "set num_threads=1" \
        "option $tolerances" "option temp=$calibration_temp" "op" "wrdata sample.txt all" \
        "save v(ref) v(xdut.fb_pfd) v(rep_lo) v(fb) v(rep_hi) v(xdut.vctrl) i(vdd)" \
        "option temp=$temp" \
        "tran ${max_step_ps}p ${stop}n 0 ${max_step_ps}p" \
        "meas tran supply avg i(vdd) from=${sweep_start}n to=${sweep_end}n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata waves.txt v(ref) v(xdut.fb_pfd) v(rep_lo) v(fb) v(rep_hi) v(xdut.vctrl)" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc start_run {folder temp} {
    file delete -force $folder
    file mkdir $folder
    set handle [open $folder/deck.sp w]
    puts -nonewline $handle [deck_text $temp]
    close $handle
    open "|sh -c {cd '$folder' && exec /usr/bin/time -f 'cpu_seconds %U %S' -o cpu.txt ngspice -b deck.sp >run.log 2>&1 </dev/null}" r
}

proc finish_run {pipe folder temp} {
    global stop
    if {[catch {close $pipe} message]} {
        error "ngspice failed in $folder ($message)"
    }
    set handle [open $folder/run.log]
    set log [read $handle]
    close $handle
    set trouble [transfer::log_trouble $log]
    if {$trouble ne ""} {
        error "ngspice reported '$trouble' in $folder"
    }
    set temps [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $log]
    if {[llength $temps] < 4 || abs([lindex $temps end] - $temp) > 1e-6} {
        error "the transient in $folder did not run at $temp C"
    }
    if {![regexp -line {^supply\s*=\s*(\S+)} $log -> supply] || ![string is double -strict $supply]} {
        error "no mean supply current in $folder/run.log"
    }

    set waveform [transfer::read_waveform $folder/waves.txt]
    set times [dict get $waveform time]
    if {[lindex $times end] < 0.999e-9 * $stop} {
        error "the transient in $folder ended at [lindex $times end] s"
    }
    return [list $waveform [expr {-1e6 * $supply}]]
}

proc edge_list {waveform idd_ua} {
    global env enable ramp sweep_start cycles discarded cs_list
    set level [expr {$env(SIGNOFF_VDD) / 2.0}]
    set times {}
    foreach time [dict get $waveform time] {
        lappend times [expr {1e9 * $time}]
    }
    set run [dict create enable [expr {$enable + $ramp / 2}] sweep [list $sweep_start $cycles $discarded] cs $cs_list idd_ua $idd_ua]
    foreach {signal column} {ref v(ref) vco_fb v(xdut.fb_pfd) rep_lo v(rep_lo) fb v(fb) rep_hi v(rep_hi)} {
        if {![dict exists $waveform $column]} {
            error "no column $column in the waveforms"
        }
        dict set run $signal [transfer::rising_edges $times [dict get $waveform $column] $level]
    }
    return $run
}

proc main {} {
    global env calibration_temp stop
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            error "cannot read $env($name)"
        }
    }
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
            transfer::write_edges $folder/$label/edges.txt $run "rising edges of the $label run at $run_temp C, written by bench/transfer.tcl"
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
