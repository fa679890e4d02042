# ==============================================================================
# test_benches.tcl    bench decks on fixture cells with known answers
# ==============================================================================

source $root/tests/bench_lib.tcl

# ------------------------------------------------------------------------------
# Resistor ratio
# ------------------------------------------------------------------------------

# Hand figures: R2/R1 = 1.01 and R3/R1 = 0.97, so the worst is 3 %, and the
# same with R2 and R3 exchanged
test ratio_worst_r3 {
    set figures [bench_figures bench/resistor_ratio.sp tests/cases/bench/ratio_r3_worse.spice {r1_kohm ratio_error_pct}]
    check {abs([dict get $figures ratio_error_pct] - 3.0) < 1e-6}
    check {abs([dict get $figures r1_kohm] - 10.0) < 1e-6}
}

test ratio_worst_r2 {
    set figures [bench_figures bench/resistor_ratio.sp tests/cases/bench/ratio_r2_worse.spice {ratio_error_pct}]
    check {abs([dict get $figures ratio_error_pct] - 3.0) < 1e-6}
}

test ratio_missing_cell {
    must_fail {bench_figures bench/resistor_ratio.sp tests/cases/bench/ratio_wrong_cell.spice {ratio_error_pct}} "*"
}

test ratio_missing_fixture {
    must_fail {bench_figures bench/resistor_ratio.sp tests/cases/bench/no_such_fixture.spice {ratio_error_pct}} "*"
}

# ------------------------------------------------------------------------------
# Starved inverter delay
# ------------------------------------------------------------------------------

# The fixture delays each edge by exactly 1 ns at VN = 1.2 V and 3 ns at
# 0.5 V. The slow run's 2 ns step blurs ideal edges by about 0.1 ns, which
# real stage edges of hundreds of nanoseconds do not feel.
test delay_line_figures {
    set figures [bench_figures bench/starved_inverter_delay.sp tests/cases/bench/delay_line_stage.spice \
        {delay_fast_ns delay_slow_ns tuning_ratio}]
    check {abs([dict get $figures delay_fast_ns] - 1.0) < 0.01} $figures
    check {abs([dict get $figures delay_slow_ns] - 3.0) < 0.15} $figures
    check {abs([dict get $figures tuning_ratio] - 3.0) < 0.15} $figures
}

test delay_missing_cell {
    must_fail {bench_figures bench/starved_inverter_delay.sp tests/cases/bench/ratio_r3_worse.spice {delay_fast_ns}} "*"
}

# ------------------------------------------------------------------------------
# Pair offset
# ------------------------------------------------------------------------------

# A source of 5 mV in series with INP must read 5 mV of offset in either sign,
# with vos_mv keeping the sign: INP's gate at INP - 5 mV needs INP 5 mV higher
test pair_offset_both_signs {
    set plus [bench_figures bench/pair_offset.sp tests/cases/bench/pair_offset_plus.spice {offset_mv vos_mv}]
    set minus [bench_figures bench/pair_offset.sp tests/cases/bench/pair_offset_minus.spice {offset_mv vos_mv}]
    check {abs([dict get $plus offset_mv] - 5.0) < 0.05} $plus
    check {abs([dict get $minus offset_mv] - 5.0) < 0.05} $minus
    check {abs([dict get $plus vos_mv] - 5.0) < 0.05} $plus
    check {abs([dict get $minus vos_mv] + 5.0) < 0.05} $minus
}

test pair_offset_missing_cell {
    must_fail {bench_figures bench/pair_offset.sp tests/cases/bench/ratio_r3_worse.spice {offset_mv}} "*"
}

# ------------------------------------------------------------------------------
# Mirror ratio
# ------------------------------------------------------------------------------

# The fixtures are 3 % off at one end of the output range and 1 % at the other,
# once at each end, and 1 % high or low at 0.9 V
test mirror_worst_either_end {
    foreach {fixture at_middle} {mirror_high_end 20.2 mirror_low_end 19.8} {
        set figures [bench_figures bench/mirror_ratio.sp tests/cases/bench/$fixture.spice {ratio_error_pct iout_ua}]
        check {abs([dict get $figures ratio_error_pct] - 3.0) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures iout_ua] - $at_middle) < 1e-3} "$fixture $figures"
    }
}

