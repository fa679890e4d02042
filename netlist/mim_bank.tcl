# ==============================================================================
# mim_bank.tcl    schematic of the unequal MIM capacitor bank
# ==============================================================================

# Each capacitor is its equal units in parallel, top plate first
proc netlist::mim_bank {params} {
    dict with params {}
    set ports {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend ports T$index B$index
    }
    set model sky130_fd_pr__cap_mim_m3_1
    set lines [header $name $ports]
    set index 0
    foreach group $groups {
        incr index
        set size [format "w=%.3f l=%.3f" [dict get $group side] [dict get $group side]]
        for {set unit 1} {$unit <= [dict get $group units]} {incr unit} {
            lappend lines "XC${index}_$unit T$index B$index $model $size"
        }
    }
    lappend lines ".ends"
    return $lines
}
