# ==============================================================================
# test_query.tcl    layout query: parsing, groups, centroids, dummies, rings
# ==============================================================================

source $root/layout/query/query.tcl

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# Device lines in the form Magic writes them, positions in internal units
proc ext_fet {type x gate source drain args} {
    array set option {-w 200 -l 30 -body VSS -y 0}
    array set option $args
    set y $option(-y)
    return "device msubckt sky130_fd_pr__${type}fet_01v8 $x $y [expr {$x + 1}] [expr {$y + 1}]\
        l=$option(-l) w=$option(-w) \"$option(-body)\" \"$gate\" 60 0\
        \"$source\" 200 12400,524 \"$drain\" 200 12400,524"
}

proc ext_res {x end1 end2 args} {
    array set option {-l 168 -body VSS -y 0}
    array set option $args
    set y $option(-y)
    return "device rsubckt sky130_fd_pr__res_high_po_0p35 $x $y [expr {$x + 1}] [expr {$y + 1}]\
        l=$option(-l) \"$option(-body)\" \"a_${x}_${y}#\" 0 0\
        \"$end1\" 70 30240,1004 \"$end2\" 70 30240,1004"
}

proc ext_cap {x y top bottom} {
    return "device csubckt sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$x + 1}] [expr {$y + 1}]\
        w=400 l=400 \"None\" \"$top\" 1600 0 \"$bottom\" 0 160000,1600"
}

proc ext_text {ports lines} {
    set text [list "version 8.3" "tech sky130A" "scale 1000 1 500000"]
    set index 0
    foreach port $ports {
        lappend text "port \"$port\" [incr index] 0 0 10 10 m1"
    }
    return [join [concat $text $lines] \n]
}

proc devices_of {ports lines} {
    return [dict get [query::parse_ext [ext_text $ports $lines]] devices]
}

proc names_of {groups} {
    set names {}
    foreach group $groups {
        lappend names [dict get $group name]
    }
    return [lsort $names]
}

proc matched_names {devices ports} {
    set result {}
    foreach set [query::matched_sets [query::groups $devices $ports]] {
        lappend result [names_of [dict get $set groups]]
    }
    return $result
}

# Two resistors of two segments, stripes D 1 2 2 1 D at a pitch of 166
proc array_records {{shift 0} {right_dummy 1}} {
    set lines [list [ext_res 0 VSS VSS] [ext_res 166 P1 m1] [ext_res 332 P2 m2] [ext_res 498 N2 m2] \
        [ext_res [expr {664 + $shift}] N1 m1]]
    if {$right_dummy} {
        lappend lines [ext_res 830 VSS VSS]
    }
    return $lines
}

set array_ports {P1 N1 P2 N2 VSS}

# Ring of tap rects around the inner box, with a cut across its left side
proc ring_of_rects {type x1 y1 x2 y2 width {cut ""}} {
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set rects [list [list $type $ox1 $oy1 $ox2 $y1] [list $type $ox1 $y2 $ox2 $oy2] \
        [list $type $x2 $y1 $ox2 $y2]]
    if {$cut eq ""} {
        lappend rects [list $type $ox1 $y1 $x1 $y2]
    } else {
        lappend rects [list $type $ox1 $y1 $x1 $cut] [list $type $ox1 [expr {$cut + 1}] $x1 $y2]
    }
    return $rects
}

proc fixed_node {name args} {
    return $name
}

# Outline rects of the resistors of array_records: body and both heads
proc array_outlines {} {
    set rects {}
    foreach x {0 166 332 498 664 830} {
        lappend rects [list ppolyres $x 0 [expr {$x + 70}] 168] \
            [list xpolycontact $x -60 [expr {$x + 70}] 0] [list xpolycontact $x 168 [expr {$x + 70}] 228]
    }
    return $rects
}

