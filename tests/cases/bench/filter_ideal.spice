* ==============================================================================
* filter_ideal.spice    R 36 kOhm, C1 6 pF, C2 0.25 pF
* ==============================================================================
.subckt loop_filter VCTRL VSS
R1 VCTRL c1_top 36k
C1 c1_top VSS 6p
C2 VCTRL VSS 0.25p
.ends
