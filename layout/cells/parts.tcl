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
    det_driver      {starved_inverter {-wn 2 -wp 8 -l 0.15 -swn 4 -swp 8 -sl 0.15}}
    det_threshold   {starved_inverter {-wn 0.42 -wp 1 -l 0.15 -swn 0.84 -swp 2 -sl 0.15}}
    det_buffer      {starved_inverter {-wn 0.84 -wp 1.68 -l 0.15 -swn 0.84 -swp 1.68 -sl 0.15}}
    det_rdet        {resistor_array {-width 0.69 -length 6.1 -segments 2 -count 3 -dummies 1}}
    det_mim         {mim_array {-unit_ff 16.25 -units {4 8 1} -count 3 -dummies 1}}
    pump_reference  {resistor_array {-width 0.35 -length 20 -segments 4 -count 2 -dummies 1}}
    pump_buffer     {diff_pair {-type n -w 2 -l 1 -fingers 2 -rows 2}}
    filter_resistor {resistor_array {-width 0.35 -length 3.55 -segments 4 -count 2 -dummies 1}}
    filter_caps     {mim_bank {-caps_ff {6000 250} -side 30}}
    window_delay    {starved_inverter {-wn 1 -wp 2 -l 0.15 -swn 4 -swp 8 -sl 0.15}}
    preset_divider  {resistor_array {-width 0.35 -length 20 -segments 2 -count 4 -dummies 1}}
}