# Channel of a MOSFET with its source and drain diffusion
proc fet_outline {type x y {w 10} {l 10}} {
    return [list [list ${type}mos $x $y [expr {$x + $l}] [expr {$y + $w}]] \
        [list ${type}diff [expr {$x - 8}] $y $x [expr {$y + $w}]] \
        [list ${type}diff [expr {$x + $l}] $y [expr {$x + $l + 8}] [expr {$y + $w}]]]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test query_ext_fields {
    set text [join [list "version 8.3" "tech sky130A" \
        {port "VSS" 6 -162 -188 -102 -128 m1} \
        {device msubckt sky130_fd_pr__nfet_01v8 340 0 341 1 l=30 w=200 "VSS" "IN" 60 0 "a_162_0#" 200 12400,524 "OUT" 200 12400,524} \
        {device rsubckt sky130_fd_pr__res_high_po_0p35 664 0 665 1 l=168 "VSS" "a_664_0#" 0 0 "N1" 70 30240,1004 "a_166_n432#" 70 30240,1004} \
        {device csubckt sky130_fd_pr__cap_mim_m3_1 200 200 201 201 w=1600 l=1600 "None" "B" 3200 0 "A" 0 4000000,8000}] \n]
    set ext [query::parse_ext $text]
    check {[dict get $ext ports] eq {VSS {-162 -188 -102 -128}}}
    lassign [dict get $ext devices] mos resistor mim
    check {[dict get $mos kind] eq "mos" && [dict get $mos channel] eq "n"}
    check {[dict get $mos x] == 340 && [dict get $mos y] == 0}
    check {[dict get $mos w] == 200 && [dict get $mos l] == 30}
    check {[dict get $mos body] eq "VSS" && [dict get $mos gate] eq "IN"}
    check {[dict get $mos terminals] eq {a_162_0# OUT}}
    check {[dict get $resistor kind] eq "resistor" && [dict get $resistor w] eq ""}
    check {[dict get $resistor l] == 168 && [dict get $resistor body] eq "VSS"}
    check {[dict get $resistor terminals] eq {N1 a_166_n432#}}
    check {[dict get $mim terminals] eq {B A} && [dict get $mim body] eq "None"}
}

test query_ext_garbled {
    must_fail {query::parse_ext [ext_text {} {"frobnicate 1 2"}]} "*is not understood*"
    must_fail {query::parse_ext [ext_text {} {{device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=30 w=200 "VSS" "G" 60 0 "S" 200}}]} "*not 1 + 3n*"
    must_fail {query::parse_ext [ext_text {} {{device msubckt sky130_fd_pr__nfet_01v8 0 x 1 1 l=30 w=200 "VSS" "G" 60 0 "S" 200 0 "D" 200 0}}]} "*'x' is not an integer*"
    must_fail {query::parse_ext [ext_text {} {{device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=30 "VSS" "G" 60 0 "S" 200 0 "D" 200 0}}]} "*has no w*"
    must_fail {query::parse_ext [ext_text {} {{device subckt sky130_fd_pr__diode_pw2nd_05v5 0 0 1 1 "VSS" "A" 0 0 "B" 0 0}}]} "*no rule for device*"
    must_fail {query::parse_ext [ext_text {} {{device resistor sky130_fd_pr__res_high_po_0p35 0 0 1 1 l=168 "VSS" "R" 0 0 "A" 0 0 "B" 0 0}}]} "*class resistor, not rsubckt*"
    must_fail {query::parse_ext [ext_text {} {{device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=30 w=200 "VSS" "G" 60 0 "S" 200 0 "D}}]} "*garbled*"
    must_fail {query::parse_ext [ext_text {} {{use inner inner_0 1 0 0 0 1 0}}]} "*not flat*"
    must_fail {query::parse_ext [ext_text {} {{port "A" 1 0 0 10 m1}}]} "*garbled*"
    must_fail {query::parse_ext "tech sky130A"} "*no 'version' line*"
    must_fail {query::parse_ext ""} "*no 'version' line*"
    must_fail {query::read_ext $root/tests/cases/query/query_none.ext} "*missing or unreadable*"
}

test query_mag_garbled {
    set good "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect 0 0 10 10\n<< end >>"
    check {[dict get [query::parse_mag $good] rects] eq {{psubdiff 0 0 10 10}}}
    must_fail {query::parse_mag [string map {"rect 0 0 10 10" "rect 0 0 ten 10"} $good]} "*'ten' is not an integer*"
    must_fail {query::parse_mag [string map {"rect 0 0 10 10" "rect 0 0 10"} $good]} "*garbled*"
    must_fail {query::parse_mag [string map {"rect 0 0 10 10" "rect 10 0 0 10"} $good]} "*empty rect*"
    must_fail {query::parse_mag [string map {"rect 0 0 10 10" "paint 0 0 10 10"} $good]} "*not understood*"
    must_fail {query::parse_mag [string map {"<< end >>" ""} $good]} "*cut short*"
    must_fail {query::parse_mag [string map {"magic\n" ""} $good]} "*not 'magic'*"
    must_fail {query::parse_mag [string map {"rect 0 0 10 10" "use inner inner_0"} $good]} "*not flat*"
    must_fail {query::parse_mag [string map {"rect 0 0 10 10" "port 1 nsew"} $good]} "*port without a label*"
    must_fail {query::read_mag $root/tests/cases/query/query_array_garbled.mag} "*'seventy' is not an integer*"
    must_fail {query::read_mag $root/tests/cases/query/query_none.mag} "*missing or unreadable*"
    must_fail {query::read_mag $root/tests/cases/query} "*missing or unreadable*"
}

# Two unequal capacitors on one row fail the size rule, unless the cell's
# property unmatched leaves its capacitors out of the matched sets
test query_unmatched_property {
    set ports {T1 B1 T2 B2}
    set devices [devices_of $ports [list [ext_cap 0 0 T1 B1] [ext_cap 500 0 T1 B1] [ext_cap 1000 0 T2 B2]]]
    set devices [concat $devices [devices_of $ports [list \
        "device csubckt sky130_fd_pr__cap_mim_m3_1 1500 0 1501 1 w=200 l=200 \"None\" \"T2\" 800 0 \"B2\" 0 40000,800"]]]
    set text "magic\ntech sky130A\nmagscale 1 2\n<< metal3 >>\nrect 0 0 10 10\n<< end >>"
    set plain [query::parse_mag $text]
    check {[dict get $plain properties] eq {}}
    check {[llength [query::check_sizes [query::matched_devices $plain $devices] $ports]] > 0}
    set marked [query::parse_mag [string map {"<< end >>" "<< properties >>\nstring unmatched mim\n<< end >>"} $text]]
    check {[dict get $marked properties unmatched] eq "mim"}
    check {[query::matched_devices $marked $devices] eq {}}
    check {[query::check_sizes [query::matched_devices $marked $devices] $ports] eq {}}
}

test query_unmatched_garbled {
    set text "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring unmatched mos\n<< end >>"
    set devices [devices_of {T1 B1} [list [ext_cap 0 0 T1 B1]]]
    must_fail {query::matched_devices [query::parse_mag $text] $devices} "*names 'mos'*"
    must_fail {query::parse_mag [string map {"<< properties >>\n" ""} $text]} "*garbled*"
    must_fail {query::parse_mag [string map {"string unmatched mos" "string"} $text]} "*garbled*"
}

# A .mag without magscale is in lambda, two internal units
test query_mag_units {
    set text "magic\ntech sky130A\n<< psubdiff >>\nrect 0 0 10 10\n<< labels >>\nrlabel locali 1 2 3 4 0 VSS\nport 1 nsew\n<< end >>"
    set mag [query::parse_mag $text]
    check {[dict get $mag rects] eq {{psubdiff 0 0 20 20}}}
    check {[dict get [lindex [dict get $mag labels] 0] box] eq {2 4 6 8}}
    check {[dict get [lindex [dict get $mag labels] 0] port] == 1}
    set mag [query::parse_mag [string map {"tech sky130A" "tech sky130A\nmagscale 1 2"} $text]]
    check {[dict get $mag rects] eq {{psubdiff 0 0 10 10}}}
    must_fail {query::parse_mag [string map {"tech sky130A" "tech sky130A\nmagscale 1 4"} $text]} "*magscale '1 4'*"
}

test query_ports_agree {
    set mag [query::parse_mag "magic\nmagscale 1 2\n<< labels >>\nrlabel m1 0 0 10 10 0 VSS\nport 1 nsew\n<< end >>"]
    check {[query::check_ports $mag [query::parse_ext [ext_text {VSS} {}]]] eq ""}
    check {[string match "*VSS is at*" [query::check_ports $mag [query::parse_ext [string map {"0 0 10 10" "0 0 20 20"} [ext_text {VSS} {}]]]]]}
    check {[string match "*A of the .ext*" [query::check_ports $mag [query::parse_ext [ext_text {VSS A} {}]]]]}
}

# ------------------------------------------------------------------------------
# Groups and matched sets
# ------------------------------------------------------------------------------

# Fingers alternate source and drain, so the two nets form an unordered pair
test query_fingers_group {
    set devices [devices_of {A B Y VSS} [list [ext_fet n 0 A Y VSS] [ext_fet n 100 A VSS Y] [ext_fet n 200 B Y VSS]]]
    set groups [query::groups $devices {A B Y VSS}]
    check {[names_of $groups] eq {G(A)SD(VSS,Y) G(B)SD(VSS,Y)}}
    check {[matched_names $devices {A B Y VSS}] eq {{G(A)SD(VSS,Y) G(B)SD(VSS,Y)}}}
}

test query_matched_set_rule {
    set ports {A B Y Z VSS}
    # lone inverter pair: two groups of one unit
    check {[matched_names [devices_of $ports [list [ext_fet n 0 A Y VSS] [ext_fet n 100 B Z VSS]]] $ports] eq ""}
    # three groups of one unit each
    check {[matched_names [devices_of $ports [list [ext_fet n 0 A Y VSS] [ext_fet n 100 B Z VSS] [ext_fet n 200 Y Z VSS]]] $ports] eq ""}
    # one group only
    check {[matched_names [devices_of $ports [list [ext_fet n 0 A Y VSS] [ext_fet n 100 A Y VSS] [ext_fet n 200 A Y VSS]]] $ports] eq ""}
    # mirror: input of one unit, output of two
    check {[llength [matched_names [devices_of $ports [list [ext_fet n 0 A A VSS] [ext_fet n 100 A Y VSS] [ext_fet n 200 A Y VSS]]] $ports]] == 1}
    # other sizes and dummies stay out
    set devices [devices_of $ports [list [ext_fet n 0 VSS VSS VSS] [ext_fet n 100 A Y VSS] [ext_fet n 200 A Y VSS] \
        [ext_fet n 300 B Z VSS -l 60] [ext_fet n 400 B Z VSS -l 60] [ext_fet n 500 VSS VSS VSS]]]
    check {[matched_names $devices $ports] eq ""}
}

test query_dummy_rule {
    set supplies {VSS VDD}
    foreach {line dummy} [list \
            [ext_fet n 0 VSS VSS VSS] 1 [ext_fet p 0 VDD VDD VDD -body VDD] 1 [ext_fet n 0 X X X] 1 \
            [ext_fet n 0 VDD VSS VSS] 1 [ext_fet n 0 A VSS VSS] 0 [ext_res 0 VSS VSS] 1 [ext_res 0 M M] 1 \
            [ext_res 0 VSS P1] 0 [ext_cap 0 0 T T] 1 [ext_cap 0 0 T B] 0] {
        set device [lindex [devices_of {} [list $line]] 0]
        check {[query::is_dummy $device $supplies] == $dummy} $line
    }
}

test query_resistor_series {
    set devices [devices_of $array_ports [array_records]]
    set groups [query::groups $devices $array_ports]
    check {[names_of $groups] eq {R(N1,P1) R(N2,P2) R(VSS,VSS) R(VSS,VSS)}}
    # a port or a tap by another device's gate breaks the series
    set devices [devices_of {P1 N1 m1} [list [ext_res 0 P1 m1] [ext_res 166 N1 m1]]]
    check {[names_of [query::groups $devices {P1 N1 m1}]] eq {R(N1,m1) R(P1,m1)}}
    set devices [devices_of {P1 N1} [list [ext_res 0 P1 m1] [ext_res 166 N1 m1] [ext_fet n 400 m1 VSS VSS]]]
    check {[lsearch -all -inline [names_of [query::groups $devices {P1 N1}]] R*] eq {R(N1,m1) R(P1,m1)}}
}

test query_capacitor_groups {
    set devices [devices_of {T1 B1 T2 B2} [list [ext_cap 0 0 T1 B1] [ext_cap 100 0 T2 B2] [ext_cap 200 0 T2 B2] \
        [ext_cap 300 0 T1 B1] [ext_cap 400 0 T1 T1]]]
    set groups [query::groups $devices {T1 B1 T2 B2}]
    check {[names_of $groups] eq {C(T1,B1) C(T1,T1) C(T2,B2)}}
    check {[matched_names $devices {T1 B1 T2 B2}] eq {{C(T1,B1) C(T2,B2)}}}
}

test query_port_kinds {
    check {[query::port_kinds {A VSS B}] eq {ground VSS supply {}}}
    check {[query::port_kinds {VDD A}] eq {ground {} supply VDD}}
    check {[query::port_kinds {VDD VSS}] eq {ground VSS supply VDD}}
    check {[query::port_kinds {GND vss}] eq {ground {} supply {}}}
}

# Pair sides are found by their common source, whatever their sizes, and a
# one-step difference in width fails while the centroids and dummies are
# still checked
test query_pair_size_step {
    set ports {INP INN DP DN S VSS}
    set lines {}
    foreach {x gate drain w} {0 VSS VSS 200 100 INP DP 200 200 INN DN 201 300 INN DN 201 400 INP DP 200 500 VSS VSS 200} {
        lappend lines [ext_fet n $x $gate $drain S -w $w]
    }
    lset lines 0 [ext_fet n 0 VSS VSS VSS]
    lset lines 5 [ext_fet n 500 VSS VSS VSS]
    set devices [devices_of $ports $lines]
    check {[matched_names $devices $ports] eq {{G(INN)SD(DN,S) G(INP)SD(DP,S)}}}
    set faults [query::check_sizes $devices $ports]
    check {[llength $faults] == 1} $faults
    check {[lindex $faults 0] eq "size: G(INP)SD(DP,S) is sky130_fd_pr__nfet_01v8 w=1 l=0.15,\
        not sky130_fd_pr__nfet_01v8 w=1.005 l=0.15 as G(INN)SD(DN,S)"} $faults
    check {[query::check_centroids $devices $ports] eq ""}

    # the same pair with one side moved and its right dummy gone
    lset lines 4 [ext_fet n 402 INP DP S]
    set devices [devices_of $ports [lrange $lines 0 4]]
    check {[string match "centroid: *G(INP)SD(DP,S) is off G(INN)SD(DN,S) by dx=5.00 nm*" \
        [lindex [query::check_centroids $devices $ports] 0]]}
    check {[string match "dummy: *right end*G(INP)SD(DP,S)*" [lindex [query::check_dummies $devices $ports] 0]]}
}

# Mirror units share their gate, so a length step in one unit fails
test query_mirror_size_step {
    set ports {IN OUT VSS}
    set devices [devices_of $ports [list [ext_fet n 0 VSS VSS VSS] [ext_fet n 100 IN IN VSS] \
        [ext_fet n 200 IN OUT VSS -l 31] [ext_fet n 300 IN OUT VSS -l 31] [ext_fet n 400 VSS VSS VSS]]]
    check {[llength [matched_names $devices $ports]] == 1}
    set faults [query::check_sizes $devices $ports]
    check {[string match "size: G(IN)SD(OUT,VSS) is *l=0.155, not *l=0.15 as G(IN)SD(IN,VSS)" \
        [lindex $faults 0]]} $faults
}

# Capacitor and resistor groups sharing a row form one set
test query_row_size_step {
    set devices [devices_of {T1 B1 T2 B2} [list [ext_cap 0 0 T1 B1] [ext_cap 100 0 T2 B2] \
        [ext_cap 200 0 T2 B2] [ext_cap 300 0 T1 B1]]]
    check {[query::check_sizes $devices {T1 B1 T2 B2}] eq ""}
    set lines [list [ext_cap 0 0 T1 B1] [ext_cap 100 0 T2 B2] [ext_cap 200 0 T2 B2] [ext_cap 300 0 T1 B1]]
    lset lines 1 [string map {w=400 w=401} [lindex $lines 1]]
    lset lines 2 [string map {w=400 w=401} [lindex $lines 2]]
    set faults [query::check_sizes [devices_of {T1 B1 T2 B2} $lines] {T1 B1 T2 B2}]
    check {[string match "size: C(T2,B2) is *w=2.005 l=2, not *w=2 l=2 as C(T1,B1)" [lindex $faults 0]]} $faults
    set lines [list [ext_res 0 A1 a] [ext_res 10 B1 b -l 169] [ext_res 20 B2 b -l 169] [ext_res 30 A2 a]]
    set faults [query::check_sizes [devices_of {A1 A2 B1 B2} $lines] {A1 A2 B1 B2}]
    check {[string match "size: R(B1,B2) is *l=0.845, not *l=0.84 as R(A1,A2)" [lindex $faults 0]]} $faults
}

# Unequal steps from the reference are all reported, in either device order
test query_size_orders {
    set ports {IN O1 O2 VSS}
    set lines [list [ext_fet n 0 IN IN VSS] [ext_fet n 100 IN IN VSS] [ext_fet n 200 IN O1 VSS -w 201] \
        [ext_fet n 300 IN O2 VSS -w 203]]
    set forward [query::check_sizes [devices_of $ports $lines] $ports]
    set backward [query::check_sizes [devices_of $ports [lreverse $lines]] $ports]
    check {[llength $forward] == 2} $forward
    check {$forward eq $backward} "$forward / $backward"
    check {[string match "size: G(IN)SD(O1,VSS) is *w=1.005*" [lindex $forward 0]]} $forward
    check {[string match "size: G(IN)SD(O2,VSS) is *w=1.015*" [lindex $forward 1]]} $forward
}

# Cascode mirror: each unit a mirror finger under a cascode finger, joined by
# a node of its own, so the stacks, not the fingers, are the units
test query_stacks {
    set ports {IN OUT VC VSS}
    set lines {}
    foreach {x top} {0 OUT 200 IN 400 OUT} {
        lappend lines [ext_fet n $x IN VSS m$x] [ext_fet n [expr {$x + 100}] VC m$x $top]
    }
    set devices [devices_of $ports $lines]
    set groups [query::groups $devices $ports]
    check {[names_of $groups] eq [list {S(IN,[VC],[IN],VSS)} {S(OUT,[VC],[IN],VSS)}]}
    check {[query::check_centroids $devices $ports] eq ""}
    # one output stack moved by two grid steps moves the output by 5 nm
    lset lines 4 [ext_fet n 402 IN VSS m400]
    lset lines 5 [ext_fet n 502 VC m400 OUT]
    set faults [query::check_centroids [devices_of $ports $lines] $ports]
    check {[llength $faults] == 2} $faults
    check {[string match "centroid: stack of *(device 1 of the stack)*dx=5.00*" [lindex $faults 0]]} $faults
    check {[string match "centroid: stack of *(device 2 of the stack)*dx=5.00*" [lindex $faults 1]]} $faults
}

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

test query_centroid_limit {
    check {[query::compare_centroids set {{A 100 200} {B 100 200}}] eq ""}
    check {[query::compare_centroids set {{A 100 200} {B 104.9 200}}] eq ""}
    check {[query::compare_centroids set {{A 100 200} {B 95.1 204.9}}] eq ""}
    check {[query::compare_centroids set {{A 100 200} {B 105 200}}]
        eq [list "centroid: set: B is off A by dx=5.00 nm, dy=0.00 nm"]}
    check {[llength [query::compare_centroids set {{A 100 200} {B 95 200}}]] == 1}
    check {[llength [query::compare_centroids set {{A 100 200} {B 100 205}}]] == 1}
    check {[llength [query::compare_centroids set {{A 100 200} {B 100 195}}]] == 1}
    check {[llength [query::compare_centroids set {{A 100 200} {B 105 200} {C 100 200} {D 90 200}}]] == 2}
}

# One grid step of one unit moves a two-unit centroid by 2.5 nm, two steps
# by 5 nm
test query_centroid_grid_steps {
    check {[query::check_centroids [devices_of $array_ports [array_records 0]] $array_ports] eq ""}
    check {[query::check_centroids [devices_of $array_ports [array_records 1]] $array_ports] eq ""}
    set faults [query::check_centroids [devices_of $array_ports [array_records 2]] $array_ports]
    check {[llength $faults] == 1}
    check {[string match "centroid: *R(N2,P2) is off R(N1,P1) by dx=-5.00 nm*" [lindex $faults 0]]} $faults
}

# Hand numbers: resistor 1 on stripes 1 and 4, (166 + 664) / 2 = 415 units,
# resistor 2 on stripes 2 and 3, (332 + 498) / 2 = 415 units, both 2075 nm
test query_centroid_by_hand {
    set devices [devices_of $array_ports [array_records]]
    set sets [query::matched_sets [query::groups $devices $array_ports]]
    check {[llength $sets] == 1}
    foreach group [dict get [lindex $sets 0] groups] {
        check {[query::centroid $devices [lindex [dict get $group tiers] 0]] eq {2075.0 0.0}}
    }
    # moved 2 units: (166 + 666) / 2 = 416 units, 2080 nm
    set devices [devices_of $array_ports [array_records 2]]
    set group [lindex [dict get [lindex [query::matched_sets [query::groups $devices $array_ports]] 0] groups] 0]
    check {[dict get $group name] eq "R(N1,P1)"}
    check {[query::centroid $devices [lindex [dict get $group tiers] 0]] eq {2080.0 0.0}}
}

# Two sets off by unequal amounts are both reported, in either device order
test query_centroid_orders {
    set small [list [ext_res 0 A1 a] [ext_res 10 B1 b] [ext_res 20 B2 b] [ext_res 32 A2 a]]
    set large [list [ext_res 0 C1 c -l 200 -y 500] [ext_res 10 D1 d -l 200 -y 500] \
        [ext_res 20 D2 d -l 200 -y 500] [ext_res 34 C2 c -l 200 -y 500]]
    set ports {A1 A2 B1 B2 C1 C2 D1 D2}
    set forward [query::check_centroids [devices_of $ports [concat $small $large]] $ports]
    set backward [query::check_centroids [devices_of $ports [concat $large $small]] $ports]
    check {[llength $forward] == 2}
    check {[lsort $forward] eq [lsort $backward]}
    check {[llength [lsearch -all $forward "*dx=-2.50 nm*"]] == 0}
    check {[llength [lsearch -all $forward "*dx=-5.00 nm*"]] == 1}
    check {[llength [lsearch -all $forward "*dx=-10.00 nm*"]] == 1}
    # the reference is the first group by name, whatever the device order
    set reversed [query::check_centroids [devices_of $ports [lreverse $small]] $ports]
    check {[string match "*R(B1,B2) is off R(A1,A2)*" [lindex $reversed 0]]} $reversed
}

# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

test query_dummies_at_ends {
    check {[query::check_dummies [devices_of $array_ports [array_records]] $array_ports] eq ""}
    set faults [query::check_dummies [devices_of $array_ports [array_records 0 0]] $array_ports]
    check {[llength $faults] == 1}
    check {[string match "dummy: *right end*R(N1,P1)*" [lindex $faults 0]]} $faults
    set faults [query::check_dummies [devices_of $array_ports [lrange [array_records] 1 end]] $array_ports]
    check {[llength $faults] == 1 && [string match "dummy: *left end*R(N1,P1)*" [lindex $faults 0]]} $faults
}

test query_dummies_each_row {
    set ports {A B Y Z VSS}
    set row {}
    foreach {x gate drain} {0 VSS VSS 100 A Y 200 B Z 300 B Z 400 A Y 500 VSS VSS} {
        lappend row [ext_fet n $x $gate $drain VSS]
    }
    set devices [devices_of $ports [concat $row [lmap line $row {regsub {(msubckt \S+ \d+) 0 (\d+) 1} $line {\1 700 \2 701}}]]]
    check {[query::check_dummies $devices $ports] eq ""}
    set devices [devices_of $ports [concat $row [lmap line [lrange $row 0 end-1] {regsub {(msubckt \S+ \d+) 0 (\d+) 1} $line {\1 700 \2 701}}]]]
    set faults [query::check_dummies $devices $ports]
    check {[llength $faults] == 1 && [string match "*y=3.5 um*right end*" [lindex $faults 0]]} $faults
}

# Row of pair units at the given x positions with dummies at others, all
# at y = 0
proc pair_row {units dummies} {
    set lines {}
    foreach x $dummies {
        lappend lines [ext_fet n $x VSS VSS VSS]
    }
    set side 0
    foreach x $units {
        set name [lindex {P N} [expr {($side + 1) / 2 % 2}]]
        lappend lines [ext_fet n $x IN$name D$name S]
        incr side
    }
    return $lines
}

set pair_ports {INP INN DP DN S VSS}

# A dummy exactly one pitch from the end unit passes, one step further fails
test query_dummy_pitch {
    global pair_ports
    set units {100 200 300 400}
    check {[query::check_dummies [devices_of $pair_ports [pair_row $units {0 500}]] $pair_ports] eq ""}
    set faults [query::check_dummies [devices_of $pair_ports [pair_row $units {0 501}]] $pair_ports]
    check {[llength $faults] == 1} $faults
    check {[string match "dummy: *y=0 um has its right dummy 0.505 um from the end unit at x=2 um,\
        more than the device pitch of 0.5 um" [lindex $faults 0]]} $faults
    set faults [query::check_dummies [devices_of $pair_ports [pair_row $units {-1 500}]] $pair_ports]
    check {[llength $faults] == 1 && [string match "*left dummy 0.505 um*" [lindex $faults 0]]} $faults
}

# The nearest dummy counts, in either device order
test query_dummy_nearest_orders {
    global pair_ports
    set units {100 200 300 400}
    foreach dummies {{0 500 900} {900 500 0}} {
        check {[query::check_dummies [devices_of $pair_ports [pair_row $units $dummies]] $pair_ports] eq ""}
        set lines [lreverse [pair_row $units $dummies]]
        check {[query::check_dummies [devices_of $pair_ports $lines] $pair_ports] eq ""}
    }
    foreach dummies {{0 502 900} {900 502 0}} {
        foreach lines [list [pair_row $units $dummies] [lreverse [pair_row $units $dummies]]] {
            set faults [query::check_dummies [devices_of $pair_ports $lines] $pair_ports]
            check {[llength $faults] == 1 && [string match "*right dummy 0.51 um*" [lindex $faults 0]]} $faults
        }
    }
}

# The pitch is the largest step between neighbouring units, so a row with
# a wide middle step allows that step at its ends, in either order
test query_dummy_widest_step {
    global pair_ports
    foreach {units dummies good} {
            {100 200 350 450} {0 600} 1
            {100 200 350 450} {0 601} 0
            {100 250 350 450} {-50 600} 1
            {100 250 350 450} {-51 600} 0} {
        foreach lines [list [pair_row $units $dummies] [lreverse [pair_row $units $dummies]]] {
            set faults [query::check_dummies [devices_of $pair_ports $lines] $pair_ports]
            check {[llength $faults] == !$good} "$units $dummies: $faults"
            if {!$good} {
                check {[string match "*0.755 um from*pitch of 0.75 um" [lindex $faults 0]]} $faults
            }
        }
    }
}

# A row of one unit takes the widest step of the set's other rows, and a
# set with no row of two units has no pitch and fails
test query_dummy_single_row {
    set ports {IN OUT VSS}
    set lines [list [ext_fet n 0 VSS VSS VSS] [ext_fet n 100 IN IN VSS] [ext_fet n 200 IN OUT VSS] \
        [ext_fet n 300 VSS VSS VSS] [ext_fet n 0 VSS VSS VSS -y 500] [ext_fet n 100 IN OUT VSS -y 500] \
        [ext_fet n 200 VSS VSS VSS -y 500]]
    check {[query::check_dummies [devices_of $ports $lines] $ports] eq ""}
    lset lines 6 [ext_fet n 201 VSS VSS VSS -y 500]
    set faults [query::check_dummies [devices_of $ports $lines] $ports]
    check {[llength $faults] == 1 && [string match "*y=2.5 um has its right dummy 0.505 um*" [lindex $faults 0]]} $faults
    set lines {}
    foreach {y gate drain} {0 IN IN 500 IN OUT 1000 IN OUT} {
        lappend lines [ext_fet n 0 VSS VSS VSS -y $y] [ext_fet n 100 $gate $drain VSS -y $y] \
            [ext_fet n 200 VSS VSS VSS -y $y]
    }
    set faults [query::check_dummies [devices_of $ports $lines] $ports]
    check {[llength $faults] == 6 && [string match "*no pitch, because no row holds two units*" [lindex $faults 0]]} $faults
}

# Dummies tie to the ground port, PMOS dummies to the supply port
test query_ties {
    set ports {A VSS VDD}
    foreach {lines pattern} [list \
            [list [ext_fet n 0 VSS VSS VSS] [ext_fet p 100 VDD VDD VDD -body VDD] [ext_res 200 VSS VSS] \
                [ext_cap 300 0 VSS VSS] [ext_fet n 400 A VSS VSS]] "" \
            [list [ext_fet n 0 X X X]] "tie: dummy on the floating node X, not the ground port VSS:\
                sky130_fd_pr__nfet_01v8 at (0, 0) um" \
            [list [ext_fet n 0 X X VSS]] "tie: dummy on the floating node X, not the ground port VSS:*" \
            [list [ext_fet n 0 A A A]] "tie: dummy on the signal port A, not the ground port VSS:*" \
            [list [ext_fet n 0 M M M] [ext_fet n 100 A M VSS]] "tie: dummy on the net M, not the ground port VSS:*" \
            [list [ext_fet n 0 VDD VSS VSS]] "tie: dummy on the port VDD of the other kind, not the ground port VSS:*" \
            [list [ext_fet p 0 VSS VSS VSS -body VDD]] "tie: dummy on the port VSS of the other kind, not the supply port VDD:*pfet*" \
            [list [ext_res 0 VDD VDD]] "tie: dummy on the port VDD of the other kind, not the ground port VSS:*res_high_po*" \
            [list [ext_cap 0 0 A A]] "tie: dummy on the signal port A, not the ground port VSS:*cap_mim*"] {
        set faults [query::check_ties [devices_of $ports $lines] $ports]
        if {$pattern eq ""} {
            check {$faults eq ""} $faults
        } else {
            check {[llength $faults] == 1 && [string match $pattern [lindex $faults 0]]} $faults
        }
    }
    set faults [query::check_ties [devices_of $ports [list [ext_fet n 0 X X X] [ext_fet n 100 X X X]]] $ports]
    check {[llength $faults] == 1 && [string match "tie: dummy on the net X*" [lindex $faults 0]]} $faults
    set faults [query::check_ties [devices_of $ports [list [ext_fet n 0 X X X] [ext_fet n 100 Y Y Y]]] $ports]
    check {[llength $faults] == 2} $faults
}

test query_ties_no_port {
    set faults [query::check_ties [devices_of {A VDD} [list [ext_fet n 0 VSS VSS VSS] [ext_fet n 100 VSS VSS VSS]]] {A VDD}]
    check {$faults eq [list "tie: the cell has no ground port (VSS) for the dummy\
        sky130_fd_pr__nfet_01v8 at (0, 0) um and 1 more"]} $faults
    set faults [query::check_ties [devices_of {A VSS} [list [ext_fet p 0 VDD VDD VDD -body VDD]]] {A VSS}]
    check {[string match "tie: the cell has no supply port (VDD)*" [lindex $faults 0]]} $faults
    check {[query::check_ties [devices_of {A VSS} [list [ext_fet n 0 A VSS VSS]]] {A VSS}] eq ""}
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

test query_ring_closed_and_gap {
    set grid [query::tap_grid [ring_of_rects psubdiff 0 0 100 100 20] {0 0 100 100}]
    set found [query::enclosure $grid 50 50]
    check {[dict get $found state] eq "closed" && [llength [dict get $found rings]] == 1}
    set grid [query::tap_grid [ring_of_rects psubdiff 0 0 100 100 20 49] {0 0 100 100}]
    check {[dict get [query::enclosure $grid 50 50] state] eq "open"}
    check {[dict get [query::enclosure $grid -10 50] state] eq "on_tap"}
    check {[dict get [query::enclosure $grid 200 50] state] eq "open"}
}

# Pieces meeting at a corner leave a gap; pieces sharing an edge are one ring
test query_ring_corners {
    set lower {{psubdiff -20 -20 120 0} {psubdiff -20 0 0 100}}
    set upper {{psubdiff 100 0 120 120} {psubdiff -20 100 100 120}}
    set grid [query::tap_grid [concat $lower $upper] {0 0 100 100}]
    check {[dict get [query::enclosure $grid 50 50] state] eq "closed"}
    set upper {{psubdiff 120 0 140 120} {psubdiff 0 120 120 140}}
    set grid [query::tap_grid [concat {{psubdiff -20 -20 120 0} {psubdiff -20 0 0 120}} $upper] {0 0 100 100}]
    check {[dict get [query::enclosure $grid 50 50] state] eq "open"}
}

test query_ring_checks {
    set devices [devices_of $array_ports [array_records]]
    set rects [concat [ring_of_rects psubdiffcont -100 -260 1000 368 34] [array_outlines]]
    set bounds {-134 -294 1034 402}
    check {[query::check_rings $devices $array_ports $rects $bounds {fixed_node VSS}] eq ""}

    set gap [concat [ring_of_rects psubdiffcont -100 -260 1000 368 34 50] [array_outlines]]
    set faults [query::check_rings $devices $array_ports $gap $bounds {fixed_node VSS}]
    check {[llength $faults] == 1 && [string match "ring open: *and 5 more" [lindex $faults 0]]} $faults

    set faults [query::check_rings $devices $array_ports $rects $bounds {fixed_node a_n100_n294#}]
    check {[string match "ring: *a_n100_n294# is not a port*" [lindex $faults 0]]} $faults
    set faults [query::check_rings $devices [concat $array_ports VDD] $rects $bounds {fixed_node VDD}]
    check {[string match "ring: *VDD is not the body VSS*" [lindex $faults 0]]} $faults
}

# PMOS need n-tap, NMOS and resistors p-tap
test query_ring_types {
    set devices [devices_of {VDD VSS} [list [ext_fet p 50 VDD VDD VDD -body VDD] [ext_fet n 50 VSS VSS VSS -y 300]]]
    set rects [concat [ring_of_rects psubdiff 0 0 100 100 20] [ring_of_rects nsubdiff 0 250 100 350 20] \
        [fet_outline p 50 0] [fet_outline n 50 300]]
    set faults [query::check_rings $devices {VDD VSS} $rects {0 0 100 350} {fixed_node VSS}]
    check {[llength $faults] == 2}
    check {[string match "ring open: no closed n-tap*pfet*" [lindex $faults 0]]} $faults
    check {[string match "ring open: no closed p-tap*nfet*" [lindex $faults 1]]} $faults
    set devices [devices_of {VDD VSS} [list [ext_fet p 50 VDD VDD VDD -y 300 -body VDD] [ext_fet n 50 VSS VSS VSS]]]
    set rects [concat [ring_of_rects psubdiff 0 0 100 100 20] [ring_of_rects nsubdiff 0 250 100 350 20] \
        [fet_outline n 50 0] [fet_outline p 50 300] {{nwell -56 194 156 406}}]
    set node {apply {{type args} {expr {[string match p* $type] ? "VSS" : "VDD"}}}}
    check {[query::check_rings $devices {VDD VSS} $rects {0 0 100 350} $node] eq ""}
}

# A p-tap ring carries the ground port and an n-tap ring the supply port,
# even where the ring's node is the device body
test query_ring_port_kinds {
    set devices [devices_of {A VDD VSS} [list [ext_fet n 50 A A VDD -body VDD]]]
    set rects [concat [ring_of_rects psubdiff 0 0 100 100 20] [fet_outline n 50 0]]
    set faults [query::check_rings $devices {A VDD VSS} $rects {0 0 100 100} {fixed_node VDD}]
    check {$faults eq [list "ring: p-tap ring node VDD is not the ground port (VSS), around\
        sky130_fd_pr__nfet_01v8 at (0.25, 0) um"]} $faults
    set faults [query::check_rings $devices {A VDD} $rects {0 0 100 100} {fixed_node VDD}]
    check {[string match "ring: p-tap ring node VDD is not the ground port (VSS)*" [lindex $faults 0]]} $faults

    set devices [devices_of {A VDD VSS} [list [ext_fet p 50 A A VSS -body VSS]]]
    set rects [concat [ring_of_rects nsubdiff 0 0 100 100 20] [fet_outline p 50 0] {{nwell -56 -56 156 156}}]
    set faults [query::check_rings $devices {A VDD VSS} $rects {0 0 100 100} {fixed_node VSS}]
    check {$faults eq [list "ring: n-tap ring node VSS is not the supply port (VDD), around\
        sky130_fd_pr__pfet_01v8 at (0.25, 0) um"]} $faults
    set devices [devices_of {A VDD VSS} [list [ext_fet p 50 A A VDD -body VDD]]]
    check {[query::check_rings $devices {A VDD VSS} $rects {0 0 100 100} {fixed_node VDD}] eq ""}
}

# The whole outline lies inside the ring: touching its inner edge passes,
# one unit over it fails
test query_ring_outline {
    set devices [devices_of $array_ports [array_records]]
    set bounds {-134 -294 1034 402}
    foreach {right good} {1000 1 900 1 899 0} {
        set rects [concat [ring_of_rects psubdiffcont -100 -260 $right 368 34] [array_outlines]]
        set faults [query::check_rings $devices $array_ports $rects $bounds {fixed_node VSS}]
        if {$good} {
            check {$faults eq ""} "$right: $faults"
        } else {
            check {$faults eq [list "ring: outline reaches out of its p-tap ring at\
                sky130_fd_pr__res_high_po_0p35 at (4.15, 0) um"]} "$right: $faults"
        }
    }
    set rects [concat [ring_of_rects psubdiffcont -100 -260 1000 368 34] [lrange [array_outlines] 3 end]]
    set faults [query::check_rings $devices $array_ports $rects $bounds {fixed_node VSS}]
    check {$faults eq [list "ring: no ppolyres,xpolycontact outline under\
        sky130_fd_pr__res_high_po_0p35 at (0, 0) um"]} $faults

    # a MOSFET outline is its channel with its diffusion
    set devices [devices_of {A VSS} [list [ext_fet n 50 A A VSS]]]
    foreach {x good} {12 1 13 0} {
        set rects [concat [ring_of_rects psubdiff 0 0 100 100 20] [fet_outline n $x 0 10 80]]
        set faults [query::check_rings [devices_of {A VSS} [list [ext_fet n $x A A VSS]]] {A VSS} $rects \
            {0 0 100 100} {fixed_node VSS}]
        check {[llength $faults] == !$good} "$x: $faults"
    }
}

# The n-well of a PMOS passes the ring's outer edge by 36 units at most
test query_ring_well {
    set devices [devices_of {A VDD} [list [ext_fet p 50 A A VDD -body VDD]]]
    set base [concat [ring_of_rects nsubdiff 0 0 100 100 20] [fet_outline p 50 0]]
    foreach {well good} {
            {-56 -56 156 156} 1
            {-56 -56 157 156} 0
            {-57 -56 156 156} 0
            {-56 -56 156 157} 0
            {-56 -57 156 156} 0
            {-20 -20 120 120} 1} {
        set faults [query::check_rings $devices {A VDD} [concat $base [list [list nwell {*}$well]]] \
            {0 0 100 100} {fixed_node VDD}]
        if {$good} {
            check {$faults eq ""} "$well: $faults"
        } else {
            check {$faults eq [list "ring: n-well reaches more than 0.18 um past the n-tap ring\
                around sky130_fd_pr__pfet_01v8 at (0.25, 0) um"]} "$well: $faults"
        }
    }
    # a well in two pieces counts whole
    set wells {{nwell -56 -56 100 156} {nwell 100 -56 200 156}}
    set faults [query::check_rings $devices {A VDD} [concat $base $wells] {0 0 100 100} {fixed_node VDD}]
    check {[string match "ring: n-well reaches*" [lindex $faults 0]]} $faults
    set faults [query::check_rings $devices {A VDD} $base {0 0 100 100} {fixed_node VDD}]
    check {$faults eq [list "ring: no n-well under sky130_fd_pr__pfet_01v8 at (0.25, 0) um"]} $faults
}

# ------------------------------------------------------------------------------
# Driver in Magic
# ------------------------------------------------------------------------------

proc run_query_driver {cells {folder ""} {blocks ""}} {
    global root
    set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
        $root/layout/query/check_layout.tcl]
    if {$folder eq ""} {
        set folder $root/tests/cases/query
    }
    set saved [array get ::env QUERY_*]
    set ::env(QUERY_CELLS) $cells
    set ::env(QUERY_MAG) $folder
    set ::env(QUERY_BLOCKS) $blocks
    set code [catch {exec {*}$magic </dev/null 2>@1} output]
    unset ::env(QUERY_CELLS) ::env(QUERY_MAG) ::env(QUERY_BLOCKS)
    array set ::env $saved
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+): (ok|FAIL)} $line]} {
            lappend lines $line
        }
    }
    return [list $code $lines]
}

proc query_cell_list {name cells} {
    global root
    file mkdir $root/build/query
    set path $root/build/query/$name
    set handle [open $path w]
    puts $handle [join $cells \n]
    close $handle
    return $path
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

test query_driver_cases {
    set cells {query_array query_array_shift1 query_array_shift2 query_array_gap
        query_array_no_dummy query_array_loose_ring query_array_garbled query_none
        query_array_float_dummy query_array_ring_vdd query_probe query_probe_vss
        query_array_longer query_array_far_dummy query_array_ring_touch query_array_ring_over
        query_probe_well_out}
    lassign [run_query_driver [query_cell_list test_cases.cells $cells]] code lines
    check {$code != 0}
    check {[llength $lines] == 17} $lines
    foreach line $lines pattern {
        "query_array: ok"
        "query_array_shift1: ok"
        "query_array_shift2: FAIL centroid: *dx=-5.00 nm*"
        "query_array_gap: FAIL ring open: *"
        "query_array_no_dummy: FAIL dummy: *right end*"
        "query_array_loose_ring: FAIL ring: *VSS is not a port*; tie: the cell has no ground port (VSS)*"
        "query_array_garbled: FAIL *'seventy' is not an integer*"
        "query_none: FAIL *missing or unreadable*"
        "query_array_float_dummy: FAIL tie: dummy on the floating node *, not the ground port VSS:\
            sky130_fd_pr__res_high_po_0p35 at (0, 0) um"
        "query_array_ring_vdd: FAIL ring: p-tap ring node VDD is not the ground port (VSS), around *"
        "query_probe: ok"
        "query_probe_vss: FAIL ring: n-tap ring node VSS is not the supply port (VDD), around\
            sky130_fd_pr__pfet_01v8 at (0.91, 0.6) um"
        "query_array_longer: FAIL size: R(N2,P2) is *l=0.845, not *l=0.84 as R(N1,P1)"
        "query_array_far_dummy: FAIL dummy: *right dummy 0.835 um from the end unit at x=3.32 um,\
            more than the device pitch of 0.83 um"
        "query_array_ring_touch: ok"
        "query_array_ring_over: FAIL ring: outline reaches out of its p-tap ring at\
            sky130_fd_pr__res_high_po_0p35 at (4.15, 0) um"
        "query_probe_well_out: FAIL ring: n-well reaches more than 0.18 um past the n-tap ring around *"
    } {
        check {[string match $pattern $line]} $line
    }
    check {![llength [glob -nocomplain $root/tests/cases/query/*.ext]]}
}

test query_driver_pass_and_empty {
    lassign [run_query_driver [query_cell_list test_good.cells {query_array}]] code lines
    check {$code == 0 && $lines eq "{query_array: ok}"} "$code $lines"
    lassign [run_query_driver [query_cell_list test_empty.cells {}]] code lines
    check {$code != 0 && [string match "*lists no cells*" $lines]} "$code $lines"
    lassign [run_query_driver $root/build/query/test_absent.cells] code lines
    check {$code != 0 && [string match "*missing or unreadable*" $lines]} "$code $lines"
    lassign [run_query_driver [query_cell_list test_good.cells {query_array}] $root/tests/cases/none] code lines
    check {$code != 0 && [string match "*not a folder*" $lines]} "$code $lines"
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

set block_text [join {
    magic "tech sky130A" "magscale 1 2"
    "<< ppolyres >>" "rect 0 0 10 10"
    "use part left" "timestamp 1" "transform 1 0 100 0 1 0" "box 0 0 10 10"
    "use part right $PDKPATH/libs.ref" "transform -1 0 300 0 -1 20"
    "<< end >>"} \n]

test query_mag_uses {
    set mag [query::parse_mag $block_text 1]
    check {[llength [dict get $mag uses]] == 2}
    lassign [dict get $mag uses] left right
    check {[dict get $left cell] eq "part" && [dict get $left instance] eq "left" && [dict get $left path] eq ""}
    check {[dict get $left transform] eq {1 0 100 0 1 0}}
    check {[dict get $right path] eq {$PDKPATH/libs.ref} && [dict get $right transform] eq {-1 0 300 0 -1 20}}
    # lambda units double the offsets
    set lambda [query::parse_mag [string map {"magscale 1 2\n" ""} $block_text] 1]
    check {[dict get [lindex [dict get $lambda uses] 1] transform] eq {-1 0 600 0 -1 40}}
    must_fail {query::parse_mag $block_text} "*line 6: cell is not flat*"
    must_fail {query::parse_mag [string map {"transform 1 0 100 0 1 0" "transform 1 0 100 0 1"} $block_text] 1} "*garbled*"
    must_fail {query::parse_mag [string map {"transform 1 0 100 0 1 0" "transform 1 0 x 0 1 0"} $block_text] 1} "*'x' is not an integer*"
    must_fail {query::parse_mag [string map {"transform 1 0 100 0 1 0" "transform 2 0 100 0 2 0"} $block_text] 1} "*quarter turn*"
    must_fail {query::parse_mag [string map {"transform 1 0 100 0 1 0" "transform 1 1 100 0 1 0"} $block_text] 1} "*quarter turn*"
    must_fail {query::parse_mag [string map {"transform 1 0 100 0 1 0\n" ""} $block_text] 1} "*instance left has no transform*"
    must_fail {query::parse_mag [string map {"use part left" "use part"} $block_text] 1} "*garbled*"
    must_fail {query::parse_mag [string map {"box 0 0 10 10" "array 0 1 10 0 1 10"} $block_text] 1} "*arrayed instances*"
    must_fail {query::parse_mag [string map {"use part left\n" ""} $block_text] 1} "*garbled*"
}

# Hand values: a half turn about (150, 10), then a quarter turn
test query_transforms {
    set half {-1 0 300 0 -1 20}
    check {[query::move_rect $half 0 0 10 4] eq {290 16 300 20}}
    check {[query::move_rect [query::invert $half] 290 16 300 20] eq {0 0 10 4}}
    set quarter {0 -1 50 1 0 0}
    check {[query::move_point $quarter 10 4] eq {46 10}}
    check {[query::move_point [query::invert $quarter] 46 10] eq {10 4}}
    set both [query::compose $half $quarter]
    check {[query::move_point $both 10 4] eq [query::move_point $half {*}[query::move_point $quarter 10 4]]}
    check {[query::move_point [query::compose $quarter $half] 10 4] eq [query::move_point $quarter {*}[query::move_point $half 10 4]]}
}

# Parts of one parsed cell each, read by name
proc fixture_mag {cells cell path} {
    if {![dict exists $cells $cell]} {
        error "no .mag for the instance cell $cell"
    }
    return [dict get $cells $cell]
}

proc fixture_part {rects {uses {}}} {
    return [dict create rects $rects labels {} bbox [query::bbox $rects] uses $uses]
}

test query_part_areas {
    set cells [dict create \
        part [fixture_part {{ppolyres 0 0 10 4} {locali 0 0 50 50}}] \
        sky130_fd_sc_hd__inv_1 [fixture_part {{scnmos 0 0 2 2}}] \
        holder [fixture_part {{pmos 20 0 22 2}} [list [dict create cell sky130_fd_sc_hd__inv_1 \
            instance gate path "" transform {1 0 5 0 1 5}]]]]
    set uses [list [dict create cell part instance a path "" transform {1 0 100 0 1 0}] \
        [dict create cell holder instance h path "" transform {-1 0 0 0 1 0}]]
    set parts [query::part_areas $uses [list fixture_mag $cells]]
    check {[lmap part $parts {dict get $part instance}] eq {a h h.gate}}
    check {[dict get [lindex $parts 0] areas] eq {{0 100 0 110 4}}}
    check {[dict get [lindex $parts 1] areas] eq {{0 -22 0 -20 2}}}
    check {[dict get [lindex $parts 2] areas] eq {{1 -7 5 -5 7}}}
    check {[dict get [lindex $parts 2] transform] eq {-1 0 -5 0 1 5}}
    must_fail {query::part_areas [list [dict create cell none instance n path "" transform {1 0 0 0 1 0}]] \
        [list fixture_mag $cells]} "*no .mag for the instance cell none*"
    dict set cells loop [fixture_part {} [list [dict create cell loop instance l path "" transform {1 0 0 0 1 0}]]]
    must_fail {query::part_areas [list [dict create cell loop instance l path "" transform {1 0 0 0 1 0}]] \
        [list fixture_mag $cells]} "*loop holds itself*"
}

test query_owners {
    set parts [list [dict create instance a areas {{0 0 0 10 10}}] [dict create instance k areas {{1 20 0 30 10}}]]
    set devices [devices_of {} [list [ext_res 0 A B] [ext_res 9 A B] [ext_res 10 A B] [ext_res 25 A B]]]
    check {[query::owners $devices $parts] eq {{a 0} {a 0} {{} 0} {k 1}}}
    lappend parts [dict create instance b areas {{0 5 0 12 10}}]
    must_fail {query::owners $devices $parts} "*lies in the instances a and b*"
}

# A net takes the name of a port it carries, whichever label Magic chose
test query_net_names {
    set aliases {VSS gate.VNB left.VSS gate.VNB X.OUT Y.IN}
    set names [query::net_names $aliases {VSS A}]
    check {[dict get $names gate.VNB] eq "VSS" && [dict get $names left.VSS] eq "VSS"}
    check {[dict get $names X.OUT] eq "Y.IN" && [query::net_of $names Q] eq "Q"}
    set names [query::net_names {gate.VNB VSS left.VSS VSS} {VSS A}]
    check {[dict get $names gate.VNB] eq "VSS"}
    set names [query::net_names {B A C B} {B}]
    check {[dict get $names A] eq "B" && [dict get $names C] eq "B"}
    set devices [query::rename_nets [devices_of {} [list [ext_fet n 0 G gate.VNB D -body gate.VNB]]] \
        [query::net_names $aliases {VSS}]]
    check {[dict get [lindex $devices 0] body] eq "VSS" && [dict get [lindex $devices 0] terminals] eq {VSS D}}
}

test query_owner_ports {
    set devices [devices_of {} [list [ext_res 0 a.P1 m] [ext_res 10 m n] [ext_res 20 n VSS] [ext_fet n 40 n VSS VSS]]]
    set names {a.P1 a.P1 a.X n}
    check {[lsort [query::owner_ports $devices {0 1 2} a {VSS} $names]] eq {VSS a.P1 n}}
    check {[lsort [query::owner_ports $devices {3} "" {VSS} $names]] eq {VSS n}}
    # an instance name is a prefix, never a pattern
    check {[lsort [query::owner_ports $devices {0 1 2} {[a]} {VSS} $names]] eq {VSS n}}
    check {[lsort [query::owner_ports $devices {0 1 2} a* {VSS} $names]] eq {VSS n}}
}

# Two arrays of one part read alike: a set of their own each, none across
test query_block_owners_apart {
    set lines [array_records]
    foreach {x end1 end2} {0 VSS VSS 166 bP1 bm1 332 bP2 bm2 498 bN2 bm2 664 bN1 bm1 830 VSS VSS} {
        lappend lines [ext_res [expr {$x + 2000}] $end1 $end2]
    }
    set ports [concat $array_ports bP1 bN1 bP2 bN2]
    set devices [devices_of $ports $lines]
    check {[llength [query::check_centroids $devices $ports]] == 2}
    set parts [list [dict create instance a cell part transform {1 0 0 0 1 0} areas {{0 -10 -10 1000 1000}}] \
        [dict create instance b cell part transform {1 0 2000 0 1 0} areas {{0 1990 -10 3000 1000}}]]
    set ext [dict create ports [dict create {*}[concat {*}[lmap port $ports {list $port {0 0 10 10}}]]] \
        devices $devices aliases {}]
    set mag [dict create rects {} labels [lmap port $ports {dict create name $port layer m1 box {0 0 10 10} port 1}] bbox {0 0 1 1}]
    set faults [query::check_block $mag $ext $parts {fixed_node VSS}]
    check {[lsearch -all -inline $faults *centroid*] eq ""} $faults
    check {[lsearch -all -inline $faults *size*] eq ""} $faults
    # the second part one unit off on stripe 4 fails alone, in its own frame
    set moved [lindex $devices 10]
    dict incr moved x 2
    lset devices 10 $moved
    dict set ext devices $devices
    set faults [query::check_block $mag $ext $parts {fixed_node VSS}]
    set centroid [lsearch -all -inline $faults *centroid*]
    check {[llength $centroid] == 1 && [string match "part b (part): centroid: *dx=-5.00 nm*" [lindex $centroid 0]]} $faults
}

# Kit devices take part in no check; a dummy of the kit is no tie fault
test query_block_kit {
    set devices [devices_of {A VDD VSS} [list [ext_fet n 0 VDD VSS VSS] [ext_fet n 100 X X X]]]
    check {[llength [query::check_ties $devices {A VDD VSS}]] == 2}
    check {[query::check_ties $devices {A VDD VSS} {}] eq ""}
    check {[llength [query::check_ties $devices {A VDD VSS} {1}]] == 1}
    set parts [list [dict create instance k cell sky130_fd_sc_hd__inv_1 transform {1 0 0 0 1 0} \
        areas {{1 -10 -10 200 200}}]]
    set ext [dict create ports {A {0 0 1 1} VDD {0 0 1 1} VSS {0 0 1 1}} devices $devices aliases {}]
    set mag [dict create rects {} labels [lmap port {A VDD VSS} {dict create name $port layer m1 box {0 0 1 1} port 1}] bbox {0 0 1 1}]
    check {[query::check_block $mag $ext $parts {fixed_node VSS}] eq ""}
    set parts [list [dict create instance k cell part transform {1 0 0 0 1 0} areas {{0 -10 -10 200 200}}]]
    check {[llength [query::check_block $mag $ext $parts {fixed_node VSS}]] > 0}
}

# Two arrays of one part, the second turned half a turn, a kit inverter
# without a ring and an array of the block's own paint. The nested case
# holds the whole block as an instance and is checked first. A flat cell
# passes as a block of no instances.
test query_driver_blocks {
    set blocks {query_block_nested query_block query_block_part_fault query_block_own_shift1
        query_block_own_fault query_block_unstrapped query_block_missing query_probe}
    lassign [run_query_driver [query_cell_list test_parts.cells {query_array query_array_shift2}] "" \
        [query_cell_list test_blocks.cells $blocks]] code lines
    check {$code != 0}
    check {[llength $lines] == 10} $lines
    foreach line $lines pattern {
        "query_array: ok"
        "query_array_shift2: FAIL centroid: *dx=-5.00 nm*"
        "query_block_nested: ok"
        "query_block: ok"
        "query_block_part_fault: FAIL part right (query_array_shift2): centroid:\
            sky130_fd_pr__res_high_po_0p35 l=0.84: R(right.N2,right.P2) is off R(right.N1,right.P1)\
            by dx=-5.00 nm, dy=0.00 nm"
        "query_block_own_shift1: ok"
        "query_block_own_fault: FAIL own devices: centroid: sky130_fd_pr__res_high_po_0p35 l=0.84:\
            R(N2,P2) is off R(N1,P1) by dx=-5.00 nm, dy=0.00 nm"
        "query_block_unstrapped: FAIL ring: p-tap ring node right.VSS is not a port, around\
            sky130_fd_pr__res_high_po_0p35 at (11.15, -0.3) um and 5 more"
        "query_block_missing: FAIL no .mag for the instance cell query_nothing"
        "query_probe: ok"
    } {
        check {[string match $pattern $line]} $line
    }
    check {![llength [glob -nocomplain $root/tests/cases/query/*.ext $root/tests/cases/query/*__flat*]]}
}

test query_driver_blocks_empty {
    lassign [run_query_driver [query_cell_list test_good.cells {query_array}] "" \
        [query_cell_list test_no_blocks.cells {}]] code lines
    check {$code != 0 && [string match "*lists no cells*" $lines]} "$code $lines"
    lassign [run_query_driver [query_cell_list test_good.cells {query_array}] "" \
        $root/build/query/test_absent.cells] code lines
    check {$code != 0 && [string match "*missing or unreadable*" $lines]} "$code $lines"
}

# The readout blocks as make draws them
# One test a readout block, so that each block's verdict stands on its own
proc query_one_block {block} {
    global root
    set list [query_cell_list test_block_$block.cells [list $block]]
    lassign [run_query_driver [query_cell_list test_readout_parts.cells {gavel_resistor_array_w0p35_l20_s8_n4_d1}] \
        $root/build/mag $list] code lines
    set verdict [lsearch -inline -glob $lines "$block: *"]
    check {$verdict eq "$block: ok"} $lines
    check {$code == 0} $lines
}

test query_readout_block_list {
    check {[file isfile $root/build/readout.cells]} "build/readout.cells is missing, run make first"
}

if {[file isfile $root/build/readout.cells]} {
    set handle [open $root/build/readout.cells]
    set readout_blocks [string trim [read $handle]]
    close $handle
    foreach block [split $readout_blocks \n] {
        test query_block_$block [list query_one_block $block]
    }
}
