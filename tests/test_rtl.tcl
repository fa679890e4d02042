# ==============================================================================
# test_rtl.tcl    controller lint, Icarus bench and planted faults
# ==============================================================================

source $root/rtl/tb/bench.tcl

set rtl_build [file join $root build tests rtl]
file delete -force $rtl_build

# ------------------------------------------------------------------------------
# Lint and bench
# ------------------------------------------------------------------------------

test rtl_lint {
    rtl::lint $root/rtl
}

# Each run's lines are kept for the checks of its codes below
set rtl_lines {}
foreach {case k p} $rtl::cases {
    test rtl_bench_$case "dict set rtl_lines $case \[[list rtl::bench_case $root/rtl $rtl_build/bench $case]\]"
}

proc rtl_codes {case} {
    global rtl_lines
    if {![dict exists $rtl_lines $case]} {
        error "the bench case $case did not pass"
    }
    return [rtl::codes [dict get $rtl_lines $case]]
}

# 96 ps and 240 ps over the fine step of 25 ns / 819,201 read 3,145.73 and
# 7,864.33, and at K 8 with p 3201 they read 12.29 and 30.73
test rtl_codes_production {
    set codes [rtl_codes production]
    check {[llength $codes] == 1} $codes
    lassign [lindex $codes 0] sense span
    check {$sense in {3145 3146} && $span in {7864 7865}} $codes
}

test rtl_codes_count_odd {
    set codes [rtl_codes count_odd]
    check {[llength $codes] >= 2} $codes
    foreach code $codes {
        lassign $code sense span
        check {$sense in {12 13} && $span in {30 31}} $code
    }
}

# With 12.5 COUNT_CLK periods to a REF period, the clock edges nearest each
# REF edge lie 1.77 ns or 0.77 ns before it and 0.23 ns or 1.23 ns after it,
# so neither interval holds one (review case C2)
test rtl_codes_count_even {
    set codes [rtl_codes count_even]
    check {[llength $codes] >= 2} $codes
    foreach code $codes {
        check {[lrange $code 0 1] eq {0 0}} $codes
    }
}

# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

# Applies a patch of tests/faults to a copy of rtl/ and runs one bench case
# on it, which must fail with the given message
proc rtl_fault {patch case pattern} {
    global root rtl_build
    set copy [file join $rtl_build faults [file rootname $patch]]
    file delete -force $copy
    file mkdir $copy
    file copy $root/rtl $copy/rtl
    exec [rtl::tool patch] -s -p1 -d $copy < $root/tests/faults/$patch
    must_fail {rtl::bench_case $copy/rtl $copy/build $case} $pattern
}

test rtl_fault_lock_after_31 {
    rtl_fault lock_after_31.patch lock_exact "*LOCK differs from the count of MISS samples*"
}

test rtl_fault_unsigned_sense {
    rtl_fault unsigned_sense.patch signed "*codes differ from the clock edges*"
}

test rtl_fault_selftest_mid_window {
    rtl_fault selftest_mid_window.patch selftest "*self-test flag differs from SELFTEST*"
}

test rtl_fault_settle_one_cycle {
    rtl_fault settle_one_cycle.patch selftest "*pair taken while the sense node settled*"
}

# ------------------------------------------------------------------------------
# Missing tools and garbled inputs
# ------------------------------------------------------------------------------

test rtl_missing_tool {
    set path $env(PATH)
    set env(PATH) [file join $rtl_build no_tools]
    set code [catch {
        must_fail {rtl::tool iverilog} "iverilog is not on the PATH"
        must_fail {rtl::run $rtl_build/missing/k4.vvp timeline 401} "vvp is not on the PATH"
        must_fail {rtl::lint $root/rtl} "verilator is not on the PATH"
        must_fail {rtl::compile $root/rtl 4 $rtl_build/missing/k4.vvp} "iverilog is not on the PATH"
    } message]
    set env(PATH) $path
    if {$code} {
        error $message
    }
}

test rtl_lint_warning {
    must_fail {rtl::lint $root/tests/cases/rtl/width_warning narrow} "*WIDTHTRUNC*"
}

test rtl_lint_no_sources {
    file mkdir $rtl_build/empty
    must_fail {rtl::lint $rtl_build/empty} "no Verilog sources*"
}

test rtl_compile_garbled {
    set copy [file join $rtl_build garbled]
    file mkdir $copy
    file copy -force $root/rtl $copy
    set handle [open $copy/rtl/interval_counter.v]
    set text [read $handle]
    close $handle
    set handle [open $copy/rtl/interval_counter.v w]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2}]]
    close $handle
    must_fail {rtl::compile $copy/rtl 4 $copy/k4.vvp} "iverilog failed*"
}

test rtl_verdict_pass {
    set lines [rtl::verdict timeline 0 "tb: case timeline\ntb: cycle 77 LOCK rises\nPASS timeline\n"]
    check {[llength $lines] == 3} $lines
}

test rtl_verdict_garbled {
    must_fail {rtl::verdict timeline 0 "tb: case timeline\ncycle 77 LOCK rises\nPASS timeline"} "*unexpected line*"
}

test rtl_verdict_error_line {
    must_fail {rtl::verdict timeline 0 "tb: error at cycle 3: LOCK differs\nPASS timeline"} "*LOCK differs*"
}

test rtl_verdict_no_pass {
    must_fail {rtl::verdict timeline 0 "tb: case timeline\n"} "*gave no PASS*"
    must_fail {rtl::verdict timeline 0 ""} "*gave no PASS*"
    must_fail {rtl::verdict timeline 0 "tb: case timeline\nPASS lock_exact"} "*"
}

test rtl_verdict_exit_code {
    must_fail {rtl::verdict timeline 1 "tb: case timeline\nPASS timeline"} "*exit code 1*"
}

test rtl_unknown_case {
    must_fail {rtl::case_settings no_such_case} "no bench case no_such_case"
    set image [rtl::compile $root/rtl 4 $rtl_build/unknown/k4.vvp]
    must_fail {rtl::run $image no_such_case 401} "bench case no_such_case failed*"
}

test rtl_missing_numerator {
    set image [rtl::compile $root/rtl 4 $rtl_build/numerator/k4.vvp]
    must_fail {rtl::run $image timeline ""} "bench case timeline failed*"
    must_fail {rtl::run $image timeline 0} "bench case timeline failed*"
}