test mirror_missing_cell {
    must_fail {bench_figures bench/mirror_ratio.sp tests/cases/bench/ratio_r3_worse.spice {ratio_error_pct}} "*"
}

# ------------------------------------------------------------------------------
# Mirror pair
# ------------------------------------------------------------------------------

# One mirror of each fixture is 2 % high at 0.85 V with a slope of 5 %/V, the
# other 1 % low. Over 0.5 V to 1.2 V the sloped one is worst at 1.2 V with
# 3.75 %, and Iup - Idn is -4.75 % (DN worse) or +4.75 % (UP worse) there,
# which is 33.25 ps over 0.7 ns, just past the 30 ps row.
test mirror_pair_either_side {
    foreach {fixture sign} {pair_dn_worse -1 pair_up_worse 1} {
        set figures [bench_figures bench/mirror_pair.sp tests/cases/bench/$fixture.spice \
            {dn_error_pct up_error_pct dn_offset_pct up_offset_pct updn_pct spo_ps}]
        set sloped [expr {$sign < 0 ? "dn" : "up"}]
        set flat [expr {$sign < 0 ? "up" : "dn"}]
        check {abs([dict get $figures ${sloped}_error_pct] - 3.75) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures ${flat}_error_pct] - 1.0) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures ${sloped}_offset_pct] - 2.0) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures ${flat}_offset_pct] + 1.0) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures updn_pct] - $sign * 4.75) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures spo_ps] - $sign * 33.25) < 1e-2} "$fixture $figures"
    }
}

test mirror_pair_missing_cell {
    must_fail {bench_figures bench/mirror_pair.sp tests/cases/bench/mirror_high_end.spice {spo_ps}} "*"
}

# ------------------------------------------------------------------------------
# VCO
# ------------------------------------------------------------------------------

# Sine fixtures with a known frequency law. The linear one holds 40 MHz at
# 0.9 V on a 50 MHz/V line. The square-law one runs 12, 14.25, 21, 32.25
# and 48 MHz at the five points, so 40 MHz lies on the last segment, whose
# slope is 105 MHz/V, at 1.02381 V. Both draw 30 uA from 1.8 V.
test vco_frequency_law {
    foreach {fixture fmin fmax kvco lock} {
        vco_linear 20 50 50 0.9
        vco_square 12 48 105 1.02381
    } {
        set figures [bench_figures bench/vco.sp tests/cases/bench/$fixture.spice \
            {fmin_mhz fmax_mhz kvco_mhz_per_v lock_vctrl_v vco_idd_ua}]
        check {abs([dict get $figures fmin_mhz] - $fmin) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures fmax_mhz] - $fmax) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures kvco_mhz_per_v] - $kvco) < 1e-2} "$fixture $figures"
        check {abs([dict get $figures lock_vctrl_v] - $lock) < 1e-4} "$fixture $figures"
        check {abs([dict get $figures vco_idd_ua] - 30.0) < 1e-3} "$fixture $figures"
    }
}

# 45 to 60 MHz never holds 40 MHz, so the gain must not be printed
test vco_gain_needs_40_mhz {
    must_fail {bench_figures bench/vco.sp tests/cases/bench/vco_out_of_range.spice {kvco_mhz_per_v}} "*kvco_mhz_per_v missing*"
}

test vco_missing_cell {
    must_fail {bench_figures bench/vco.sp tests/cases/bench/mirror_high_end.spice {fmin_mhz}} "*"
}

# ------------------------------------------------------------------------------
# MIM ratio
# ------------------------------------------------------------------------------

# C1 = 100 fF, the worse of C2 and C3 2 % low, in both places; the unit is the
# sum over 24 units, 298.5 fF / 24 = 12.4375 fF
test mim_worst_either_capacitor {
    foreach fixture {mim_c3_worse mim_c2_worse} {
        set figures [bench_figures bench/mim_ratio.sp tests/cases/bench/$fixture.spice {ratio_error_pct c1_ff unit_ff}]
        check {abs([dict get $figures ratio_error_pct] - 2.0) < 1e-4} "$fixture $figures"
        check {abs([dict get $figures c1_ff] - 100.0) < 1e-3} "$fixture $figures"
        check {abs([dict get $figures unit_ff] - 12.4375) < 1e-3} "$fixture $figures"
    }
}

