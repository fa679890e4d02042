* ==============================================================================
* mim_load_garbled.spice    fixture array with a capacitor that has no value
* ==============================================================================
.subckt gavel_mim_array_c16p25_u8_n3_d1 T1 B1 T2 B2 T3 B3 VSS
C1 T1 B1 100f
C2 T2 B2
C3 T3 B3 100f
.ends
