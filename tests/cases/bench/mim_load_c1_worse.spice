* ==============================================================================
* mim_load_c1_worse.spice    fixture array, top plate 1 loaded most
* ==============================================================================
.subckt gavel_mim_array_c16p25_u8_n3_d1 T1 B1 T2 B2 T3 B3 VSS
C1 T1 B1 100f
C2 T2 B2 100f
C3 T3 B3 100f
CS1 T1 VSS 10f
CC12 T1 T2 4f
.ends
