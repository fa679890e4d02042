# ==============================================================================
# query.tcl    matched groups, dummies and guard rings of a cell
# ==============================================================================

namespace eval query {
    # internal unit of magscale 1 2, in nm
    variable unit_nm 5
    variable limit_nm 5.0
    # Offsets within this of the limit count as on it, because centroids of
    # integer positions only miss the limit by float rounding.
    variable epsilon_nm 1e-6
    variable tap_types
    array set tap_types {
        p {psubdiff psubdiffcont}
        n {nsubdiff nsubdiffcont}
    }

    # port names by kind
    variable port_names
    array set port_names {
        ground VSS
        supply VDD
    }

    # device layers by channel or kind
    variable outline_layers
    array set outline_layers {
        n        {nmos ndiff ndiffc}
        p        {pmos pdiff pdiffc}
        resistor {ppolyres xpolycontact}
    }

    # The n-well of a PMOS may pass the outer edge of its n-tap ring by the
    # well's enclosure of the tap, 0.18 um, and no further.
    variable well_margin 36
}

# ------------------------------------------------------------------------------
# Reading the .mag
# ------------------------------------------------------------------------------

proc query::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc query::integers {words where} {
    foreach word $words {
        if {![string is integer -strict $word]} {
            error "$where: '$word' is not an integer"
        }
    }
}

proc query::read_mag {path {hierarchy 0}} {
    if {[catch {parse_mag [read_file $path] $hierarchy} message]} {
        error "[file tail $path]: $message"
    }
    return $message
}

# Non-empty lines with their numbers, each line a well-formed Tcl list
proc query::numbered_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is list $line]} {
            error "line $number is garbled: $line"
        }
        lappend result $number $line
    }
    return $result
}

# Returns a dict of rects (type x1 y1 x2 y2), labels (name layer box port),
# bbox and uses (cell instance path transform), all in internal units of
# 0.005 um. A cell with instances is refused unless hierarchy is set.
proc query::parse_mag {text {hierarchy 0}} {
    set rects {}
    set labels {}
    set uses {}
    set properties {}
    set section ""
    set magscale {1 1}
    set ended 0
    foreach {number line} [numbered_lines $text] {
        set where "line $number"
        if {$number == 1 && $line ne "magic"} {
            error "$where is not 'magic'"
        }
        if {$ended} {
            error "$where follows << end >>"
        }
        set keyword [lindex $line 0]
        switch -- $keyword {
            magic - tech - timestamp {}
            magscale {
                set magscale [lrange $line 1 end]
            }
            << {
                if {[llength $line] != 3 || [lindex $line 2] ne ">>"} {
                    error "$where is garbled: $line"
                }
                set section [lindex $line 1]
                if {$section eq "end"} {
                    set ended 1
                }
            }
            rect {
                if {[llength $line] != 5 || $section in {"" labels properties}} {
                    error "$where is garbled: $line"
                }
                integers [lrange $line 1 4] $where
                lassign [lrange $line 1 4] x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$where is an empty rect: $line"
                }
                if {$section ne "checkpaint"} {
                    lappend rects [list $section $x1 $y1 $x2 $y2]
                }
            }
            rlabel - flabel {
                set words [lrange $line 2 end]
                if {[lindex $words 0] eq "s"} {
                    set words [lrange $words 1 end]
                }
                # rlabel: position, text; flabel: position, font, size,
                # rotation, two offsets, text
                set skip [expr {$keyword eq "rlabel" ? 1 : 6}]
                if {[llength $words] < 5 + $skip} {
                    error "$where is garbled: $line"
                }
                integers [lrange $words 0 4] $where
                lappend labels [dict create name [join [lrange $words [expr {4 + $skip}] end]] \
                    layer [lindex $line 1] box [lrange $words 0 3] port 0]
            }
            port {
                if {![llength $labels] || $previous ni {rlabel flabel}} {
                    error "$where: port without a label"
                }
                set last [lindex $labels end]
                dict set last port 1
                lset labels end $last
            }
            string {
                if {$section ne "properties" || [llength $line] < 2} {
                    error "$where is garbled: $line"
                }
                dict set properties [lindex $line 1] [lrange $line 2 end]
            }
            use - transform - box - array {
                if {!$hierarchy} {
                    error "$where: cell is not flat ($line)"
                }
                set uses [use_line $uses $keyword $line $where]
            }
            default {
                error "$where is not understood: $line"
            }
        }
        set previous $keyword
    }
    if {!$ended} {
        error "no << end >>, the file is cut short"
    }
    foreach use $uses {
        if {![dict exists $use transform]} {
            error "instance [dict get $use instance] has no transform"
        }
    }

    # A .mag without magscale is in lambda, which is two internal units
    lassign $magscale numerator denominator
    if {[llength $magscale] != 2 || ![string is integer -strict $numerator]
            || ![string is integer -strict $denominator] || $denominator <= 0
            || (2 * $numerator) % $denominator || 2 * $numerator < $denominator} {
        error "magscale '$magscale' is not a whole number of internal units"
    }
    set factor [expr {2 * $numerator / $denominator}]
    set scaled {}
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        lappend scaled [list $type [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
            [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
    }
    set rects $scaled
    set scaled {}
    foreach label $labels {
        set box {}
        foreach value [dict get $label box] {
            lappend box [expr {$value * $factor}]
        }
        dict set label box $box
        lappend scaled $label
    }
    set labels $scaled
    set scaled {}
    foreach use $uses {
        lassign [dict get $use transform] a b c d e f
        dict set use transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
        lappend scaled $use
    }
    return [dict create rects $rects labels $labels bbox [bbox $rects] uses $scaled \
        properties $properties]
}

# use CELL INSTANCE ?PATH? opens an instance, then transform a b c d e f
# (x' = a x + b y + c, y' = d x + e y + f) and box belong to it
proc query::use_line {uses keyword line where} {
    switch -- $keyword {
        use {
            if {[llength $line] < 3 || [llength $line] > 4} {
                error "$where is garbled: $line"
            }
            lappend uses [dict create cell [lindex $line 1] instance [lindex $line 2] \
                path [lindex $line 3]]
        }
        transform - box {
            set count [expr {$keyword eq "transform" ? 6 : 4}]
            if {![llength $uses] || [llength $line] != $count + 1} {
                error "$where is garbled: $line"
            }
            integers [lrange $line 1 end] $where
            if {$keyword eq "transform"} {
                lassign [lrange $line 1 end] a b c d e f
                if {abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || abs($a) != abs($e)} {
                    error "$where is no rotation or mirror of a whole quarter turn: $line"
                }
                set use [lindex $uses end]
                dict set use transform [lrange $line 1 end]
                lset uses end $use
            }
        }
        array {
            error "$where: arrayed instances are not read ($line)"
        }
    }
    return $uses
}

proc query::bbox {rects} {
    if {![llength $rects]} {
        return {0 0 0 0}
    }
    lassign [lindex $rects 0] type xl yl xh yh
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        set xl [expr {min($xl, $x1)}]
        set yl [expr {min($yl, $y1)}]
        set xh [expr {max($xh, $x2)}]
        set yh [expr {max($yh, $y2)}]
    }
    return [list $xl $yl $xh $yh]
}