test mim_missing_cell {
    must_fail {bench_figures bench/mim_ratio.sp tests/cases/bench/ratio_r3_worse.spice {ratio_error_pct}} "*"
}

# ------------------------------------------------------------------------------
# MIM node load
# ------------------------------------------------------------------------------

# Plates of 100 fF, one top plate with 10 fF to VSS and 4 fF to the middle
# one, at either end. Alone the loads are 114, 104 and 100 fF, so the spread
# is 14 / 106 = 13.2075 %. Together the coupling carries no charge, the
# loads are 110, 100 and 100 fF and the spread 10 / 103.333 = 9.6774 %.
test mim_load_worst_either_end {
    foreach {fixture alone driven} {
        mim_load_c1_worse {114 104 100} {110 100 100}
        mim_load_c3_worse {100 104 114} {100 100 110}
    } {
        set figures [bench_figures bench/mim_load.sp tests/cases/bench/$fixture.spice \
            {load_alone_c1_ff load_alone_c2_ff load_alone_c3_ff load_all_c1_ff load_all_c2_ff
             load_all_c3_ff plate_c1_ff plate_c3_ff extra_c1_ff extra_c3_ff spread_alone_pct
             spread_all_pct}]
        check {abs([dict get $figures spread_alone_pct] - 13.207547) < 1e-4} "$fixture $figures"
        check {abs([dict get $figures spread_all_pct] - 9.677419) < 1e-4} "$fixture $figures"
        foreach index {1 2 3} load $alone {
            check {abs([dict get $figures load_alone_c${index}_ff] - $load) < 1e-4} "$fixture $figures"
        }
        foreach index {1 2 3} load $driven {
            check {abs([dict get $figures load_all_c${index}_ff] - $load) < 1e-4} "$fixture $figures"
        }
        foreach index {1 3} load [list [lindex $alone 0] [lindex $alone 2]] {
            check {abs([dict get $figures plate_c${index}_ff] - 100) < 1e-4} "$fixture $figures"
            check {abs([dict get $figures extra_c${index}_ff] - ($load - 100)) < 1e-4} "$fixture $figures"
        }
    }
}

# C3 of 100.505 fF gives 0.505 / 100.1683 = 0.5042 %, just past the rows,
# and 100.5 fF gives 0.4992 %, just inside
test mim_load_limits {
    foreach row {mim_load_spread_alone mim_load_spread_all} figure {spread_alone_pct spread_all_pct} {
        set limit [row_limit primitives $row max]
        set past [bench_figures bench/mim_load.sp tests/cases/bench/mim_load_past_limit.spice $figure]
        set inside [bench_figures bench/mim_load.sp tests/cases/bench/mim_load_inside_limit.spice $figure]
        check {abs([dict get $past $figure] - 0.504151) < 1e-4} $past
        check {abs([dict get $inside $figure] - 0.499168) < 1e-4} $inside
        check {[dict get $past $figure] > $limit && [dict get $past $figure] < $limit + 0.01} "$row $limit"
        check {[dict get $inside $figure] <= $limit} "$row $limit"
    }
}

test mim_load_missing_cell {
    must_fail {bench_figures bench/mim_load.sp tests/cases/bench/ratio_r3_worse.spice {spread_all_pct}} "*"
}

test mim_load_garbled_cell {
    must_fail {bench_figures bench/mim_load.sp tests/cases/bench/mim_load_garbled.spice {spread_all_pct}} "*"
}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

