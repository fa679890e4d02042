# ==============================================================================
# blocks.tcl    draws the readout blocks into build/
# ==============================================================================

set root [file normalize [file dirname [info script]]/../..]

# Blocks in drawing order, each drawn by block::NAME in layout/cells/NAME.tcl
set blocks {vco detector charge_pump loop_filter pfd lock_window readout}

if {[catch {
    foreach file [lsort [glob $root/layout/gavel/*.tcl]] {
        source $file
    }
    source $root/layout/cells/parts.tcl
    set gavel::parts $parts
    namespace eval block {}

    drc off
    magic::snap internal
    set folder $root/build
    set names {}
    foreach block $blocks {
        source $root/layout/cells/$block.tcl
        lappend names [block::$block $folder]
    }
    set handle [open $folder/readout.cells w]
    puts $handle [join $names \n]
    close $handle
    puts "built [llength $names] blocks"
} message]} {
    puts stderr "blocks.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
