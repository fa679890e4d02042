* ==============================================================================
* detector_linear.spice    fixture detector, ideal RC paths of 10 kOhm
* ==============================================================================
* The sense path charges through 10 kOhm and discharges through 8 kOhm, the
* replicas carry 90 fF and 160 fF, the self-test capacitor is 20 fF, and
* every output rises exactly when its node crosses half the supply.
.subckt detector VDD VSS VCO_IN SENSE SELFTEST FB REP_LO REP_HI
.model ideal sw vt=0.9 vh=0 ron=1m roff=1e15
Sup     VDD   pull   VDD    VCO_IN ideal
Sdown   push  VSS    VCO_IN VSS    ideal
Rup     pull  SENSE  10k
Rdown   SENSE push   8k
Slo_up  VDD   lo_a   VDD    VCO_IN ideal
Slo_dn  lo_b  VSS    VCO_IN VSS    ideal
Rlo_up  lo_a  lo     10k
Rlo_dn  lo    lo_b   8k
Clo     lo    VSS    90f
Shi_up  VDD   hi_a   VDD    VCO_IN ideal
Shi_dn  hi_b  VSS    VCO_IN VSS    ideal
Rhi_up  hi_a  hi     10k
Rhi_dn  hi    hi_b   8k
Chi     hi    VSS    160f
Stest   SENSE plate  SELFTEST VSS ideal
Ctest   plate VSS    20f
Bfb     FB     VSS V = 0.9 * (1 + tanh(10 * (V(SENSE, VSS) - 0.9)))
Blo     REP_LO VSS V = 0.9 * (1 + tanh(10 * (V(lo, VSS) - 0.9)))
Bhi     REP_HI VSS V = 0.9 * (1 + tanh(10 * (V(hi, VSS) - 0.9)))
.ends
