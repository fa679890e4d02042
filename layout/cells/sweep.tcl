# ==============================================================================
# sweep.tcl    primitive sweep points for signoff/primitives.toml
# ==============================================================================

# proc, then its options; the smallest and largest accepted values are among them
set sweep {
    guard_ring      {-type p -box {0 0 2 2} -width 0.41}
    guard_ring      {-type n -box {0 0 8 4} -width 0.8}
    guard_ring      {-type p -box {0 0 200 200} -width 2.0}
    guard_ring      {-type n -box {0 0 200 2} -width 2.0}
    resistor_array  {-width 0.35 -length 1 -segments 2 -count 2 -dummies 1}
    resistor_array  {-width 0.69 -length 8 -segments 4 -count 3 -dummies 1}
    resistor_array  {-width 1.41 -length 20 -segments 8 -count 4 -dummies 2}
    starved_inverter {-wn 0.42 -wp 0.42 -l 0.15 -swn 0.42 -swp 0.42 -sl 0.15}
    starved_inverter {-wn 1 -wp 2 -l 0.15 -swn 1 -swp 2 -sl 0.5}
    starved_inverter {-wn 8 -wp 8 -l 4 -swn 8 -swp 8 -sl 4}
    diff_pair       {-type n -w 0.42 -l 0.15 -fingers 2 -rows 1}
    diff_pair       {-type n -w 2 -l 1 -fingers 2 -rows 2}
    diff_pair       {-type n -w 5 -l 2 -fingers 8 -rows 2}
    diff_pair       {-type p -w 0.42 -l 0.15 -fingers 2 -rows 1}
    diff_pair       {-type p -w 5 -l 2 -fingers 8 -rows 2}
    current_mirror  {-type n -w 0.42 -l 0.15 -ratio 1 -cascode 0}
    current_mirror  {-type n -w 4 -l 1 -ratio 1 -cascode 1 -cl 0.5}
    current_mirror  {-type n -w 8 -l 2 -ratio 3 -cascode 1 -cl 1}
    current_mirror  {-type p -w 2 -l 0.5 -ratio 2 -cascode 0}
    current_mirror  {-type p -w 0.42 -l 0.15 -ratio 2 -cascode 1 -cl 0.15}
    current_mirror  {-type p -w 8 -l 2 -ratio 4 -cascode 1 -cl 1}
    current_mirror  {-type n -w 4 -l 8 -ratio 1 -cascode 1 -cl 1}
    current_mirror  {-type p -w 8 -l 8 -ratio 1 -cascode 1 -cl 1}
    mim_array       {-unit_ff 9.25 -units 2 -count 2 -dummies 0}
    mim_array       {-unit_ff 16.25 -units 8 -count 3 -dummies 1}
    mim_array       {-unit_ff 200 -units 4 -count 4 -dummies 1}
    mim_array       {-unit_ff 16.25 -units {4 8 1} -count 3 -dummies 1}
    mim_bank        {-caps_ff 9.25 -side 2}
    mim_bank        {-caps_ff {1000 1000} -side 10}
    mim_bank        {-caps_ff {6000 250} -side 30}
    mim_bank        {-caps_ff {8000 500 100 9.25} -side 30}
}