# Reading error of the ratio d / (d + delay) or of -delay / (d_hi - delay),
# with d = k (Cs + 50 fF - 90 fF) and d_hi = k (160 fF - Cs - 50 fF), after
# the two-point calibration, in fF
proc detector_nonlinearity {kind delay} {
    set k [expr {10.0 * log(2)}]
    set ratios {}
    for {set index 0} {$index < 11} {incr index} {
        set cs [expr {48.75 + 3.25 * $index}]
        if {$kind eq "span"} {
            set d [expr {$k * ($cs + 50 - 90)}]
            lappend ratios [expr {$d / ($d + $delay)}]
        } else {
            lappend ratios [expr {-$delay / ($k * (160 - $cs - 50) - $delay)}]
        }
    }
    set first [lindex $ratios 0]
    set gain [expr {32.5 / ([lindex $ratios end] - $first)}]
    set worst 0
    for {set index 0} {$index < 11} {incr index} {
        set cs [expr {48.75 + 3.25 * $index}]
        set reading [expr {48.75 + ([lindex $ratios $index] - $first) * $gain}]
        set worst [expr {max($worst, abs($reading - $cs))}]
    }
    return $worst
}

set detector_figures {dt_sense_48p75_ps dt_sense_65_ps dt_sense_81p25_ps dt_span_65_ps
    span_ps slope_ps_per_ff nonlinearity_ff selftest_ff settle_tau idd_ua}

# 10 kOhm paths: k = 10 kOhm ln 2 = 6.9315 ps/fF, the sense node 8.75 fF
# above the 90 fF replica at 48.75 fF, the span 70 fF. The node charges
# for 12.485 ns between the switch points of the 10 ps edges, so the 10 kOhm
# rise over 181.25 fF settles for 6.888 time constants. The current is
# 40 MHz x 1.8 V x (65 + 50 + 90 + 160) fF over the sweep, 26.28 uA.
test detector_linear_figures {
    set figures [bench_figures bench/detector.sp tests/cases/bench/detector_linear.spice $detector_figures]
    set k [expr {10.0 * log(2)}]
    check {abs([dict get $figures dt_sense_48p75_ps] - $k * 8.75) < 0.1} $figures
    check {abs([dict get $figures dt_sense_81p25_ps] - $k * 41.25) < 0.1} $figures
    check {abs([dict get $figures span_ps] - $k * 70) < 0.2} $figures
    check {abs([dict get $figures slope_ps_per_ff] - $k) < 0.005} $figures
    check {[dict get $figures nonlinearity_ff] < 0.02} $figures
    check {abs([dict get $figures selftest_ff] - 20) < 0.05} $figures
    check {abs([dict get $figures settle_tau] - 12.485 / 1.8125) < 0.005} $figures
    check {abs([dict get $figures idd_ua] - 26.28) < 0.05} $figures
}

# The slower side of the sense node sets the settling, the rise above and
# the fall here, both 10 kOhm over 181.25 fF
test detector_settle_either_edge {
    set figures [bench_figures bench/detector.sp tests/cases/bench/detector_slow_fall.spice $detector_figures]
    check {abs([dict get $figures settle_tau] - 12.485 / 1.8125) < 0.005} $figures
    check {abs([dict get $figures slope_ps_per_ff] - 8.0 * log(2)) < 0.005} $figures
}

# REP_HI delayed from FB by 200 ps bends the reading one way, worst at
# 61.75 fF, and REP_LO delayed from FB by 100 ps the other way, worst at
# 68.25 fF
test detector_nonlinearity_either_sign {
    foreach {fixture kind delay} {detector_span_follows span 200 detector_lo_follows lo 100} {
        set figures [bench_figures bench/detector.sp tests/cases/bench/$fixture.spice $detector_figures]
        set expected [detector_nonlinearity $kind $delay]
        check {abs([dict get $figures nonlinearity_ff] - $expected) < 0.02} "$fixture $expected $figures"
    }
}

# REP_HI no earlier than FB + delay moves only the 81.25 fF span, by the
# delay less 28.75 fF x k, which shrinks the calibrated gain and leaves the
# largest error at 78 fF
proc detector_bend {delay} {
    set k [expr {10.0 * log(2)}]
    set ratios {}
    for {set index 0} {$index < 11} {incr index} {
        set d [expr {$k * (8.75 + 3.25 * $index)}]
        lappend ratios [expr {$d / max($k * 70, $d + $delay)}]
    }
    set first [lindex $ratios 0]
    set gain [expr {32.5 / ([lindex $ratios end] - $first)}]
    set worst 0
    for {set index 0} {$index < 11} {incr index} {
        set reading [expr {48.75 + ([lindex $ratios $index] - $first) * $gain}]
        set worst [expr {max($worst, abs($reading - 48.75 - 3.25 * $index))}]
    }
    return $worst
}