# ------------------------------------------------------------------------------
# Reading the .ext
# ------------------------------------------------------------------------------

proc query::read_ext {path} {
    if {[catch {parse_ext [read_file $path]} message]} {
        error "[file tail $path]: $message"
    }
    return $message
}

# Returns a dict of ports (name -> box), devices (list of device dicts) and
# aliases (other label -> node name, from the equiv lines)
proc query::parse_ext {text} {
    set ignored {timestamp version tech style scale resistclasses parameters
        substrate cap subcap merge killnode attr}
    set ports {}
    set devices {}
    set aliases {}
    set seen {}
    foreach {number line} [numbered_lines $text] {
        set where "line $number"
        set keyword [lindex $line 0]
        lappend seen $keyword
        switch -- $keyword {
            port {
                if {[llength $line] != 8} {
                    error "$where is garbled: $line"
                }
                integers [lrange $line 2 6] $where
                dict set ports [lindex $line 1] [lrange $line 3 6]
            }
            device {
                if {[catch {parse_device $line} device]} {
                    error "$where: $device"
                }
                lappend devices $device
            }
            use {
                error "$where: cell is not flat ($line)"
            }
            node {
                if {[llength $line] < 2} {
                    error "$where is garbled: $line"
                }
            }
            equiv {
                if {[llength $line] != 3} {
                    error "$where is garbled: $line"
                }
                dict set aliases [lindex $line 2] [lindex $line 1]
            }
            default {
                if {$keyword ni $ignored} {
                    error "$where is not understood: $line"
                }
            }
        }
    }
    foreach keyword {version tech} {
        if {$keyword ni $seen} {
            error "no '$keyword' line, not an extraction"
        }
    }
    return [dict create ports $ports devices $devices aliases $aliases]
}

# device CLASS MODEL x1 y1 x2 y2 KEY=VALUE... SUBSTRATE {NET LENGTH ATTRS}...
# The first terminal is the gate of a MOSFET, the body region of a
# resistor and the top plate of a capacitor.
proc query::parse_device {words} {
    if {[llength $words] < 8} {
        error "device line is short: $words"
    }
    lassign $words - class model x1 y1 x2 y2
    integers [list $x1 $y1 $x2 $y2] "device $model"
    set rest [lrange $words 7 end]
    set params {}
    set pattern {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$}
    while {[llength $rest] && [regexp $pattern [lindex $rest 0] -> key value]} {
        dict set params $key $value
        set rest [lrange $rest 1 end]
    }
    if {[llength $rest] < 4 || ([llength $rest] - 1) % 3} {
        error "device $model has [llength $rest] substrate and terminal fields, not 1 + 3n"
    }
    set body [lindex $rest 0]
    set nets {}
    foreach {net length attributes} [lrange $rest 1 end] {
        integers [list $length] "device $model terminal $net"
        lappend nets $net
    }

    # kind, class and terminal count
    if {[string match *pfet* $model] || [string match *nfet* $model]} {
        set kind mos
        set expect {msubckt 3 0}
        set channel [expr {[string match *pfet* $model] ? "p" : "n"}]
    } elseif {[string match *res_high_po* $model]} {
        set kind resistor
        set expect {rsubckt 3 3}
        set channel ""
    } elseif {[string match *cap_mim_m3_* $model]} {
        set kind mim
        set expect {csubckt 2 2}
        set channel ""
    } else {
        error "no rule for device $model"
    }
    lassign $expect want low high
    if {$class ne $want} {
        error "device $model is class $class, not $want"
    }
    if {[llength $nets] < $low || ($high && [llength $nets] > $high)} {
        error "device $model has [llength $nets] terminals"
    }

    # unit size
    foreach key {w l} {
        set $key ""
        if {[dict exists $params $key]} {
            set $key [dict get $params $key]
            integers [list [set $key]] "device $model $key"
        } elseif {$key eq "l" || $kind ne "resistor"} {
            error "device $model has no $key"
        }
    }

    switch -- $kind {
        mos {
            set gate [lindex $nets 0]
            set terminals [lrange $nets 1 end]
        }
        resistor {
            set gate ""
            set terminals [lrange $nets 1 2]
        }
        mim {
            set gate ""
            set terminals $nets
        }
    }
    return [dict create kind $kind channel $channel model $model x $x1 y $y1 \
        w $w l $l body $body gate $gate terminals $terminals]
}

# ------------------------------------------------------------------------------
# Groups and matched sets
# ------------------------------------------------------------------------------

proc query::device_nets {device} {
    if {[dict get $device kind] eq "mos"} {
        return [concat [list [dict get $device gate]] [dict get $device terminals]]
    }
    return [dict get $device terminals]
}

# Ground and supply ports of the cell, "" where it has none
proc query::port_kinds {ports} {
    variable port_names
    set kinds {}
    foreach kind {ground supply} {
        set name $port_names($kind)
        dict set kinds $kind [expr {$name in $ports ? $name : ""}]
    }
    return $kinds
}

proc query::supply_ports {ports} {
    set nets {}
    dict for {kind name} [port_kinds $ports] {
        if {$name ne ""} {
            lappend nets $name
        }
    }
    return $nets
}

# PMOS tie to the supply port, everything else to the ground port
proc query::tie_kind {device} {
    if {[dict get $device kind] eq "mos" && [dict get $device channel] eq "p"} {
        return supply
    }
    return ground
}

# Nets on exactly one device, terminals and body counted, and on no port
proc query::private_nets {devices ports} {
    array set users {}
    set index 0
    foreach device $devices {
        foreach net [lsort -unique [concat [device_nets $device] [list [dict get $device body]]]] {
            lappend users($net) $index
        }
        incr index
    }
    set nets {}
    foreach net [array names users] {
        if {[llength $users($net)] == 1 && $net ni $ports && $net ne "None"} {
            lappend nets $net
        }
    }
    return [lsort $nets]
}

# A dummy does no work: its terminals share one net, or each lies on a
# supply port or on a node of its own
proc query::is_dummy {device supplies {private {}}} {
    set nets [device_nets $device]
    if {[llength [lsort -unique $nets]] == 1} {
        return 1
    }
    foreach net $nets {
        if {$net ni $supplies && $net ni $private} {
            return 0
        }
    }
    return 1
}

proc query::find {parent item} {
    upvar 1 $parent up
    while {$up($item) ne $item} {
        set item $up($item)
    }
    return $item
}

