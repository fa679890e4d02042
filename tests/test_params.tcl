# ==============================================================================
# test_params.tcl    parameter limits of the primitive procs
# ==============================================================================

foreach file [glob $root/layout/gavel/*.tcl] {
    source $file
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

test ring_width_limits {
    gavel::guard_ring_params -width 0.41
    gavel::guard_ring_params -width 2.0
    must_fail {gavel::guard_ring_params -width 0.405} "*width 0.405 is outside*"
    must_fail {gavel::guard_ring_params -width 2.005} "*width 2.005 is outside*"
}

test ring_box_limits {
    gavel::guard_ring_params -box {0 0 2 200}
    gavel::guard_ring_params -box {0 0 200 2}
    must_fail {gavel::guard_ring_params -box {0 0 1.995 5}} "*box width 1.995*"
    must_fail {gavel::guard_ring_params -box {0 0 5 200.005}} "*box height 200.005*"
}

test ring_garbled {
    must_fail {gavel::guard_ring_params -type q} "*type 'q'*"
    must_fail {gavel::guard_ring_params -width wide} "*not a number*"
    must_fail {gavel::guard_ring_params -box {0 0 5}} "*not four numbers*"
    must_fail {gavel::guard_ring_params -box {0 0 5 x}} "*not a number*"
    must_fail {gavel::guard_ring_params -probe 2} "*probe '2'*"
    must_fail {gavel::guard_ring_params -size 3} "*unknown option*"
}

test ring_names {
    check {[dict get [gavel::guard_ring_params -type n -box {0 0 8 4} -width 0.8] name] eq "gavel_guard_ring_n_8x4_w0p8"}
    check {[dict get [gavel::guard_ring_params -probe 0] name] eq "gavel_guard_ring_p_5x5_w0p41_bare"}
    check {[dict get [gavel::guard_ring_params -type n] port] eq "VDD"}
}

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

test resistor_length_limits {
    gavel::resistor_array_params -length 1
    gavel::resistor_array_params -length 20
    must_fail {gavel::resistor_array_params -length 0.995} "*length 0.995 is outside*"
    must_fail {gavel::resistor_array_params -length 20.005} "*length 20.005 is outside*"
}

test resistor_count_limits {
    gavel::resistor_array_params -segments 2 -count 2 -dummies 1
    gavel::resistor_array_params -segments 8 -count 4 -dummies 2
    must_fail {gavel::resistor_array_params -segments 10} "*segments 10 is outside*"
    must_fail {gavel::resistor_array_params -segments 3} "*odd*"
    must_fail {gavel::resistor_array_params -count 1} "*count 1 is outside*"
    must_fail {gavel::resistor_array_params -count 5} "*count 5 is outside*"
    must_fail {gavel::resistor_array_params -dummies 0} "*dummies 0 is outside*"
    must_fail {gavel::resistor_array_params -dummies 3} "*dummies 3 is outside*"
}

test resistor_garbled {
    must_fail {gavel::resistor_array_params -width 0.7} "*width '0.7'*"
    must_fail {gavel::resistor_array_params -segments 2.5} "*not a whole number*"
    must_fail {gavel::resistor_array_params -length ""} "*not a number*"
    must_fail {gavel::resistor_array_params -rows 2} "*unknown option*"
}

# ------------------------------------------------------------------------------
# Starved inverter
# ------------------------------------------------------------------------------

test inverter_limits {
    gavel::starved_inverter_params -wn 0.42 -wp 0.42 -swn 0.42 -swp 0.42 -l 0.15 -sl 0.15
    gavel::starved_inverter_params -wn 8 -wp 8 -swn 8 -swp 8 -l 4 -sl 4
    must_fail {gavel::starved_inverter_params -wn 0.415} "*wn 0.415 is outside*"
    must_fail {gavel::starved_inverter_params -swp 8.005} "*swp 8.005 is outside*"
    must_fail {gavel::starved_inverter_params -l 0.145} "*l 0.145 is outside*"
    must_fail {gavel::starved_inverter_params -sl 4.005} "*sl 4.005 is outside*"
}

test inverter_garbled {
    must_fail {gavel::starved_inverter_params -wn x} "*not a number*"
    must_fail {gavel::starved_inverter_params -w 1} "*unknown option*"
}

# ------------------------------------------------------------------------------
# Differential pair
# ------------------------------------------------------------------------------

test pair_limits {
    gavel::diff_pair_params -w 0.42 -l 0.15 -fingers 2 -rows 1
    gavel::diff_pair_params -w 5 -l 2 -fingers 8 -rows 2
    must_fail {gavel::diff_pair_params -w 0.415} "*w 0.415 is outside*"
    must_fail {gavel::diff_pair_params -w 5.005} "*w 5.005 is outside*"
    must_fail {gavel::diff_pair_params -l 0.145} "*l 0.145 is outside*"
    must_fail {gavel::diff_pair_params -l 2.005} "*l 2.005 is outside*"
    must_fail {gavel::diff_pair_params -fingers 10} "*fingers 10 is outside*"
    must_fail {gavel::diff_pair_params -fingers 3} "*odd*"
    must_fail {gavel::diff_pair_params -rows 3} "*rows 3 is outside*"
    must_fail {gavel::diff_pair_params -rows 0} "*rows 0 is outside*"
}

test pair_garbled {
    must_fail {gavel::diff_pair_params -type x} "*type 'x'*"
    must_fail {gavel::diff_pair_params -fingers two} "*not a whole number*"
    must_fail {gavel::diff_pair_params -width 1} "*unknown option*"
}

# ------------------------------------------------------------------------------
# Current mirror
# ------------------------------------------------------------------------------

test mirror_limits {
    gavel::current_mirror_params -w 0.42 -l 0.15 -ratio 1 -cascode 0
    gavel::current_mirror_params -w 8 -l 2 -ratio 4 -cascode 1 -cl 1
    gavel::current_mirror_params -w 8 -l 8 -ratio 1 -cascode 1 -cl 1
    gavel::current_mirror_params -cascode 1 -cl 0.15
    must_fail {gavel::current_mirror_params -w 0.415} "*w 0.415 is outside*"
    must_fail {gavel::current_mirror_params -w 8.005} "*w 8.005 is outside*"
    must_fail {gavel::current_mirror_params -l 0.145} "*l 0.145 is outside*"
    must_fail {gavel::current_mirror_params -l 8.005} "*l 8.005 is outside*"
    must_fail {gavel::current_mirror_params -ratio 0} "*ratio 0 is outside*"
    must_fail {gavel::current_mirror_params -ratio 5} "*ratio 5 is outside*"
    must_fail {gavel::current_mirror_params -cascode 1 -cl 0.145} "*cl 0.145 is outside*"
    must_fail {gavel::current_mirror_params -cascode 1 -cl 1.005} "*cl 1.005 is outside*"
}

test mirror_garbled {
    must_fail {gavel::current_mirror_params -cascode yes} "*cascode 'yes'*"
    must_fail {gavel::current_mirror_params -ratio 1.5} "*not a whole number*"
    must_fail {gavel::current_mirror_params -gain 2} "*unknown option*"
}

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------

test mim_limits {
    gavel::mim_array_params -unit_ff 9.25 -units 2 -count 2 -dummies 0
    gavel::mim_array_params -unit_ff 200 -units 8 -count 4 -dummies 1
    must_fail {gavel::mim_array_params -unit_ff 9.245} "*unit_ff 9.245 is outside*"
    must_fail {gavel::mim_array_params -unit_ff 200.005} "*unit_ff 200.005 is outside*"
    must_fail {gavel::mim_array_params -units 10} "*units 10 is outside*"
    must_fail {gavel::mim_array_params -units 3} "*odd*"
    must_fail {gavel::mim_array_params -count 1} "*count 1 is outside*"
    must_fail {gavel::mim_array_params -count 5} "*count 5 is outside*"
    must_fail {gavel::mim_array_params -dummies 2} "*dummies 2 is outside*"
}

test mim_garbled {
    must_fail {gavel::mim_array_params -unit_ff big} "*not a number*"
    must_fail {gavel::mim_array_params -side 3} "*unknown option*"
}

test mim_unit_list_limits {
    gavel::mim_array_params -units {1 16 16} -count 3
    gavel::mim_array_params -units {2 1 4 6} -count 4
    must_fail {gavel::mim_array_params -units {0 4 1} -count 3} "*units 0 is outside*"
    must_fail {gavel::mim_array_params -units {4 17 1} -count 3} "*units 17 is outside*"
    must_fail {gavel::mim_array_params -units {3 8 1} -count 3} "*2 odd counts*"
    must_fail {gavel::mim_array_params -units {4 8} -count 3} "*gives 2 capacitors, not 3*"
    must_fail {gavel::mim_array_params -units {4 8 1 2} -count 3} "*gives 4 capacitors, not 3*"
}

test mim_unit_list_garbled {
    must_fail {gavel::mim_array_params -units {4 eight 1} -count 3} "*units 'eight' is not a whole number*"
    must_fail {gavel::mim_array_params -units {4 8 1.5} -count 3} "*not a whole number*"
    must_fail {gavel::mim_array_params -units "4 \{8 1" -count 3} "*is not a list*"
}

test mim_unit_list_names {
    check {[dict get [gavel::mim_array_params -unit_ff 16.25 -units {4 8 1} -count 3] name] eq "gavel_mim_array_c16p25_u4_8_1_n3_d1"}
    check {[dict get [gavel::mim_array_params -unit_ff 16.25 -units 8 -count 3] name] eq "gavel_mim_array_c16p25_u8_n3_d1"}
    check {[dict get [gavel::mim_array_params -units 8 -count 3] counts] eq {8 8 8}}
}

# Every capacitor's centroid is the centre, the odd one on the centre unit
test mim_unit_list_pattern {
    set side [gavel::mim_side 16.25]
    foreach units {{4 8 1} {8 4 1} {1 2 6} {2 2 4 1}} {
        lassign [gavel::mim_shape $units $side 1] rows columns
        set pattern [gavel::mim_pattern $units $rows $columns]
        check {$rows % 2 == 1 && $columns % 2 == 1} "$units: $rows x $columns"
        foreach number $units net [lsort -integer [lsort -unique [concat {*}$pattern]]] {
            set found 0
            set sx 0
            set sy 0
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    if {[lindex $pattern $row $column] == $net} {
                        incr found
                        incr sx [expr {2 * $column - ($columns - 1)}]
                        incr sy [expr {2 * $row - ($rows - 1)}]
                    }
                }
            }
            check {$found == $number && $sx == 0 && $sy == 0} "$units: capacitor $net"
        }
    }
    must_fail {gavel::mim_pattern {4 8 1} 2 6} "*does not hold*"
}

# ------------------------------------------------------------------------------
# MIM bank
# ------------------------------------------------------------------------------

test mim_bank_limits {
    gavel::mim_bank_params -caps_ff 9.25 -side 2
    gavel::mim_bank_params -caps_ff {8000 8000 8000 8000} -side 30
    must_fail {gavel::mim_bank_params -caps_ff 9.245} "*caps_ff 9.245 is outside*"
    must_fail {gavel::mim_bank_params -caps_ff {6000 8000.005}} "*caps_ff 8000.005 is outside*"
    must_fail {gavel::mim_bank_params -side 1.995} "*side 1.995 is outside*"
    must_fail {gavel::mim_bank_params -side 30.005} "*side 30.005 is outside*"
    must_fail {gavel::mim_bank_params -caps_ff {}} "*count 0 is outside*"
    must_fail {gavel::mim_bank_params -caps_ff {100 100 100 100 100}} "*count 5 is outside*"
    must_fail {gavel::mim_bank_params -caps_ff 15 -side 2} "*under the 2 um unit*"
}

test mim_bank_garbled {
    must_fail {gavel::mim_bank_params -caps_ff {6000 big}} "*caps_ff 'big' is not a number*"
    must_fail {gavel::mim_bank_params -caps_ff "6000 \{250"} "*is not a list*"
    must_fail {gavel::mim_bank_params -side wide} "*not a number*"
    must_fail {gavel::mim_bank_params -units 4} "*unknown option*"
}

# Hand count: 6000 fF over 30 um units of 1,818 fF takes four of 1,500 fF,
# 27.24 um square, and 250 fF one unit of 11.03 um
test mim_bank_units {
    set params [gavel::mim_bank_params -caps_ff {6000 250} -side 30]
    check {[dict get $params name] eq "gavel_mim_bank_c6000_250_s30"}
    lassign [dict get $params groups] first second
    check {[dict get $first units] == 4 && [dict get $first side] == 27.24}
    check {[dict get $first rows] == 2 && [dict get $first columns] == 2}
    check {[dict get $second units] == 1 && [dict get $second side] == 11.03}
    set params [gavel::mim_bank_params -caps_ff {1000 1000} -side 10]
    lassign [dict get $params groups] first
    check {[dict get $first units] == 5 && [dict get $first side] == 9.85}
    check {[dict get $first rows] == 2 && [dict get $first columns] == 3}
}

# A capacitor just over the largest unit takes a second unit, one just
# under stays one unit no larger than the side
test mim_bank_unit_edge {
    set limit [gavel::mim_unit_limit 10]
    set group [gavel::mim_bank_group [expr {$limit - 1}] 10]
    check {[dict get $group units] == 1 && [dict get $group side] <= 10}
    set group [gavel::mim_bank_group [expr {$limit + 1}] 10]
    check {[dict get $group units] == 2}
}

test option_without_value {
    must_fail {gavel::resistor_array_params -width} "*option '-width' has no value*"
}
