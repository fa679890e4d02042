* ==============================================================================
* filter_no_resistor.spice    C1 and C2 joined on VCTRL, so the zero is missing
* ==============================================================================
.subckt loop_filter VCTRL VSS
C1 VCTRL VSS 6p
C2 VCTRL VSS 0.25p
.ends