proc query::same_unit {a b} {
    foreach key {kind model w l} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

# Reads a chain of finger groups joined by stack nets from one end: outer
# net, then model, size, gate and body of each group, then the other outer
# net. Returns sizes, reading and the groups in order, taking the end whose
# sizes, then reading, sort first, or "" when the groups are no simple chain.
proc query::read_chain {members stacks} {
    set ends {}
    foreach key $members {
        set nets [lindex $key 6]
        if {[llength $nets] != 2} {
            return ""
        }
        set inner 0
        foreach net $nets {
            if {[dict exists $stacks $net]} {
                incr inner
            }
        }
        if {$inner == 1} {
            lappend ends $key
        }
    }
    if {[llength $ends] != 2} {
        return ""
    }
    set readings {}
    foreach key $ends {
        set nets [lindex $key 6]
        set previous [lindex $nets [dict exists $stacks [lindex $nets 0]]]
        set chain [list $previous]
        set sizes {}
        set order {}
        while 1 {
            lassign $key - model w l body gate nets
            lappend chain [list $model $w $l $gate $body]
            lappend sizes [list $model $w $l]
            lappend order $key
            set next [lindex $nets [expr {[lindex $nets 0] eq $previous}]]
            if {![dict exists $stacks $next] || [llength $order] == [llength $members]} {
                lappend chain $next
                break
            }
            set pair [dict get $stacks $next]
            set key [lindex $pair [expr {[lindex $pair 0] eq $key}]]
            set previous $next
        }
        if {[llength $order] != [llength $members] || [dict exists $stacks $next]} {
            return ""
        }
        lappend readings [list $sizes $chain $order]
    }
    return [lindex [lsort -index 0 [lsort -index 1 $readings]] 0]
}

# Returns a list of groups: name, kind, model, w, l, tiers and dummy. A tier
# is a list of device indices, the units. Most groups have one tier:
# parallel MOS fingers sharing gate, body and source/drain nets; a resistor,
# its segments joined over nets that touch two resistor ends, no other
# terminal and no port; capacitor units sharing both plates. Finger groups
# in series over stack nets (source/drain of exactly two groups, no other
# terminal, no port) form a stack group with one tier a device of the
# stack, and stacks read alike share one group.
proc query::groups {devices ports} {
    set supplies [supply_ports $ports]
    set private [private_nets $devices $ports]

    # terminal use per net
    array set resistor_ends {}
    array set channel_ends {}
    array set other_terminals {}
    set index 0
    foreach device $devices {
        switch -- [dict get $device kind] {
            resistor {
                foreach net [dict get $device terminals] {
                    lappend resistor_ends($net) $index
                }
            }
            mos {
                foreach net [dict get $device terminals] {
                    lappend channel_ends($net) $index
                }
                incr other_terminals([dict get $device gate])
            }
            mim {
                foreach net [dict get $device terminals] {
                    incr other_terminals($net)
                }
            }
        }
        incr index
    }

    set groups {}

    # resistors, by series links
    array set parent {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        set parent($index) $index
    }
    set links {}
    foreach net [array names resistor_ends] {
        set ends $resistor_ends($net)
        if {[llength $ends] != 2 || [info exists other_terminals($net)]
                || [info exists channel_ends($net)] || $net in $ports} continue
        lassign $ends a b
        if {![same_unit [lindex $devices $a] [lindex $devices $b]]} continue
        lappend links $net
        set parent([find parent $a]) [find parent $b]
    }
    set resistors {}
    set index 0
    foreach device $devices {
        if {[dict get $device kind] eq "resistor"} {
            dict lappend resistors [find parent $index] $index
        }
        incr index
    }
    dict for {root members} $resistors {
        set ends {}
        foreach member $members {
            foreach net [dict get [lindex $devices $member] terminals] {
                if {$net ni $links} {
                    lappend ends $net
                }
            }
        }
        set first [lindex $devices $root]
        dict set groups [list resistor $root] [dict create name "R([join [lsort $ends] ,])" \
            kind resistor model [dict get $first model] w [dict get $first w] \
            l [dict get $first l] tiers [list $members]]
    }

    # MOS finger groups
    set bases {}
    array set base_of {}
    set index 0
    foreach device $devices {
        if {[dict get $device kind] eq "mos"} {
            dict with device {}
            set key [list mos $model $w $l $body $gate [lsort -unique $terminals]]
            dict lappend bases $key $index
            set base_of($index) $key
        }
        incr index
    }

    # stack nets and chains
    set stacks {}
    foreach net [array names channel_ends] {
        if {[info exists other_terminals($net)] || [info exists resistor_ends($net)]
                || $net in $ports} continue
        set owners [lsort -unique [lmap index $channel_ends($net) {set base_of($index)}]]
        if {[llength $owners] == 2} {
            dict set stacks $net $owners
        }
    }
    array set chain_parent {}
    foreach key [dict keys $bases] {
        set chain_parent($key) $key
    }
    dict for {net pair} $stacks {
        lassign $pair a b
        set chain_parent([find chain_parent $a]) [find chain_parent $b]
    }
    set chains {}
    foreach key [dict keys $bases] {
        dict lappend chains [find chain_parent $key] $key
    }

    dict for {root members} $chains {
        set reading ""
        if {[llength $members] > 1} {
            set reading [read_chain $members $stacks]
        }
        if {$reading eq ""} {
            foreach key $members {
                lassign $key - model w l body gate nets
                dict set groups $key [dict create name "G($gate)SD([join $nets ,])" \
                    kind mos model $model w $w l $l tiers [list [dict get $bases $key]]]
            }
            continue
        }
        lassign $reading sizes chain order
        set key [list stack $chain]
        set tiers [lmap member $order {dict get $bases $member}]
        if {[dict exists $groups $key]} {
            set tiers [lmap old [dict get $groups $key tiers] new $tiers {concat $old $new}]
            dict set groups $key tiers $tiers
            continue
        }
        set parts [list [lindex $chain 0]]
        foreach link [lrange $chain 1 end-1] {
            lappend parts "\[[lindex $link 3]\]"
        }
        lappend parts [lindex $chain end]
        dict set groups $key [dict create name "S([join $parts ,])" kind stack \
            model [lmap size $sizes {lindex $size 0}] w [lmap size $sizes {lindex $size 1}] \
            l [lmap size $sizes {lindex $size 2}] tiers $tiers]
    }

    # capacitor units
    set index 0
    foreach device $devices {
        if {[dict get $device kind] eq "mim"} {
            dict with device {}
            set key [list mim $model $w $l $terminals]
            if {[dict exists $groups $key]} {
                set units [lindex [dict get $groups $key tiers] 0]
                dict set groups $key tiers [list [concat $units $index]]
            } else {
                dict set groups $key [dict create name "C([join $terminals ,])" kind mim \
                    model $model w $w l $l tiers [list [list $index]]]
            }
        }
        incr index
    }

    # dummy flag, channel, nets off the supplies and rows of each group
    set result {}
    dict for {key group} $groups {
        set dummy 1
        set nets {}
        set rows {}
        foreach index [concat {*}[dict get $group tiers]] {
            set device [lindex $devices $index]
            if {![is_dummy $device $supplies $private]} {
                set dummy 0
            }
            foreach net [device_nets $device] {
                if {$net ni $supplies && $net ni $nets} {
                    lappend nets $net
                }
            }
            if {[dict get $device y] ni $rows} {
                lappend rows [dict get $device y]
            }
        }
        set first [lindex $devices [lindex [dict get $group tiers] 0 0]]
        dict set group dummy $dummy
        dict set group channel [dict get $first channel]
        dict set group nets [lsort $nets]
        dict set group rows [lsort -integer $rows]
        lappend result $group
    }
    return $result
}

# Matched sets come from the circuit. Non-dummy groups of one family (MOS
# and stacks of one channel, resistors, capacitors) are joined when they
# are of one size, when MOS groups share a net other than a supply port
# (the source of a pair, the gate of a mirror), or when resistor or
# capacitor groups share a row. A set is kept when it has two or more
# groups, three or more units and one group of two or more units. Groups
# of a set are in name order, so the first is the reference.
proc query::matched_sets {groups} {
    set live {}
    foreach group $groups {
        if {![dict get $group dummy]} {
            lappend live $group
        }
    }
    set count [llength $live]
    array set parent {}
    for {set a 0} {$a < $count} {incr a} {
        set parent($a) $a
    }
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {[related [lindex $live $a] [lindex $live $b]]} {
                set parent([find parent $a]) [find parent $b]
            }
        }
    }
    set members {}
    for {set a 0} {$a < $count} {incr a} {
        dict lappend members [find parent $a] [lindex $live $a]
    }

    set sets {}
    dict for {root list} $members {
        set units 0
        set largest 0
        foreach group $list {
            set size [llength [lindex [dict get $group tiers] 0]]
            incr units $size
            set largest [expr {max($largest, $size)}]
        }
        if {[llength $list] < 2 || $units < 3 || $largest < 2} continue
        set named {}
        foreach group $list {
            lappend named [list [dict get $group name] $group]
        }
        set ordered {}
        foreach pair [lsort -dictionary -index 0 $named] {
            lappend ordered [lindex $pair 1]
        }
        set reference [lindex $ordered 0]
        lappend sets [dict create kind [dict get $reference kind] model [dict get $reference model] \
            w [dict get $reference w] l [dict get $reference l] groups $ordered]
    }
    return $sets
}

