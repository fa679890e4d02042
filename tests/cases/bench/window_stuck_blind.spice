* ==============================================================================
* window_stuck_blind.spice    fixture lock window that needs both edges
* ==============================================================================
* Each sign is judged on the later edge, so it flags an 80 ps lag or a 60 ps
* lead like the main fixtures, but a stuck UP or DN never clocks a verdict.
.subckt lock_window VDD VSS UP DN REF MISS
Tlag     UP VSS up_late VSS z0=50 td=80p
Rlag     up_late VSS 50
Tlead    DN VSS dn_late VSS z0=50 td=60p
Rlead    dn_late VSS 50
xlag     up_late DN lag_seen VSS window_flop
xlead    dn_late UP lead_seen VSS window_flop
Bflag    flag VSS V = V(lag_seen, VSS) + V(lead_seen, VSS) - V(lag_seen, VSS) * V(lead_seen, VSS) / 1.8
Bref     ref_b VSS V = 1.8 - V(REF, VSS)
xcapture flag ref_b MISS VSS window_flop
.ends

.subckt window_flop D CLK Q VSS
.model ideal sw vt=0.9 vh=0 ron=1 roff=1e12
Bclock  clock_b VSS V = 1.8 - V(CLK, VSS)
Bdata   data VSS V = V(D, VSS)
Smaster data master clock_b VSS ideal
Cmaster master VSS 1f
Bheld   held VSS V = V(master, VSS)
Sslave  held slave CLK VSS ideal
Cslave  slave VSS 1f
BQ      Q VSS V = 0.9 * (1 + tanh(50 * (V(slave, VSS) - 0.9)))
.ends