test detector_nonlinearity_limit {
    set limit [row_limit readout detector_nonlinearity max]
    set past [bench_figures bench/detector.sp tests/cases/bench/detector_bend_past.spice nonlinearity_ff]
    set inside [bench_figures bench/detector.sp tests/cases/bench/detector_bend_inside.spice nonlinearity_ff]
    check {abs([dict get $past nonlinearity_ff] - [detector_bend 200]) < 0.02} $past
    check {abs([dict get $inside nonlinearity_ff] - [detector_bend 199.7]) < 0.02} $inside
    check {[dict get $past nonlinearity_ff] > $limit && [dict get $past nonlinearity_ff] < $limit + 0.03} "$limit $past"
    check {[dict get $inside nonlinearity_ff] <= $limit} "$limit $inside"
}

# Fixtures one step either side of a row's limit: the past one must cross
# it by less than the margin, the inside one must meet it
proc detector_limit_pair {row bound figure fixture margin} {
    set limit [row_limit readout $row $bound]
    set past [bench_figures bench/detector.sp tests/cases/bench/${fixture}_past.spice $figure]
    set inside [bench_figures bench/detector.sp tests/cases/bench/${fixture}_inside.spice $figure]
    set past [dict get $past $figure]
    set inside [dict get $inside $figure]
    if {$bound eq "min"} {
        check {$past < $limit && $past > $limit - $margin} "$row $limit $past"
        check {$inside >= $limit} "$row $limit $inside"
    } else {
        check {$past > $limit && $past < $limit + $margin} "$row $limit $past"
        check {$inside <= $limit} "$row $limit $inside"
    }
}

test detector_settle_limit {
    detector_limit_pair detector_settling min settle_tau detector_settle 0.02
}

test detector_span_limit {
    detector_limit_pair detector_span min span_ps detector_span 0.5
}

test detector_current_limit {
    detector_limit_pair detector_current max idd_ua detector_current 0.1
}

test detector_missing_cell {
    must_fail {bench_figures bench/detector.sp tests/cases/bench/ratio_r3_worse.spice {span_ps}} "*"
}

test detector_output_without_edges {
    must_fail {bench_figures bench/detector.sp tests/cases/bench/detector_no_edge.spice {span_ps}} "*"
}

# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

set pump_figures {icp_ua iup_ua idn_ua compliance_low_v compliance_high_v updn_pct spo_ps
    dummy_mv idd_on_ua idd_off_na}

# Each current is 1 % off its 0.85 V value half way between two points of
# the 20 mV grid. In the first fixture UP sets the high limit at 1.19 V and
# DN the low one at 0.37 V, with DN 10 % the larger, in the second DN sets
# 1.29 V and UP 0.43 V, with UP the larger. 10 % of Icp over 0.7 ns is 70 ps.
test pump_limits_either_current {
    foreach {fixture low high sign} {pump_up_high 0.37 1.19 -1 pump_dn_high 0.43 1.29 1} {
        set figures [bench_figures bench/charge_pump.sp tests/cases/bench/$fixture.spice $pump_figures]
        check {abs([dict get $figures compliance_low_v] - $low) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures compliance_high_v] - $high) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures icp_ua] - 6.0) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures updn_pct] - $sign * 10.0) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures spo_ps] - $sign * 70.0) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures dummy_mv] - 4.4) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures idd_on_ua] - 25.0) < 1e-6} "$fixture $figures"
        check {abs([dict get $figures idd_off_na] - 1.0) < 1e-6} "$fixture $figures"
    }
}

