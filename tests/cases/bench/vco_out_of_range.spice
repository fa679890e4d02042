* ==============================================================================
* vco_out_of_range.spice    fixture VCO from 45 to 60 MHz, never at 40 MHz
* ==============================================================================
.subckt vco VDD VSS VCTRL EN_VCO VCO_OUT
Rload VDD VSS 60k
Bout  VCO_OUT VSS V = 0.9 + 0.9 * sin(6.283185307 * (45e6 + 25e6 * (V(VCTRL) - 0.5)) * time)
.ends
