# ==============================================================================
# bench.tcl    Verilator lint and Icarus runs of the controller
# ==============================================================================

namespace eval rtl {
    variable top readout_control
    variable bench tb_readout_control
    variable compiled {}

    # Case, K and the COUNT_CLK numerator p. 3200 is 12.5 times REF at K 8,
    # the clock that breaks the rule.
    variable cases {
        timeline      4  401
        lock_exact    4  401
        lock_isolated 4  401
        lock_lag      4  401
        lock_lead     4  401
        lock_slip     4  401
        miss_unheld   4  401
        selftest      4  401
        window_abort  4  401
        signed        8  3201
        count_odd     8  3201
        count_even    8  3200
        production    16 819201
    }
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

# The PATH is read afresh on each call, not from the interpreter's cache
proc rtl::tool {name} {
    unset -nocomplain ::auto_execs($name)
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on the PATH"
    }
    return [lindex $path 0]
}

# Runs a command and returns its exit code and its output, both streams
proc rtl::capture {command} {
    set code [catch {exec {*}$command 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "could not run [lindex $command 0]: $output"
    }
    return [list $code $output]
}

proc rtl::sources {folder} {
    set files [lsort [glob -nocomplain -directory $folder *.v]]
    if {[llength $files] == 0} {
        error "no Verilog sources in $folder"
    }
    return $files
}

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

# Any warning fails, as an error does
proc rtl::lint {folder {module ""}} {
    variable top
    if {$module eq ""} {
        set module $top
    }
    set verilator [tool verilator]
    lassign [capture [concat $verilator --lint-only -Wall --top-module $module [sources $folder]]] code output
    set complaints [regexp -all -inline -line {^%(?:Warning|Error)[^\n]*} $output]
    if {$code || [llength $complaints]} {
        set first [lindex [concat $complaints [list "exit code $code"]] 0]
        error "verilator lint failed on $folder: $first"
    }
    return ok
}

# ------------------------------------------------------------------------------
# Icarus bench
# ------------------------------------------------------------------------------

# The RTL holds no delays and no `timescale of its own, so it takes the
# bench's, and the timescale warning is the only one turned off.
proc rtl::compile {folder k image} {
    variable bench
    set iverilog [tool iverilog]
    file mkdir [file dirname $image]
    set command [list $iverilog -g2005 -Wall -Wno-timescale -P $bench.K=$k -o $image \
        [file join $folder tb $bench.v] {*}[sources $folder]]
    lassign [capture $command] code output
    if {$code || [string trim $output] ne ""} {
        error "iverilog failed on $folder at K $k: [lindex [split [string trim $output] \n] 0]"
    }
    return $image
}

# The bench's own lines start with "tb: ", and it ends with PASS or FAIL and
# the case name. Any other line, an error line or a missing verdict fails.
proc rtl::verdict {case code output} {
    set lines [split [string trimright $output \n] \n]
    set errors {}
    foreach line $lines {
        if {[string match "tb: error*" $line]} {
            lappend errors [string range $line 4 end]
        } elseif {![string match "tb: *" $line] && $line ne "PASS $case"} {
            lappend errors "unexpected line '$line'"
        }
    }
    if {[llength $errors]} {
        error "bench case $case failed: [lindex $errors 0]"
    }
    if {$code || [lindex $lines end] ne "PASS $case"} {
        error "bench case $case gave no PASS (exit code $code)"
    }
    return $lines
}

proc rtl::run {image case p} {
    set vvp [tool vvp]
    lassign [capture [list $vvp -n $image +case=$case +p=$p]] code output
    return [verdict $case $code $output]
}

proc rtl::case_settings {case} {
    variable cases
    foreach {name k p} $cases {
        if {$name eq $case} {
            return [list $k $p]
        }
    }
    error "no bench case $case"
}

# Compiles the bench for the case's K into the build folder, once for each
# source folder and K in a run of the tests
proc rtl::bench_case {folder build case} {
    variable compiled
    lassign [case_settings $case] k p
    set key [list [file normalize $folder] $k]
    if {![dict exists $compiled $key]} {
        dict set compiled $key [compile $folder $k [file join $build k$k.vvp]]
    }
    return [run [dict get $compiled $key] $case $p]
}

# The code pairs that a run printed, each as N_sense, N_span and the flag
proc rtl::codes {lines} {
    set codes {}
    foreach line $lines {
        if {[regexp {^tb: cycle \d+ code pair (-?\d+) (-?\d+) flag ([01])} $line -> sense span flag]} {
            lappend codes [list $sense $span $flag]
        }
    }
    return $codes
}