proc query::family {group} {
    set kind [dict get $group kind]
    if {$kind eq "stack"} {
        set kind mos
    }
    return [list $kind [dict get $group channel]]
}

proc query::size_of {group} {
    return [lmap field {kind model w l} {dict get $group $field}]
}

proc query::related {a b} {
    if {[family $a] ne [family $b]} {
        return 0
    }
    if {[size_of $a] eq [size_of $b]} {
        return 1
    }
    if {[lindex [family $a] 0] eq "mos"} {
        set shared [dict get $a nets]
        set field nets
    } else {
        set shared [dict get $a rows]
        set field rows
    }
    foreach value [dict get $b $field] {
        if {$value in $shared} {
            return 1
        }
    }
    return 0
}

proc query::um {value} {
    variable unit_nm
    set text [format %.3f [expr {$value * $unit_nm / 1000.0}]]
    return [string trimright [string trimright $text 0] .]
}

proc query::set_label {set} {
    set parts {}
    foreach model [dict get $set model] w [dict get $set w] l [dict get $set l] {
        set label $model
        if {$w ne ""} {
            append label " w=[um $w]"
        }
        append label " l=[um $l]"
        lappend parts $label
    }
    set text [join $parts " + "]
    if {[dict get $set kind] eq "stack"} {
        set text "stack of $text"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Check 1: sizes and centroids
# ------------------------------------------------------------------------------

# Every group of a set has the size of the reference
proc query::check_sizes {devices ports} {
    set failures {}
    foreach set [matched_sets [groups $devices $ports]] {
        set reference [lindex [dict get $set groups] 0]
        foreach group [lrange [dict get $set groups] 1 end] {
            if {[size_of $group] ne [size_of $reference]} {
                lappend failures "size: [dict get $group name] is [set_label $group],\
                    not [set_label $reference] as [dict get $reference name]"
            }
        }
    }
    return $failures
}

# Mean of the unit positions, in nm
proc query::centroid {devices units} {
    variable unit_nm
    set x 0
    set y 0
    foreach index $units {
        set device [lindex $devices $index]
        incr x [dict get $device x]
        incr y [dict get $device y]
    }
    set count [llength $units]
    return [list [expr {$unit_nm * double($x) / $count}] [expr {$unit_nm * double($y) / $count}]]
}

# Centroids is a list of {name x y} in nm; the first is the reference
proc query::compare_centroids {label centroids} {
    variable limit_nm
    variable epsilon_nm
    set failures {}
    lassign [lindex $centroids 0] reference x0 y0
    foreach entry [lrange $centroids 1 end] {
        lassign $entry name x y
        set dx [expr {$x - $x0}]
        set dy [expr {$y - $y0}]
        if {abs($dx) > $limit_nm - $epsilon_nm || abs($dy) > $limit_nm - $epsilon_nm} {
            lappend failures [format "centroid: %s: %s is off %s by dx=%.2f nm, dy=%.2f nm" \
                $label $name $reference $dx $dy]
        }
    }
    return $failures
}

# Stack groups are compared device by device along the stack. Sets whose
# groups differ in stack depth fail on size and are not compared.
proc query::check_centroids {devices ports} {
    set failures {}
    foreach set [matched_sets [groups $devices $ports]] {
        set groups [dict get $set groups]
        set depths [lsort -unique [lmap group $groups {llength [dict get $group tiers]}]]
        if {[llength $depths] != 1} continue
        set tiers $depths
        for {set tier 0} {$tier < $tiers} {incr tier} {
            set label [set_label $set]
            if {$tiers > 1} {
                append label " (device [expr {$tier + 1}] of the stack)"
            }
            set centroids {}
            foreach group $groups {
                set units [lindex [dict get $group tiers] $tier]
                lappend centroids [list [dict get $group name] {*}[centroid $devices $units]]
            }
            lappend failures {*}[compare_centroids $label $centroids]
        }
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Check 2: dummies
# ------------------------------------------------------------------------------

# Every row of a matched set's units ends at both sides in a dummy of the
# end unit's model and size, no further from it than one device pitch. The
# pitch is the largest step between neighbouring units of that size in the
# row, or in any row of the set when the row has one such unit.
proc query::check_dummies {devices ports} {
    set failures {}
    set groups [groups $devices $ports]
    set supplies [supply_ports $ports]
    set private [private_nets $devices $ports]
    set dummies {}
    set index 0
    foreach device $devices {
        if {[is_dummy $device $supplies $private]} {
            lappend dummies $index
        }
        incr index
    }
    foreach set [matched_sets $groups] {
        set label [set_label $set]
        array unset rows
        array unset owner
        foreach group [dict get $set groups] {
            foreach index [concat {*}[dict get $group tiers]] {
                set device [lindex $devices $index]
                lappend rows([dict get $device y]) [list [dict get $device x] $index]
                set owner($index) [dict get $group name]
            }
        }

        # largest neighbour step by row and size, and over the set by size
        array unset steps
        array unset widest
        foreach y [array names rows] {
            foreach entry $rows($y) {
                lassign $entry x index
                lappend positions([list $y [unit_key [lindex $devices $index]]]) $x
            }
        }
        foreach key [array names positions] {
            set xs [lsort -integer -unique $positions($key)]
            set step 0
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                set step [expr {max($step, $b - $a)}]
            }
            set steps($key) $step
            set size [lindex $key 1]
            if {![info exists widest($size)] || $step > $widest($size)} {
                set widest($size) $step
            }
        }
        array unset positions

        foreach y [lsort -integer [array names rows]] {
            set row [lsort -integer -index 0 $rows($y)]
            foreach side {left right} entry [list [lindex $row 0] [lindex $row end]] {
                lassign $entry x index
                set unit [lindex $devices $index]
                set size [unit_key $unit]
                set pitch $steps([list $y $size])
                if {$pitch == 0} {
                    set pitch $widest($size)
                }
                set nearest ""
                foreach candidate $dummies {
                    set dummy [lindex $devices $candidate]
                    if {[dict get $dummy y] != $y || [unit_key $dummy] ne $size} continue
                    set distance [expr {$side eq "left" ? $x - [dict get $dummy x] : [dict get $dummy x] - $x}]
                    if {$distance > 0 && ($nearest eq "" || $distance < $nearest)} {
                        set nearest $distance
                    }
                }
                if {$nearest eq ""} {
                    lappend failures "dummy: $label: row at y=[um $y] um has no\
                        dummy at its $side end (unit at x=[um $x] um is of $owner($index))"
                } elseif {$pitch == 0} {
                    lappend failures "dummy: $label: row at y=[um $y] um has no pitch,\
                        because no row holds two units of [set_label $unit]"
                } elseif {$nearest > $pitch} {
                    lappend failures "dummy: $label: row at y=[um $y] um has its $side\
                        dummy [um $nearest] um from the end unit at x=[um $x] um, more than\
                        the device pitch of [um $pitch] um"
                }
            }
        }
    }
    return $failures
}

proc query::unit_key {device} {
    return [lmap field {kind model w l} {dict get $device $field}]
}

# Every dummy is tied to the port of its kind: the ground port for NMOS,
# resistors and capacitors, the supply port for PMOS. Judged is a list of
# device indices, or all; the other devices still count for floating nodes.
proc query::check_ties {devices ports {judged all}} {
    variable port_names
    set kinds [port_kinds $ports]
    set supplies [supply_ports $ports]
    set private [private_nets $devices $ports]
    set pairs {}
    set index -1
    foreach device $devices {
        incr index
        if {$judged ne "all" && $index ni $judged} continue
        if {![is_dummy $device $supplies $private]} continue
        set kind [tie_kind $device]
        set port [dict get $kinds $kind]
        if {$port eq ""} {
            lappend pairs [list "tie: the cell has no $kind port ($port_names($kind)) for the dummy" \
                [describe $device]]
            continue
        }
        foreach net [lsort -unique [device_nets $device]] {
            if {$net eq $port} continue
            if {$net in $private} {
                set what "the floating node $net"
            } elseif {$net in $supplies} {
                set what "the port $net of the other kind"
            } elseif {$net in $ports} {
                set what "the signal port $net"
            } else {
                set what "the net $net"
            }
            lappend pairs [list "tie: dummy on $what, not the $kind port $port:" [describe $device]]
            break
        }
    }
    return [fold $pairs]
}

# Faults with the devices they were found on, one line a fault naming the
# first device
proc query::fold {pairs} {
    set faults {}
    array set found {}
    foreach pair $pairs {
        lassign $pair fault device
        if {![info exists found($fault)]} {
            lappend faults $fault
        }
        lappend found($fault) $device
    }
    set failures {}
    foreach fault $faults {
        set line "$fault [lindex $found($fault) 0]"
        set more [expr {[llength $found($fault)] - 1}]
        if {$more} {
            append line " and $more more"
        }
        lappend failures $line
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Check 3: guard rings
# ------------------------------------------------------------------------------

# Compressed grid over the tap rects (type x1 y1 x2 y2). Cell i,j spans
# xs(i) to xs(i+1) and ys(j) to ys(j+1). A margin of one unit around the
# bounds and the rects makes the border cells the outside.
proc query::tap_grid {rects bounds} {
    lassign $bounds xl yl xh yh
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        set xl [expr {min($xl, $x1)}]
        set yl [expr {min($yl, $y1)}]
        set xh [expr {max($xh, $x2)}]
        set yh [expr {max($yh, $y2)}]
    }
    set xs [list [expr {$xl - 1}] [expr {$xh + 1}]]
    set ys [list [expr {$yl - 1}] [expr {$yh + 1}]]
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set column 0
    foreach x $xs {
        set xindex($x) $column
        incr column
    }
    set row 0
    foreach y $ys {
        set yindex($y) $row
        incr row
    }

    set tap {}
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        for {set i $xindex($x1)} {$i < $xindex($x2)} {incr i} {
            for {set j $yindex($y1)} {$j < $yindex($y2)} {incr j} {
                dict set tap $i,$j $type
            }
        }
    }
    set grid [dict create xs $xs ys $ys nx [expr {[llength $xs] - 1}] \
        ny [expr {[llength $ys] - 1}] tap $tap]

    # tap pieces, joined through shared edges
    set component {}
    set count 0
    dict for {cell type} $tap {
        if {[dict exists $component $cell]} continue
        foreach reached [flood $grid [list $cell] [list tap_only $tap] 4] {
            dict set component $reached $count
        }
        incr count
    }
    dict set grid component $component
    dict set grid components $count
    return $grid
}

# Passability tests for flood
proc query::tap_only {tap cell} {
    return [dict exists $tap $cell]
}

proc query::open_space {tap cell} {
    return [expr {![dict exists $tap $cell]}]
}

proc query::not_piece {component piece cell} {
    return [expr {![dict exists $component $cell] || [dict get $component $cell] != $piece}]
}

# Cells reached from start through cells the test passes, four or eight
# neighbours a step
proc query::flood {grid start test neighbours} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    if {$neighbours == 4} {
        set steps {1 0 -1 0 0 1 0 -1}
    } else {
        set steps {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1}
    }
    set seen [dict create]
    foreach cell $start {
        dict set seen $cell 1
    }
    set queue $start
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign [split $cell ,] i j
            foreach {di dj} $steps {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                if {[dict exists $seen $a,$b] || ![{*}$test $a,$b]} continue
                dict set seen $a,$b 1
                lappend next $a,$b
            }
        }
        set queue $next
    }
    return [dict keys $seen]
}

