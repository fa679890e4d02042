# ==============================================================================
# parts.tcl    primitive instances placed by the readout blocks
# ==============================================================================

# key, then the proc and its options
set parts {
    pump_dn_mirror  {current_mirror {-type n -w 4 -l 8 -ratio 1 -cascode 1 -cl 1}}
    pump_up_mirror  {current_mirror {-type p -w 8 -l 8 -ratio 1 -cascode 1 -cl 1}}
}