# Compliance from 0.51 V to 1.09 V, Icp 7.02 uA, UP 4.3 % above DN (30.1 ps)
# and 40.1 uA of supply, then Icp 4.48 uA with DN 4.3 % above UP
test pump_rows_just_past {
    set upper [bench_figures bench/charge_pump.sp tests/cases/bench/pump_past_upper.spice $pump_figures]
    set lower [bench_figures bench/charge_pump.sp tests/cases/bench/pump_past_lower.spice $pump_figures]
    foreach {row figures name value bound} [list \
            pump_compliance_low  $upper compliance_low_v  0.51  max \
            pump_compliance_high $upper compliance_high_v 1.09  min \
            pump_current         $upper icp_ua            7.02  max \
            pump_current         $lower icp_ua            4.48  min \
            pump_phase_offset    $upper spo_ps            30.1  max \
            pump_phase_offset    $lower spo_ps            -30.1 min \
            pump_supply_current  $upper idd_on_ua         40.1  max] {
        set limit [dict get [row_limits readout $row] $bound]
        set figure [dict get $figures $name]
        check {abs($figure - $value) < 1e-4} "$row $figures"
        if {$bound eq "max"} {
            check {$figure > $limit && $figure < $limit + 0.2} "$row $limit"
        } else {
            check {$figure < $limit && $figure > $limit - 0.2} "$row $limit"
        }
    }
}

# A mismatch sample takes the 0.85 V point alone and prints no sweep figure
test pump_sampled_point {
    set figures [bench_figures bench/charge_pump.sp tests/cases/bench/pump_sampled.spice {icp_ua spo_ps}]
    check {abs([dict get $figures icp_ua] - 6.0) < 1e-6} $figures
    check {abs([dict get $figures spo_ps] - 70.0) < 1e-6} $figures
    check {![dict exists $figures compliance_low_v] && ![dict exists $figures idd_on_ua]} $figures
}

test pump_missing_cell {
    must_fail {bench_figures bench/charge_pump.sp tests/cases/bench/ratio_r3_worse.spice {icp_ua}} "*"
}

test pump_garbled_cell {
    must_fail {bench_figures bench/charge_pump.sp tests/cases/bench/pump_garbled.spice {icp_ua}} "*"
}

test pump_missing_dummy_node {
    must_fail {bench_figures bench/charge_pump.sp tests/cases/bench/pump_no_dummy.spice {dummy_mv}} "*"
}

# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

# Hand figures: 1 / (2 pi 36 kOhm 6 pF) = 0.73683 MHz, and C1 C2 / (C1 + C2)
# = 0.24 pF puts the C2 pole at 18.4207 MHz. The low-frequency values read at
# 10 kHz, where (2 pi 10 kHz R C1)^2 = 1.843e-4, raise the zero by the square
# root of 1 + 2 x 1.843e-4 to 0.73697 MHz and give C1 + C2 as
# 0.25 + 6 / 1.000184 = 6.24890 pF.
test filter_ideal {
    set figures [bench_figures bench/loop_filter.sp tests/cases/bench/filter_ideal.spice \
        {zero_mhz pole_mhz ctotal_pf}]
    check {abs([dict get $figures zero_mhz] / 0.73697 - 1) < 2e-4} $figures
    check {abs([dict get $figures pole_mhz] / 18.4207 - 1) < 2e-4} $figures
    check {abs([dict get $figures ctotal_pf] - 6.24890) < 2e-4} $figures
}

# Every bound of every loop filter row, with a filter 0.5 % inside it and
# one 0.5 % past it
test filter_row_limits {
    foreach path [lsort [glob $root/tests/cases/bench/filter_*_m??_*.spice]] {
        regexp {filter_(zero|pole)_(.+)_(min|max)_(inside|past)\.spice$} [file tail $path] -> kind corner bound side
        set figure ${kind}_mhz
        set value [dict get [bench_figures bench/loop_filter.sp tests/cases/bench/[file tail $path] $figure] $figure]
        set limit [row_limit readout filter_${kind}_$corner $bound]
        set beyond [expr {$bound eq "max" ? $value > $limit : $value < $limit}]
        check {$beyond == ($side eq "past")} "[file tail $path]: $value against $bound $limit"
    }
}

test filter_missing_corner {
    must_fail {bench_figures bench/loop_filter.sp tests/cases/bench/filter_no_c2.spice {pole_mhz}} "*"
    must_fail {bench_figures bench/loop_filter.sp tests/cases/bench/filter_no_resistor.spice {zero_mhz}} "*"
}

