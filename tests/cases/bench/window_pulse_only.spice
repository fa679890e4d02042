* ==============================================================================
* window_pulse_only.spice    fixture lock window whose MISS is not held
* ==============================================================================
* MISS is high only while UP and DN differ for longer than 80 ps, so a
* steady 2 ns lag leaves it low at every REF edge, while a stuck UP or DN
* keeps it high.
.subckt lock_window VDD VSS UP DN REF MISS
Bdiffer differ VSS V = abs(V(UP, VSS) - V(DN, VSS))
Tlate   differ VSS late VSS z0=50 td=80p
Rlate   late VSS 50
BMISS   MISS VSS V = V(differ, VSS) * V(late, VSS) / 1.8
.ends
