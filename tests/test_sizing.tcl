# ==============================================================================
# test_sizing.tcl    loop sizing script: bounds, inputs, hand check
# ==============================================================================

set sizing_cases $root/tests/cases/sizing
set moved_point  $sizing_cases/moved_point.txt

# Figures, verdicts and exit status of one run
proc sizing {args} {
    global root
    set status 0
    if {[catch {exec tclsh $root/sizing/loop.tcl {*}$args 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $text
        }
        set status [lindex $code 2]
    }
    set run [dict create status $status text $text]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) += (\S+)$} $line -> name value]} {
            dict set run $name $value
        } elseif {[regexp {^(PASS|FAIL) bound (\w+) } $line -> verdict name]} {
            dict set run bound_$name $verdict
        }
    }
    return $run
}

# Inputs on top of the moved point
proc expect_bound {bound verdict status args} {
    global moved_point
    set run [sizing -file $moved_point {*}$args]
    check {[dict exists $run bound_$bound]} "for $args"
    check {[dict get $run bound_$bound] eq $verdict} "for $args"
    check {[dict get $run status] == $status} "for $args"
}

proc expect_refusal {pattern args} {
    set run [sizing {*}$args]
    check {[dict get $run status] == 2} "for $args"
    check {[string match $pattern [dict get $run text]]} "for $args"
    check {[string first PASS [dict get $run text]] < 0} "for $args"
}

# ------------------------------------------------------------------------------
# Default sizing
# ------------------------------------------------------------------------------

# The moved point is the script's own default
test sizing_defaults_pass {
    foreach kvco {60 90} {
        set run [sizing -kvco_mhz_v $kvco]
        check {[dict get $run text] eq [dict get [sizing -file $moved_point -kvco_mhz_v $kvco] text]}
        check {[dict get $run status] == 0} "at $kvco MHz/V"
        foreach bound {ref_over_fc margin_deg pole_over_fc settling_tau} {
            check {[dict get $run bound_$bound] eq "PASS"} "at $kvco MHz/V"
        }
    }
}

# The starting point crosses near 3.6 MHz with about 40 degrees of margin,
# and at 90 MHz/V misses the crossover bound as well
test sizing_starting_point {
    set run [sizing -file $sizing_cases/starting_point.txt]
    check {[dict get $run status] == 1}
    check {[dict get $run bound_margin_deg] eq "FAIL"}
    check {[dict get $run bound_ref_over_fc] eq "PASS"}
    check {abs([dict get $run fc_mhz] - 3.6) < 0.05}
    check {abs([dict get $run margin_deg] - 40) < 0.5}

    set run [sizing -file $sizing_cases/starting_point.txt -kvco_mhz_v 90]
    check {[dict get $run bound_margin_deg] eq "FAIL"}
    check {[dict get $run bound_ref_over_fc] eq "FAIL"}
}

# ------------------------------------------------------------------------------
# Bounds just passed and just missed
# ------------------------------------------------------------------------------

# 12.5 ns / 6 over 203.25 fF puts the bound at Rdet 10.25 kOhm
test sizing_settling_bound {
    expect_bound settling_tau PASS 0 -rdet_kohm 10.2
    expect_bound settling_tau FAIL 1 -rdet_kohm 10.3
}

# At 21 MHz the half period still holds 6 time constants at the pole bound
test sizing_pole_bound {
    expect_bound pole_over_fc PASS 0 -ref_mhz 21 -rdet_kohm 18.6
    expect_bound pole_over_fc FAIL 1 -ref_mhz 21 -rdet_kohm 18.9
}

# fc is 2.087 MHz and does not depend on REF
test sizing_crossover_bound {
    expect_bound ref_over_fc PASS 0 -ref_mhz 21
    expect_bound ref_over_fc FAIL 1 -ref_mhz 20.7
}

test sizing_margin_bound {
    expect_bound margin_deg PASS 0 -r_kohm 24.2
    expect_bound margin_deg FAIL 1 -r_kohm 24
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test sizing_missing_file {
    expect_refusal "*cannot read input file*" -file $sizing_cases/absent.txt
}

test sizing_garbled_file {
    expect_refusal "*icp_ua 'twenty' is not a number*" -file $sizing_cases/garbled_word.txt
    expect_refusal "*c2_pf -0.6 is negative*" -file $sizing_cases/garbled_negative.txt
    expect_refusal "*ref_mhz must be above zero*" -file $sizing_cases/garbled_zero.txt
    expect_refusal "*unknown input 'icp'*" -file $sizing_cases/garbled_name.txt
    expect_refusal "*expected 'name value'*" -file $sizing_cases/garbled_no_value.txt
    expect_refusal "*r_kohm given twice*" -file $sizing_cases/garbled_twice.txt
}

test sizing_garbled_options {
    expect_refusal "*kvco_mhz_v must be above zero*" -kvco_mhz_v 0
    expect_refusal "*rdet_kohm -8 is negative*" -rdet_kohm -8
    expect_refusal "*unknown input 'gain'*" -gain 3
    expect_refusal "*usage*" -icp_ua
    expect_refusal "*is not a number*" -c1_pf 6p
    expect_refusal "*is not a number*" -c1_pf 0x10
    expect_refusal "*out of range*" -c1_pf 1e999
}

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------

# Kvco in rad/s/V over 2 pi is Kvco in Hz/V, 60e6
# fn   = sqrt(20e-6 * 60e6 / 6e-12) / (2 pi) = sqrt(2e14) / 6.28319
#      = 1.41421e7 / 6.28319 = 2.25079 MHz
# zeta = (20e3 / 2) * sqrt(20e-6 * 6e-12 * 60e6) = 10e3 * sqrt(7.2e-9)
#      = 10e3 * 8.48528e-5 = 0.848528
test sizing_hand_check {
    set run [sizing -file $sizing_cases/starting_point.txt]
    check {abs([dict get $run fn_mhz] - 2.25079) < 1e-4}
    check {abs([dict get $run damping] - 0.848528) < 1e-4}
}

# ------------------------------------------------------------------------------
# Corner report
# ------------------------------------------------------------------------------

# doc/loop_corners.txt must be what make sizing-report writes today
test sizing_corner_report_current {
    set lines [list "# generated by make sizing-report from sizing/corners/*.txt"]
    foreach corner {tt ss_hot ff_cold} {
        set run [sizing -file $root/sizing/corners/$corner.txt]
        check {[dict get $run status] == 0} "$corner fails a bound"
        lappend lines "" "\[$corner\]" {*}[split [dict get $run text] \n]
    }
    set handle [open $root/doc/loop_corners.txt]
    set committed [string trimright [read $handle] \n]
    close $handle
    check {$committed eq [join $lines \n]} "doc/loop_corners.txt is out of date"
}