test filter_garbled {
    must_fail {bench_figures bench/loop_filter.sp tests/cases/bench/filter_garbled.spice {zero_mhz}} "*"
    must_fail {bench_figures bench/loop_filter.sp tests/cases/bench/ratio_r3_worse.spice {zero_mhz}} "*"
}

# ------------------------------------------------------------------------------
# PFD
# ------------------------------------------------------------------------------

# The fixtures are written by tests/cases/bench/pfd_fixtures.sh, with edges
# placed exactly on the 20 ps ramps of the bench sources
set pfd_figures {overlap_ns up_width_ns dn_width_ns reset_ns updn_m2_ns updn_m1_ns updn_0_ns
    updn_p1_ns updn_p2_ns gain_ratio gain_ua_per_rad nonlinearity_ps}

proc pfd_run {fixture {names {}}} {
    global pfd_figures
    return [bench_figures bench/pfd.sp tests/cases/bench/pfd_$fixture.spice [concat $pfd_figures $names]]
}

# Ideal edges: UP minus DN equals the error, so the gain is 6 uA / 2 pi =
# 0.95493 uA/rad, and both outputs stay high from 28.01 to 30.51 ns
test pfd_linear_figures {
    set figures [pfd_run linear dead_zone_ps]
    foreach {name value} {overlap_ns 2.5 reset_ns 0.4 updn_m2_ns -2 updn_m1_ns -1 updn_0_ns 0
            updn_p1_ns 1 updn_p2_ns 2 gain_ratio 1 gain_ua_per_rad 0.95493 dead_zone_ps 1} {
        check {abs([dict get $figures $name] - $value) < 1e-4} "$name $figures"
    }
    check {[dict get $figures nonlinearity_ps] < 0.01} $figures
}

# UP rises 60 ps after DN and falls 110 ps before it, then the reverse. The
# overlap is 570 - 60 = 510 ps in both, where the earlier rise would give
# 570 ps and the later fall 620 ps.
test pfd_overlap_either_order {
    foreach {fixture up dn} {up_late 0.51 0.68 dn_late 0.68 0.51} {
        set figures [pfd_run $fixture]
        check {abs([dict get $figures overlap_ns] - 0.51) < 1e-4} "$fixture $figures"
        check {abs([dict get $figures up_width_ns] - $up) < 1e-4} "$fixture $figures"
        check {abs([dict get $figures dn_width_ns] - $dn) < 1e-4} "$fixture $figures"
    }
}

test pfd_overlap_limit {
    set limit [row_limit readout pfd_reset_overlap max]
    set inside [dict get [pfd_run overlap_inside] overlap_ns]
    set past [dict get [pfd_run overlap_past] overlap_ns]
    check {abs($inside - 0.68) < 1e-4 && $inside <= $limit} "$limit $inside"
    check {abs($past - 0.72) < 1e-4 && $past > $limit} "$limit $past"
}

# Losing D ps of the error from each side leaves a change of |e| - D, which
# reaches half the error from 2 D on: the grid step 5 ps for D = 2 ps and
# 7 ps for D = 3 ps
test pfd_dead_zone_limit {
    set limit [row_limit readout pfd_dead_zone max]
    set inside [dict get [pfd_run dead_inside dead_zone_ps] dead_zone_ps]
    set past [dict get [pfd_run dead_past dead_zone_ps] dead_zone_ps]
    check {$inside == 5 && $inside <= $limit} "$limit $inside"
    check {$past == 7 && $past > $limit} "$limit $past"
}

# With D ps lost, the points of the sweep lie at e - D sign(e). The least
# squares line through them has the slope 1 - D 7.2 / 10.52 per ns, and the
# largest distance, at 0.1 ns, is 0.931559 D: 9.1293 ps for D = 9.8 ps and
# 10.5266 ps for D = 11.3 ps. Neither has a dead zone inside the grid.
test pfd_nonlinearity_limit {
    set limit [row_limit readout pfd_nonlinearity max]
    set inside [pfd_run bend_inside]
    set past [pfd_run bend_past]
    set inside_value [dict get $inside nonlinearity_ps]
    set past_value [dict get $past nonlinearity_ps]
    check {abs($inside_value - 9.1293) < 1e-3 && $inside_value <= $limit} "$limit $inside"
    check {abs($past_value - 10.5266) < 1e-3 && $past_value > $limit} "$limit $past"
    check {abs([dict get $past gain_ratio] - (1 - 0.0113 * 7.2 / 10.52)) < 1e-5} $past
    check {![dict exists $past dead_zone_ps]} $past
}

