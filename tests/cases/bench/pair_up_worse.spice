* ==============================================================================
* pair_up_worse.spice    fixture pair, UP 2 % high with slope, DN 1 % low
* ==============================================================================
.subckt gavel_current_mirror_n_w4_l8_r1_cl1 IN OUT VC VSS
Vsense IN x 0
Rin    x VSS 30k
Bout   OUT VSS I = I(Vsense) * 0.99
.ends
.subckt gavel_current_mirror_p_w8_l8_r1_cl1 IN OUT VC VDD
Vsense VDD x 0
Rin    x IN 30k
Bout   VDD OUT I = I(Vsense) * (1.02 + 0.05 * (V(OUT) - 0.85))
.ends
