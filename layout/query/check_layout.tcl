# ==============================================================================
# check_layout.tcl    runs the layout query on every listed cell
# ==============================================================================

set root [file normalize [file dirname [info script]]/../..]
source $root/layout/query/query.tcl

# Node of the tap under a box in internal units, by Magic's own tracing
proc tap_node {type x1 y1 x2 y2} {
    magic::box values $x1 $y1 $x2 $y2
    magic::select clear
    magic::select area $type
    set node [magic::getnode]
    magic::select clear
    if {[llength $node] != 1} {
        error "getnode gave '$node' for $type at $x1 $y1 $x2 $y2"
    }
    return $node
}

proc check_one {cell folder scratch} {
    set path $folder/$cell.mag
    set mag [query::read_mag $path]
    if {$cell in [magic::cellname list allcells]} {
        error "$cell is listed twice"
    }
    magic::load [file rootname $path] -silent
    if {[magic::cellname list self] ne $cell} {
        error "Magic did not load $cell from $path"
    }

    # Extract into the scratch folder, never beside the sources
    set ext_path $scratch/$cell.ext
    file delete $ext_path
    magic::extract path $scratch
    magic::extract all
    if {![file isfile $ext_path]} {
        error "extraction wrote no $ext_path"
    }
    set ext [query::read_ext $ext_path]
    return [query::check_cell $mag $ext tap_node]
}

# Parsed .mag of a child cell: beside the block, at the path of its use
# line, or among the kit's libraries
proc child_mag {folder cell path} {
    set candidates {}
    if {$path ne ""} {
        set path [string map [list \$PDKPATH $::env(PDK_ROOT)/sky130A \$PDK_ROOT $::env(PDK_ROOT)] $path]
        lappend candidates $path/$cell.mag
    }
    lappend candidates $folder/$cell.mag
    lappend candidates {*}[lsort [glob -nocomplain $::env(PDK_ROOT)/sky130A/libs.ref/*/mag/$cell.mag]]
    foreach candidate $candidates {
        if {[file isfile $candidate]} {
            return [query::read_mag $candidate 1]
        }
    }
    error "no .mag for the instance cell $cell"
}

# A block is flattened into a scratch cell, with every label of its
# instances kept under the instance name, and extracted flat. A block may
# already be in memory as an instance of another block.
proc check_block {cell folder scratch} {
    set path $folder/$cell.mag
    set mag [query::read_mag $path 1]
    set parts [query::part_areas [dict get $mag uses] [list child_mag $folder]]
    magic::load [file rootname $path] -silent
    if {[magic::cellname list self] ne $cell} {
        error "Magic did not load $cell from $path"
    }

    set flat ${cell}__flat
    if {$flat in [magic::cellname list allcells]} {
        error "$flat is already a cell"
    }
    magic::flatten $flat
    magic::load $flat -silent
    if {[magic::cellname list self] ne $flat} {
        error "Magic did not flatten $cell"
    }
    magic::cellname filepath $flat $scratch
    magic::save
    set ext_path $scratch/$flat.ext
    file delete $ext_path
    magic::extract path $scratch
    magic::extract all
    if {![file isfile $ext_path]} {
        error "extraction wrote no $ext_path"
    }
    set flat_mag [query::read_mag $scratch/$flat.mag]
    set ext [query::read_ext $ext_path]
    return [query::check_block $flat_mag $ext $parts tap_node]
}

proc main {} {
    global root
    foreach name {QUERY_CELLS QUERY_MAG} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file normalize $::env(QUERY_MAG)]
    if {![file isdirectory $folder]} {
        error "QUERY_MAG $folder is not a folder"
    }
    set cells [cell_list $::env(QUERY_CELLS)]
    set blocks {}
    if {[info exists ::env(QUERY_BLOCKS)] && $::env(QUERY_BLOCKS) ne ""} {
        set blocks [cell_list $::env(QUERY_BLOCKS)]
    }
    foreach cell [concat $cells $blocks] {
        if {[incr listed($cell)] == 2} {
            error "$cell is listed twice"
        }
    }

    set scratch $root/build/query/run[pid]
    file mkdir $scratch
    magic::drc off
    magic::snap internal

    set failed 0
    foreach {cell check} [concat {*}[lmap cell $cells {list $cell check_one}] \
            {*}[lmap cell $blocks {list $cell check_block}]] {
        if {[catch {$check $cell $folder $scratch} failures]} {
            set failures [list $failures]
        }
        if {[llength $failures]} {
            puts "$cell: FAIL [join $failures {; }]"
            incr failed
        } else {
            puts "$cell: ok"
        }
    }
    file delete -force $scratch
    puts "checked [llength $cells] cells and [llength $blocks] blocks, $failed failed"
    return $failed
}

proc cell_list {path} {
    set cells {}
    foreach line [split [query::read_file $path] \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend cells $line
        }
    }
    if {![llength $cells]} {
        error "$path lists no cells"
    }
    return $cells
}

if {[catch {main} result]} {
    puts "check_layout: FAIL $result"
    exit 1
}
exit [expr {$result > 0}]
