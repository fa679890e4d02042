# ==============================================================================
# readout_deck.tcl    deck parts shared by the readout's command benches
# ==============================================================================

namespace eval readout_deck {
    # Times in ns. After its synchronisers the controller raises EN_BIAS at
    # 105 ns, PRESET at 130 ns, and EN_VCO and EN_CP at 1130 ns.
    variable period        25.0
    variable ref_delay     5.0
    variable reset_release 1.0
    variable enable        10.0
    variable ramp          0.1

    # The step follows the truncation error. A fixed 25 ps step took more
    # than three times the CPU time and was no closer to a tight truncation
    # control. KLU took 8 % less CPU time than Sparse 1.3 on the tt
    # transfer run, with readings within 0.013 fF of it (report Run times,
    # section 5.2).
    variable max_step_ps 400
    variable tolerances  {klu reltol=1e-4 trtol=3 bypass=1 abstol=1e-10 vntol=1e-4}

    # The controller compiled by make (ngspice's vlnggen, with K = 4)
    variable model [file join [file dirname [file dirname [file normalize [info script]]]] build cosim readout_control.so]

    # The model's inputs and single-bit outputs in its port order. The two
    # 24-bit codes follow the single bits, most significant bit first.
    variable inputs  {ref count_clk reset_n start selftest_request miss rep_lo fb rep_hi}
    variable outputs {en_bias en_vco en_cp preset selftest lock code_valid code_selftest}
    variable driven  {en_bias en_vco en_cp preset selftest lock}
}

proc readout_deck::check_model {} {
    variable model
    if {![file readable $model]} {
        error "cannot read the controller model $model (make builds it)"
    }
}

# Title, includes, the readout, the supply, REF and the controller's reset
# and START
proc readout_deck::source_lines {title} {
    global env
    variable period
    variable ref_delay
    variable reset_release
    variable enable
    variable ramp
    set high [expr {$period / 2 - 0.05}]
    list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        "" \
        "xdut vdd 0 ref sense en_bias en_vco en_cp preset selftest miss fb rep_lo rep_hi vco_out readout" \
        "" \
        "vdd      vdd      0 {vdd}" \
        "vref     ref      0 pulse(0 {vdd} ${ref_delay}n 50p 50p ${high}n ${period}n)" \
        "vreset   reset_n  0 pwl(0 0 ${reset_release}n 0 [expr {$reset_release + $ramp}]n {vdd})" \
        "vstart   start    0 pwl(0 0 ${enable}n 0 [expr {$enable + $ramp}]n {vdd})"
}

# The controller. Each input named in 'analog' is taken from the analog node
# of its name through a threshold at VDD / 2, each input in the dict
# 'digital' from the digital node given there, and the others are held low.
# The
# enables and LOCK drive analog nodes of their names, and the digital nodes
# d_code_valid, d_code_selftest, d_n_sense23 ... d_n_sense0 and d_n_span23
# ... d_n_span0 are left for eprint.
proc readout_deck::controller_lines {analog {digital {}}} {
    variable model
    variable inputs
    variable outputs
    variable driven
    foreach name [concat $analog [dict keys $digital]] {
        if {$name ni $inputs} {
            error "the controller has no input $name"
        }
    }
    set bridged {}
    set nodes {}
    foreach name $inputs {
        if {$name in $analog} {
            lappend bridged $name
            lappend nodes d_$name
        } elseif {[dict exists $digital $name]} {
            lappend nodes [dict get $digital $name]
        } else {
            lappend nodes d_zero
        }
    }
    set results {}
    foreach name $outputs {
        lappend results d_$name
    }
    lappend results {*}[code_nodes]
    set drivers {}
    foreach name $driven {
        lappend drivers d_$name
    }
    list \
        "actl_in \[$bridged\] \[[lmap name $bridged {string cat d_ $name}]\] ctl_in" \
        ".model ctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p" \
        "azero d_zero zero_source" \
        ".model zero_source d_pulldown" \
        "actl \[$nodes\] \[$results\] null controller" \
        ".model controller d_cosim simulation=\"$model\" delay=1p" \
        "actl_out \[$drivers\] \[$driven\] ctl_out" \
        ".model ctl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p"
}

# A capacitor held at 0 V by 1 GOhm until an ideal switch (1 Ohm on) joins
# it to the node at the time. The bench closes each one 20 ns after a REF
# rising edge, while SENSE is low and settled, so it shares no charge.
proc readout_deck::switched_capacitor {name node cap_ff close} {
    list "s$name $node $name close_$name 0 mems_switch" \
        "c$name $name 0 ${cap_ff}f" \
        "r$name $name 0 1g" \
        "vclose_$name close_$name 0 pwl(0 0 ${close}n 0 [expr {$close + 0.1}]n 1)"
}

proc readout_deck::switch_model {} {
    return ".model mems_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"
}

# Digital nodes of the two 24-bit codes, most significant bit first
proc readout_deck::code_nodes {} {
    set nodes {}
    foreach code {n_sense n_span} {
        for {set bit 23} {$bit >= 0} {incr bit -1} {
            lappend nodes d_$code$bit
        }
    }
    return $nodes
}

# Writes the deck and any other files (name, text pairs) into a fresh
# folder and starts ngspice there, one thread, with its CPU time in cpu.txt.
# Returns the pipe to close.
proc readout_deck::start_run {folder text {files {}}} {
    file delete -force $folder
    file mkdir $folder
    foreach {name contents} [list deck.sp $text {*}$files] {
        set handle [open $folder/$name w]
        puts -nonewline $handle $contents
        close $handle
    }
    open "|sh -c {cd '$folder' && exec /usr/bin/time -f 'cpu_seconds %U %S' -o cpu.txt ngspice -b deck.sp >run.log 2>&1 </dev/null}" r
}

# The signoff variables and files that a bench needs, and the model
proc readout_deck::check_environment {} {
    global env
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
    check_model
}

# Waits for a run and checks its log: no error, and the last of at least
# 'analyses' analyses at the temperature. Returns the log and the
# waveforms of waves.txt, which must reach the stop time (ns).
proc readout_deck::finish_run {pipe folder temp analyses stop} {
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
    if {[llength $temps] < 2 * $analyses || abs([lindex $temps end] - $temp) > 1e-6} {
        error "the transient in $folder did not run at $temp C"
    }
    set waveform [transfer::read_waveform $folder/waves.txt]
    set end [lindex [dict get $waveform time] end]
    if {$end < 0.999e-9 * $stop} {
        error "the transient in $folder ended at $end s"
    }
    return [list $log $waveform]
}

