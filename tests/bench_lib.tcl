# ==============================================================================
# bench_lib.tcl    runs a bench deck on a fixture cell
# ==============================================================================

# Writes the deck with {vdd} set and the fixture and kit models included, runs
# ngspice in its own folder and returns the printed figures as a dict. Fails
# on an ngspice error, on a line that ngspice ignored, or when an expected
# figure is missing.
proc bench_figures {deck fixture names {corner tt}} {
    global root
    set folder [file join $root build tests bench [file rootname [file tail $deck]]_[file rootname [file tail $fixture]]]
    file delete -force $folder
    file mkdir $folder

    set handle [open $root/$deck]
    set text [string map {\{vdd\} 1.8} [read $handle]]
    close $handle
    set lines [split $text \n]
    set header [list [lindex $lines 0] ".include [file normalize $root/$fixture]"]
    set handle [open $root/$fixture]
    set cell [read $handle]
    close $handle
    if {[string match *sky130_fd_pr* $text$cell]} {
        lappend header ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    }
    set handle [open $folder/deck.sp w]
    puts $handle [join [concat $header [lrange $lines 1 end]] \n]
    close $handle

    set code [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.out 2>&1 </dev/null"}]
    set handle [open $folder/run.out]
    set output [read $handle]
    close $handle
    if {$code} {
        error "ngspice failed on $fixture"
    }
    if {[regexp -line {^\s*Error|could not find|interrupted|measure .* failed|^\s*Warning: .*ignored} $output line]} {
        error "ngspice reported '$line' on $fixture"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "figure $name missing from $fixture"
        }
    }
    return $figures
}

# Limits of a row in signoff/CONFIG.toml, as a dict with min and max
proc row_limits {config name} {
    global root
    set handle [open $root/signoff/$config.toml]
    set text [read $handle]
    close $handle
    foreach block [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] {
        if {![regexp "\\n?name\\s*=\\s*\"$name\"" $block]} continue
        set limits {}
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(-?\[0-9.\]+)" $block -> value]} {
                dict set limits $key $value
            }
        }
        return $limits
    }
    error "row $name not found in signoff/$config.toml"
}

# One limit of a row, its min or max
proc row_limit {config name bound} {
    set limits [row_limits $config $name]
    if {![dict exists $limits $bound]} {
        error "row $name has no $bound in signoff/$config.toml"
    }
    return [dict get $limits $bound]
}

# ------------------------------------------------------------------------------
# Command bench drivers
# ------------------------------------------------------------------------------

# Runs a driver with only the signoff variables given (name, value pairs).
# Returns its exit code and output.
proc run_driver {script variables} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $variables
    set code [catch {exec tclsh $script 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

# Runs a driver on the readout of ideal elements, in a fresh folder named
# after the driver and the run, with a header of the made-up kit nokit.
# Returns the output and the folder.
proc run_ideal_driver {script name temp} {
    global root
    set folder [file join $root build tests [file rootname [file tail $script]] $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open $folder/header.spice w]
    puts $handle "* nokit header\n.option seed=1\n.temp $temp\n.param vdd=1.8"
    close $handle
    lassign [run_driver $script [list SIGNOFF_HEADER $folder/header.spice \
        SIGNOFF_NETLIST $root/tests/cases/transfer/ideal_readout.spice \
        SIGNOFF_DIR $folder SIGNOFF_TEMP $temp SIGNOFF_VDD 1.8]] code output
    if {$code} {
        error "driver failed: $output"
    }
    return [list $output $folder]
}

# A driver must exit non-zero, printing none of its figures, without its
# header, with a netlist of the made-up kit nokit that holds no readout, and
# from a copy of the benches without the controller model
proc check_driver_inputs {script figure} {
    global root
    set bench [file rootname [file tail $script]]
    set folder [file join $root build tests $bench driver]
    file delete -force $folder
    file mkdir $folder
    set variables [list SIGNOFF_HEADER $folder/no_such_header.spice SIGNOFF_NETLIST $folder/cells.spice \
        SIGNOFF_DIR $folder SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8]
    lassign [run_driver $script $variables] code output
    check {$code != 0 && [string match "*cannot read*" $output]} $output

    foreach name {header cells} {
        set handle [open $folder/$name.spice w]
        puts $handle "* nokit $name"
        close $handle
    }
    dict set variables SIGNOFF_HEADER $folder/header.spice
    lassign [run_driver $script $variables] code output
    check {$code != 0 && [string match "*ngspice*" $output]} $output
    check {[string first $figure $output] < 0} $output

    set copy [file join $folder copy]
    file mkdir $copy
    file copy [file dirname $script] $copy/bench
    lassign [run_driver $copy/bench/[file tail $script] $variables] code output
    check {$code != 0 && [string match "*cannot read the controller model*" $output]} $output
}
