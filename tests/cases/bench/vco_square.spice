* ==============================================================================
* vco_square.spice    square-law fixture VCO, 12 MHz plus 100 MHz/V2 above 0.5 V
* ==============================================================================
.subckt vco VDD VSS VCTRL EN_VCO VCO_OUT
Rload VDD VSS 60k
Bout  VCO_OUT VSS V = 0.9 + 0.9 * sin(6.283185307 * (12e6 + 100e6 * (V(VCTRL) - 0.5) * (V(VCTRL) - 0.5)) * time)
.ends
