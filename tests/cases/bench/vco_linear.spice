* ==============================================================================
* vco_linear.spice    linear fixture VCO, 20 MHz at 0.5 V and 50 MHz/V
* ==============================================================================
.subckt vco VDD VSS VCTRL EN_VCO VCO_OUT
Rload VDD VSS 60k
Bout  VCO_OUT VSS V = 0.9 + 0.9 * sin(6.283185307 * (20e6 + 50e6 * (V(VCTRL) - 0.5)) * time)
.ends
