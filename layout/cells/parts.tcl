# ==============================================================================
# parts.tcl    primitive instances placed by the readout blocks
# ==============================================================================

# key, then the proc and its options
set parts {
    pump_dn_mirror  {current_mirror {-type n -w 4 -l 8 -ratio 1 -cascode 1 -cl 1}}
    pump_up_mirror  {current_mirror {-type p -w 8 -l 8 -ratio 1 -cascode 1 -cl 1}}
    pump_reference  {resistor_array {-width 0.35 -length 20 -segments 4 -count 2 -dummies 1}}
    pump_buffer     {diff_pair {-type n -w 2 -l 1 -fingers 2 -rows 2}}
}