proc query::on_border {grid cells} {
    set last_i [expr {[dict get $grid nx] - 1}]
    set last_j [expr {[dict get $grid ny] - 1}]
    foreach cell $cells {
        lassign [split $cell ,] i j
        if {$i == 0 || $j == 0 || $i == $last_i || $j == $last_j} {
            return 1
        }
    }
    return 0
}

# Cell i,j holding the point, or "" outside the grid
proc query::locate {grid x y} {
    foreach axis {xs ys} value [list $x $y] {
        set edges [dict get $grid $axis]
        set found -1
        for {set k 0} {$k < [llength $edges] - 1} {incr k} {
            if {[lindex $edges $k] <= $value && $value < [lindex $edges [expr {$k + 1}]]} {
                set found $k
                break
            }
        }
        if {$found < 0} {
            return ""
        }
        lappend cell $found
    }
    return [join $cell ,]
}

# Box and type of one cell of a tap piece, for asking its node
proc query::piece_sample {grid piece} {
    dict for {cell id} [dict get $grid component] {
        if {$id == $piece} {
            lassign [split $cell ,] i j
            set xs [dict get $grid xs]
            set ys [dict get $grid ys]
            return [list [dict get $grid tap $cell] [lindex $xs $i] [lindex $ys $j] \
                [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
        }
    }
    error "no tap piece $piece"
}

# Tap around a point (internal units). Returns a dict: state (closed, open
# or on_tap) and rings (the tap pieces that enclose the point on their own).
# Open space is joined through corners and tap only through edges, so tap
# pieces touching at a corner leave a gap.
proc query::enclosure {grid x y} {
    set tap [dict get $grid tap]
    set start [locate $grid $x $y]
    if {$start eq ""} {
        return [dict create state open rings {}]
    }
    if {[dict exists $tap $start]} {
        return [dict create state on_tap rings {}]
    }
    set region [flood $grid [list $start] [list open_space $tap] 8]
    if {[on_border $grid $region]} {
        return [dict create state open rings {}]
    }

    # pieces touching the region, each tried alone
    set component [dict get $grid component]
    set candidates {}
    foreach cell $region {
        lassign [split $cell ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set near [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $component $near]} {
                set piece [dict get $component $near]
                if {$piece ni $candidates} {
                    lappend candidates $piece
                }
            }
        }
    }
    set rings {}
    foreach piece [lsort -integer $candidates] {
        set reached [flood $grid [list $start] [list not_piece $component $piece] 8]
        if {![on_border $grid $reached]} {
            lappend rings $piece
        }
    }
    if {![llength $rings]} {
        error "no single tap piece encloses the point $x $y"
    }
    set inside {}
    foreach cell $region {
        dict set inside $cell 1
    }
    return [dict create state closed rings $rings region $inside]
}

# Range of grid cells under a span, or "" when it leaves the grid
proc query::cell_span {edges low high} {
    if {$low < [lindex $edges 0] || $high > [lindex $edges end]} {
        return ""
    }
    set first [lsearch -integer -sorted -bisect $edges $low]
    set last [lsearch -integer -sorted -bisect $edges [expr {$high - 1}]]
    return [list $first $last]
}

# Rects that are not wholly in the region, a dict of grid cells
proc query::outside_region {grid region rects} {
    set result {}
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        set columns [cell_span [dict get $grid xs] $x1 $x2]
        set rows [cell_span [dict get $grid ys] $y1 $y2]
        if {$columns eq "" || $rows eq ""} {
            lappend result $rect
            continue
        }
        set inside 1
        for {set i [lindex $columns 0]} {$inside && $i <= [lindex $columns 1]} {incr i} {
            for {set j [lindex $rows 0]} {$j <= [lindex $rows 1]} {incr j} {
                if {![dict exists $region $i,$j]} {
                    set inside 0
                    break
                }
            }
        }
        if {!$inside} {
            lappend result $rect
        }
    }
    return $result
}

