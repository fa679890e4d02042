* ==============================================================================
* pfd_starts_set.spice    fixture PFD of digital flip-flops, UP set at start
* ==============================================================================
* The UP flip-flop starts set and the DN flip-flop clear. Clock to Q and
* reset to Q take 100 ps, the AND 100 ps and the reset delay 300 ps. The
* inputs are sensed at the analog time points, so edges are known only to
* the bench's 20 ps step.
.subckt pfd VDD VSS REF FB UP DN
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model high d_pullup
.model flop_set d_dff(clk_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=1)
.model flop_clear d_dff(clk_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p ic=0)
.model both_gate d_and(rise_delay=100p fall_delay=100p)
.model reset_gate d_buffer(rise_delay=300p fall_delay=300p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
a_in    [REF FB] [ref_d fb_d] sense
a_high  d_one high
a_up    d_one ref_d null rst q_up q_up_n flop_set
a_dn    d_one fb_d  null rst q_dn q_dn_n flop_clear
a_both  [q_up q_dn] both both_gate
a_reset both rst reset_gate
a_rstn  rst rst_n invert
a_out   [q_up q_dn rst_n] [UP DN reset_b] drive
.ends
