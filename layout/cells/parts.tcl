# ==============================================================================
# parts.tcl    primitive instances placed by the readout blocks
# ==============================================================================

# key, then the proc and its options
set parts {
    vco_stage       {starved_inverter {-wn 1 -wp 2 -l 0.15 -swn 4 -swp 8 -sl 0.5}}
    vco_buffer      {starved_inverter {-wn 1 -wp 2 -l 0.15 -swn 4 -swp 8 -sl 0.15}}
    vco_mirror      {current_mirror {-type p -w 4 -l 0.5 -ratio 1 -cascode 0}}
    vco_resistors   {resistor_array {-width 0.35 -length 20 -segments 8 -count 4 -dummies 1}}
    pump_dn_mirror  {current_mirror {-type n -w 4 -l 8 -ratio 1 -cascode 1 -cl 1}}
    pump_up_mirror  {current_mirror {-type p -w 8 -l 8 -ratio 1 -cascode 1 -cl 1}}
}