# Rects not wholly within the area inside the outer edge of a tap piece,
# grown by the margin on every side
proc query::beyond_piece {grid piece rects margin} {
    set outside [dict create]
    foreach cell [flood $grid {0,0} [list not_piece [dict get $grid component] $piece] 8] {
        dict set outside $cell 1
    }
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set areas {}
    for {set j 0} {$j < [dict get $grid ny]} {incr j} {
        set start ""
        for {set i 0} {$i <= [dict get $grid nx]} {incr i} {
            set within [expr {$i < [dict get $grid nx] && ![dict exists $outside $i,$j]}]
            if {$within && $start eq ""} {
                set start $i
            } elseif {!$within && $start ne ""} {
                lappend areas [list area [expr {[lindex $xs $start] - $margin}] \
                    [expr {[lindex $ys $j] - $margin}] [expr {[lindex $xs $i] + $margin}] \
                    [expr {[lindex $ys [expr {$j + 1}]] + $margin}]]
                set start ""
            }
        }
    }

    # Every cell of a grid over the areas' own edges is wholly in or out
    set cover [tap_grid $areas [bbox $areas]]
    return [outside_region $cover [dict get $cover tap] $rects]
}

proc query::describe {device} {
    return "[dict get $device model] at ([um [dict get $device x]], [um [dict get $device y]]) um"
}

# Rects of the given layers in pieces joined through shared edges or
# overlap. Returns a list of pieces, each a list of rects.
proc query::pieces {rects layers} {
    set chosen {}
    foreach rect $rects {
        if {[lindex $rect 0] in $layers} {
            lappend chosen $rect
        }
    }
    set chosen [lsort -integer -index 1 $chosen]
    set count [llength $chosen]
    array set parent {}
    for {set a 0} {$a < $count} {incr a} {
        set parent($a) $a
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $chosen $a] - ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $chosen $b] - bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx >= 0 && $dy >= 0 && $dx + $dy > 0} {
                set parent([find parent $a]) [find parent $b]
            }
        }
    }
    set grouped {}
    for {set a 0} {$a < $count} {incr a} {
        dict lappend grouped [find parent $a] [lindex $chosen $a]
    }
    return [dict values $grouped]
}

# Piece holding the point, or ""
proc query::piece_at {pieces x y} {
    foreach piece $pieces {
        foreach rect $piece {
            lassign $rect - x1 y1 x2 y2
            if {$x1 <= $x && $x < $x2 && $y1 <= $y && $y < $y2} {
                return $piece
            }
        }
    }
    return ""
}

