* ==============================================================================
* filter_garbled.spice    C1 has no value
* ==============================================================================
.subckt loop_filter VCTRL VSS
R1 VCTRL c1_top 36k
C1 c1_top VSS
C2 VCTRL VSS 0.25p
.ends
