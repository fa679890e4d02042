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
