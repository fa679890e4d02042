* ==============================================================================
* mim_load_c3_worse.spice    fixture array, top plate 3 loaded most
* ==============================================================================
.subckt gavel_mim_array_c16p25_u8_n3_d1 T1 B1 T2 B2 T3 B3 VSS
C1 T1 B1 100f
C2 T2 B2 100f
C3 T3 B3 100f
CS3 T3 VSS 10f
CC32 T3 T2 4f
.ends