# Every MOSFET and res_high_po lies with its whole outline inside a closed
# tap ring. A p-tap ring carries the ground port and an n-tap ring the
# supply port, and the ring's node is the device body. The n-well of a
# PMOS stays within its ring's outer edge and the well margin. Node is a
# command prefix taking type x1 y1 x2 y2 of a tap area and returning its
# node name. Failures of the same kind are folded into one line naming the
# first device.
proc query::check_rings {devices ports rects bounds node} {
    variable tap_types
    variable port_names
    variable outline_layers
    variable well_margin
    set kinds [port_kinds $ports]
    set pairs {}
    array set grids {}
    array set region_of {}
    array set nodes {}
    array set outlines {}
    foreach key [array names outline_layers] {
        set outlines($key) [pieces $rects $outline_layers($key)]
    }
    set wells [pieces $rects nwell]
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind eq "mim"} continue
        set channel [dict get $device channel]
        set side [expr {$kind eq "mos" && $channel eq "p" ? "n" : "p"}]
        set port_kind [expr {$side eq "p" ? "ground" : "supply"}]
        set types $tap_types($side)
        if {![info exists grids($side)]} {
            set taps {}
            foreach rect $rects {
                if {[lindex $rect 0] in $types} {
                    lappend taps $rect
                }
            }
            set grids($side) [tap_grid $taps $bounds]
        }
        set grid $grids($side)
        set x [dict get $device x]
        set y [dict get $device y]
        set named [describe $device]

        set cell $side,[locate $grid $x $y]
        if {![info exists region_of($cell)]} {
            set region_of($cell) [enclosure $grid $x $y]
        }
        set found $region_of($cell)
        set tap_name "$side-tap ([join $types ,])"
        switch -- [dict get $found state] {
            on_tap {
                lappend pairs [list "ring: $tap_name covers" $named]
                continue
            }
            open {
                lappend pairs [list "ring open: no closed $tap_name ring around" $named]
                continue
            }
        }

        # ports of the enclosing rings
        set body [dict get $device body]
        set wanted [dict get $kinds $port_kind]
        foreach piece [dict get $found rings] {
            set key $side,$piece
            if {![info exists nodes($key)]} {
                set nodes($key) [{*}$node {*}[piece_sample $grid $piece]]
            }
            set name $nodes($key)
            if {$name ni $ports} {
                lappend pairs [list "ring: $side-tap ring node $name is not a port, around" $named]
                continue
            }
            if {$name ne $body} {
                lappend pairs [list "ring: $side-tap ring node $name is not the body $body of" $named]
            }
            if {$name ne $wanted} {
                lappend pairs [list "ring: $side-tap ring node $name is not the $port_kind port\
                    ($port_names($port_kind)), around" $named]
            }
        }

        # whole outline inside the ring
        set layers [expr {$kind eq "mos" ? $channel : $kind}]
        set outline [piece_at $outlines($layers) $x $y]
        if {![llength $outline]} {
            lappend pairs [list "ring: no [join $outline_layers($layers) ,] outline under" $named]
        } elseif {[llength [outside_region $grid [dict get $found region] $outline]]} {
            lappend pairs [list "ring: outline reaches out of its $side-tap ring at" $named]
        }

        # n-well of a PMOS within the ring and the margin
        if {$side eq "n"} {
            set well [piece_at $wells $x $y]
            if {![llength $well]} {
                lappend pairs [list "ring: no n-well under" $named]
                continue
            }
            set held 0
            foreach piece [dict get $found rings] {
                if {![llength [beyond_piece $grid $piece $well $well_margin]]} {
                    set held 1
                    break
                }
            }
            if {!$held} {
                lappend pairs [list "ring: n-well reaches more than [um $well_margin] um past\
                    the n-tap ring around" $named]
            }
        }
    }
    return [fold $pairs]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Port labels of the .mag and ports of the .ext agree by name and box, which
# also proves both are in the same units
proc query::check_ports {mag ext} {
    set failures {}
    set ext_ports [dict get $ext ports]
    set mag_ports {}
    foreach label [dict get $mag labels] {
        if {[dict get $label port]} {
            dict set mag_ports [dict get $label name] [dict get $label box]
        }
    }
    dict for {name box} $mag_ports {
        if {![dict exists $ext_ports $name]} {
            lappend failures "ports: $name of the .mag is not a port of the .ext"
        } elseif {[dict get $ext_ports $name] ne $box} {
            lappend failures "ports: $name is at $box in the .mag but\
                [dict get $ext_ports $name] in the .ext"
        }
    }
    dict for {name box} $ext_ports {
        if {![dict exists $mag_ports $name]} {
            lappend failures "ports: $name of the .ext is not a port label of the .mag"
        }
    }
    return $failures
}

# A cell whose property unmatched names device kinds (mim) draws those
# devices without matching, so they are left out of the matched sets. Rings
# and ties are still checked on every device.
proc query::matched_devices {mag devices} {
    set kinds {}
    if {[dict exists $mag properties unmatched]} {
        set kinds [dict get $mag properties unmatched]
    }
    foreach kind $kinds {
        if {$kind ni {mim}} {
            error "property unmatched names '$kind', not a device kind drawn without matching (mim)"
        }
    }
    set result {}
    foreach device $devices {
        if {[dict get $device kind] ni $kinds} {
            lappend result $device
        }
    }
    return $result
}

