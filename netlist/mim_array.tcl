# ==============================================================================
# mim_array.tcl    schematic of the common-centroid MIM array
# ==============================================================================

# Each capacitor is its units in parallel, top plate first, and each dummy
# a unit with both plates on VSS
proc netlist::mim_array {params} {
    dict with params {}
    set ports [array_ports T B $count]
    set model sky130_fd_pr__cap_mim_m3_1
    set size [format "w=%.3f l=%.3f" $side $side]
    set lines [header $name $ports]
    for {set index 1} {$index <= $count} {incr index} {
        for {set unit 1} {$unit <= [lindex $counts $index-1]} {incr unit} {
            lappend lines "XC${index}_$unit T$index B$index $model $size"
        }
    }

    # Dummies at both ends of every row, or the whole ring of
    # (rows + 2) x (columns + 2) - rows x columns units
    lassign [gavel::mim_shape $counts $side $dummies] rows columns
    if {$dummies} {
        set total [expr {2 * ($rows + $columns) + 4}]
    } else {
        set total [expr {2 * $rows}]
    }
    for {set unit 1} {$unit <= $total} {incr unit} {
        lappend lines "XD$unit VSS VSS $model $size"
    }
    lappend lines ".ends"
    return $lines
}
