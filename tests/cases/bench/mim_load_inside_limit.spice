* ==============================================================================
* mim_load_inside_limit.spice    fixture array, spread 0.499 % alone and together
* ==============================================================================
.subckt gavel_mim_array_c16p25_u8_n3_d1 T1 B1 T2 B2 T3 B3 VSS
C1 T1 B1 100f
C2 T2 B2 100f
C3 T3 B3 100.5f
.ends