proc query::check_cell {mag ext node} {
    set failures [check_ports $mag $ext]
    set devices [dict get $ext devices]
    set ports [dict keys [dict get $ext ports]]
    set matched [matched_devices $mag $devices]
    lappend failures {*}[check_sizes $matched $ports]
    lappend failures {*}[check_centroids $matched $ports]
    lappend failures {*}[check_dummies $matched $ports]
    lappend failures {*}[check_rings $devices $ports [dict get $mag rects] \
        [dict get $mag bbox] $node]
    lappend failures {*}[check_ties $devices $ports]
    return $failures
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

namespace eval query {
    # Device layers that place a device in the instance painting them
    variable device_layers {*mos* *polyres mimcap*}

    # Kit standard cells are the foundry's drawing, not the project's
    variable kit_cells {sky130_fd_sc_*}
}

proc query::matches_any {patterns name} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

proc query::kit_cell {cell} {
    variable kit_cells
    return [matches_any $kit_cells $cell]
}

proc query::device_layer {layer} {
    variable device_layers
    return [matches_any $device_layers $layer]
}

# Point or rect through a transform a b c d e f
proc query::move_point {transform x y} {
    lassign $transform a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}

proc query::move_rect {transform x1 y1 x2 y2} {
    lassign [move_point $transform $x1 $y1] ax ay
    lassign [move_point $transform $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Transform of a child of a child: inner first, then outer
proc query::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# Quarter-turn transforms are orthogonal, so the inverse is the transpose
proc query::invert {transform} {
    lassign $transform a b c d e f
    return [list $a $d [expr {-($a * $c + $d * $f)}] $b $e [expr {-($b * $c + $e * $f)}]]
}

# Device areas of every instance of a block, nested ones included, in the
# block's units. Reader is a command prefix taking a cell name and the path
# of its use line and returning the cell's parsed .mag. Returns a list of
# dicts: instance (its path, as INSTANCE.INNER), cell, transform and areas
# {kit x1 y1 x2 y2} of the cell's own paint, kit being 1 within a kit
# standard cell, and the properties of the cell's .mag.
proc query::part_areas {uses reader {prefix ""} {outer {1 0 0 0 1 0}} {kit 0} {above {}}} {
    set result {}
    foreach use $uses {
        set cell [dict get $use cell]
        if {$cell in $above} {
            error "$cell holds itself"
        }
        set instance $prefix[dict get $use instance]
        set transform [compose $outer [dict get $use transform]]
        set in_kit [expr {$kit || [kit_cell $cell]}]
        set mag [{*}$reader $cell [dict get $use path]]
        set areas {}
        foreach rect [dict get $mag rects] {
            lassign $rect layer x1 y1 x2 y2
            if {[device_layer $layer]} {
                lappend areas [list $in_kit {*}[move_rect $transform $x1 $y1 $x2 $y2]]
            }
        }
        set properties {}
        if {[dict exists $mag properties]} {
            set properties [dict get $mag properties]
        }
        lappend result [dict create instance $instance cell $cell transform $transform areas $areas \
            properties $properties]
        lappend result {*}[part_areas [dict get $mag uses] $reader $instance. $transform $in_kit \
            [concat $above $cell]]
    }
    return $result
}

# Owner of each device: a list of {instance kit}, instance "" for the
# block's own paint. The unit square at a device's position lies in its
# channel, body or plate, so it lies in the paint of one instance at most.
proc query::owners {devices parts} {
    set result {}
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set found {}
        set kit 0
        foreach part $parts {
            foreach area [dict get $part areas] {
                lassign $area in_kit x1 y1 x2 y2
                if {$x1 <= $x && $x + 1 <= $x2 && $y1 <= $y && $y + 1 <= $y2} {
                    if {[dict get $part instance] ni $found} {
                        lappend found [dict get $part instance]
                    }
                    set kit [expr {$kit || $in_kit}]
                }
            }
        }
        if {[llength $found] > 1} {
            error "[describe $device] lies in the instances [join $found { and }]"
        }
        lappend result [list [lindex $found 0] $kit]
    }
    return $result
}

# Name of every net by its labels: a port of the block where the net
# carries one, else the node name of the extraction. Magic can name a node
# after a plain label, such as the substrate after a kit cell's VNB, and
# give the port only as an equiv. Returns a dict name -> net.
proc query::net_names {aliases ports} {
    set members {}
    dict for {alias name} $aliases {
        set seen {}
        while {[dict exists $aliases $name] && $name ni $seen} {
            lappend seen $name
            set name [dict get $aliases $name]
        }
        dict lappend members $name $alias
    }
    set result {}
    dict for {node names} $members {
        set chosen $node
        foreach name [lsort [concat [list $node] $names]] {
            if {$name in $ports} {
                set chosen $name
                break
            }
        }
        foreach name [concat [list $node] $names] {
            dict set result $name $chosen
        }
    }
    return $result
}

proc query::net_of {names name} {
    if {[dict exists $names $name]} {
        return [dict get $names $name]
    }
    return $name
}

# Devices with their gate, terminals and body renamed
proc query::rename_nets {devices names} {
    set result {}
    foreach device $devices {
        foreach key {gate body} {
            dict set device $key [net_of $names [dict get $device $key]]
        }
        dict set device terminals [lmap net [dict get $device terminals] {net_of $names $net}]
        lappend result $device
    }
    return $result
}

# Ports of one owner's devices: the block's ports, every net shared with a
# device of another owner, and every net labelled by the instance's own
# ports (INSTANCE.NAME after flattening)
proc query::owner_ports {devices indices instance ports names} {
    set inside {}
    foreach index $indices {
        dict set inside $index 1
    }
    set own_nets {}
    foreach index $indices {
        foreach net [device_nets [lindex $devices $index]] {
            dict set own_nets $net 1
        }
    }
    set result $ports
    set index 0
    foreach device $devices {
        if {![dict exists $inside $index]} {
            foreach net [device_nets $device] {
                if {[dict exists $own_nets $net] && $net ni $result} {
                    lappend result $net
                }
            }
        }
        incr index
    }
    if {$instance ne ""} {
        set length [string length $instance.]
        dict for {name net} $names {
            if {[string equal -length $length $instance. $name] && [dict exists $own_nets $net]
                    && $net ni $result} {
                lappend result $net
            }
        }
        foreach net [dict keys $own_nets] {
            if {[string equal -length $length $instance. $net] && $net ni $result} {
                lappend result $net
            }
        }
    }
    return $result
}

# Device positions in the frame of the instance, the unit square moved back
proc query::in_frame {devices transform} {
    set back [invert $transform]
    set result {}
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        lassign [move_rect $back $x $y [expr {$x + 1}] [expr {$y + 1}]] x1 y1
        dict set device x $x1
        dict set device y $y1
        lappend result $device
    }
    return $result
}

# A block flattened into one cell, with the device areas of its instances.
# Matched sets, sizes, centroids and dummies are found among the devices of
# one owner only: each instance, and the block's own devices. Rings and
# ties are checked on every device against the block's own ports. Devices
# of kit standard cells take part in no check; their nets still count.
proc query::check_block {mag ext parts node} {
    set failures [check_ports $mag $ext]
    set ports [dict keys [dict get $ext ports]]
    set names [net_names [dict get $ext aliases] $ports]
    set devices [rename_nets [dict get $ext devices] $names]
    set owners [owners $devices $parts]

    set project {}
    set members {}
    set index 0
    foreach owner $owners {
        lassign $owner instance kit
        if {!$kit} {
            lappend project $index
            dict lappend members $instance $index
        }
        incr index
    }

    # matched sets of each owner
    foreach part [concat [list [dict create instance "" cell "" transform {1 0 0 0 1 0}]] $parts] {
        set instance [dict get $part instance]
        if {![dict exists $members $instance]} continue
        set indices [dict get $members $instance]
        set local_ports [owner_ports $devices $indices $instance $ports $names]
        set local [in_frame [lmap index $indices {lindex $devices $index}] [dict get $part transform]]
        if {[dict exists $part properties]} {
            set local [matched_devices [dict create properties [dict get $part properties]] $local]
        }
        if {$instance eq ""} {
            set prefix "own devices"
        } else {
            set prefix "part $instance ([dict get $part cell])"
        }
        foreach failure [concat [check_sizes $local $local_ports] [check_centroids $local $local_ports] \
                [check_dummies $local $local_ports]] {
            lappend failures "$prefix: $failure"
        }
    }

    # Magic's node tracing stops at the substrate, so a ring that reaches
    # its port only through the substrate keeps a name of its own
    set judged [lmap index $project {lindex $devices $index}]
    lappend failures {*}[check_rings $judged $ports [dict get $mag rects] [dict get $mag bbox] $node]
    lappend failures {*}[check_ties $devices $ports $project]
    return $failures
}
