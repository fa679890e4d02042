* ==============================================================================
* filter_no_c2.spice    R and C1 without C2, so the C2 pole is missing
* ==============================================================================
.subckt loop_filter VCTRL VSS
R1 VCTRL c1_top 36k
C1 c1_top VSS 6p
.ends
