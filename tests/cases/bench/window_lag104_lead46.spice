* ==============================================================================
* window_lag104_lead46.spice    fixture lock window, 104 ps for lag, 46 for lead
* ==============================================================================
* Each flop samples its data on the rising clock through two ideal switches,
* and each window is an ideal line, so a lag past 104 ps or a lead past 46 ps
* sets MISS on the next falling edge of REF.
.subckt lock_window VDD VSS UP DN REF MISS
Tlag     UP VSS up_late VSS z0=50 td=104p
Rlag     up_late VSS 50
Tlead    DN VSS dn_late VSS z0=50 td=46p
Rlead    dn_late VSS 50
xlag     DN up_late dn_in_time VSS window_flop
xlead    UP dn_late up_in_time VSS window_flop
Bflag    flag VSS V = 1.8 - V(up_in_time, VSS) * V(dn_in_time, VSS) / 1.8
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
