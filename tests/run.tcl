#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl    runs the project's own tests
# ==============================================================================

set root [file normalize [file dirname [info script]]/..]
set passed 0
set failed 0
set missed {}
set failures {}

# Known misses stay in the suite and are reported, but do not fail the run
set known {}
if {[file exists $root/tests/misses.txt]} {
    set handle [open $root/tests/misses.txt]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $handle
}

proc test {name script} {
    global passed failed missed failures known
    set code [catch {uplevel #0 $script} message]
    if {$code == 0 || $code == 2} {
        incr passed
        if {$name in $known} {
            puts "note: $name passes but is listed in tests/misses.txt"
        }
    } elseif {$name in $known} {
        lappend missed "$name: $message"
    } else {
        incr failed
        lappend failures "$name: $message"
    }
}

proc check {condition {what ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        error "check failed: $condition $what"
    }
}

# The script must raise an error whose message matches the pattern
proc must_fail {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Names given as arguments pick test files (test_rtl for tests/test_rtl.tcl)
set files [lsort [glob $root/tests/test_*.tcl]]
if {[llength $argv]} {
    set files [lmap file $files {
        if {[file rootname [file tail $file]] ni $argv} continue
        set file
    }]
    if {[llength $files] != [llength [lsort -unique $argv]]} {
        puts "no test file for some of: $argv"
        exit 1
    }
}

foreach file $files {
    if {[catch {source $file} message]} {
        incr failed
        lappend failures "[file tail $file]: $message"
    }
}

foreach line $failures {
    puts "FAIL $line"
}
foreach line $missed {
    puts "MISS $line"
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