# Digital flip-flops whose UP starts set. FB must not spend its first edge
# on that state, or FB 2 ns early reads as REF 4 ns early. The inputs are
# sensed on the 20 ps step, hence the looser tolerance.
test pfd_initial_state {
    set figures [pfd_run starts_set]
    foreach {name value} {updn_m2_ns -2 updn_m1_ns -1 updn_0_ns 0 updn_p1_ns 1 updn_p2_ns 2} {
        check {abs([dict get $figures $name] - $value) < 0.02} "$name $figures"
    }
    check {abs([dict get $figures overlap_ns] - 0.5) < 0.02} $figures
}

test pfd_dead_zone_beyond_grid {
    must_fail {pfd_run bend_inside dead_zone_ps} "*dead_zone_ps missing*"
}

test pfd_output_stuck_low {
    must_fail {pfd_run dn_stuck} "*"
}

test pfd_missing_cell {
    must_fail {bench_figures bench/pfd.sp tests/cases/bench/vco_linear.spice {overlap_ns}} "*"
}

# ------------------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------------------

# The fixtures' windows are ideal lines and their flops sample through ideal
# switches, which read up to 3 ps off at the bench's 25 ps step. Each sign
# is measured on its own, with the two windows in both orders.
test window_either_sign {
    foreach {fixture lag lead} {window_lag80_lead60 80 60 window_lag60_lead80 60 80} {
        set figures [bench_figures bench/lock_window.sp tests/cases/bench/$fixture.spice \
            {window_lag_ps window_lead_ps miss_capture stuck_capture}]
        check {abs([dict get $figures window_lag_ps] - $lag) < 3} "$fixture $figures"
        check {abs([dict get $figures window_lead_ps] - $lead) < 3} "$fixture $figures"
        check {[dict get $figures miss_capture] == 1} "$fixture $figures"
        check {[dict get $figures stuck_capture] == 1} "$fixture $figures"
    }
}

# 104 ps passes the rows' max and 46 ps their min, for either sign
test window_past_limits {
    set low [row_limit readout window_lag min]
    set high [row_limit readout window_lag max]
    check {[row_limit readout window_lead min] == $low && [row_limit readout window_lead max] == $high}
    foreach {fixture wide narrow} {window_lag104_lead46 lag lead window_lag46_lead104 lead lag} {
        set figures [bench_figures bench/lock_window.sp tests/cases/bench/$fixture.spice \
            {window_lag_ps window_lead_ps}]
        check {[dict get $figures window_${wide}_ps] > $high} "$fixture $figures"
        check {[dict get $figures window_${narrow}_ps] < $low} "$fixture $figures"
    }
}

# MISS that falls with the error is the failing case of review C3: a steady
# lag is never seen at a REF edge, and no window is printed
test window_pulse_not_held {
    set figures [bench_figures bench/lock_window.sp tests/cases/bench/window_pulse_only.spice \
        {miss_capture stuck_capture}]
    check {[dict get $figures miss_capture] == 0} $figures
    check {[dict get $figures stuck_capture] == 1} $figures
    must_fail {bench_figures bench/lock_window.sp tests/cases/bench/window_pulse_only.spice {window_lag_ps}} \
        "*window_lag_ps missing*"
}

test window_stuck_blind {
    set figures [bench_figures bench/lock_window.sp tests/cases/bench/window_stuck_blind.spice \
        {window_lag_ps window_lead_ps miss_capture stuck_capture}]
    check {[dict get $figures miss_capture] == 1} $figures
    check {[dict get $figures stuck_capture] == 0} $figures
}

test window_missing_cell {
    must_fail {bench_figures bench/lock_window.sp tests/cases/bench/ratio_r3_worse.spice {window_lag_ps}} "*"
}

test window_garbled_cell {
    must_fail {bench_figures bench/lock_window.sp tests/cases/bench/window_garbled.spice {window_lag_ps}} "*"
}
