* ==============================================================================
* pump_past_lower.spice    Icp and offset just past the lower limits
* ==============================================================================
* the kit's mismatch switch, off as in a nominal run
.param MC_MM_SWITCH=0
.subckt charge_pump VDD VSS UP DN EN_CP VCTRL
bidd   VDD VSS i = v(EN_CP) > 0.9 ? 20u : 1n
bup    VSS VCTRL i = (v(UP) > 0.9) * (v(EN_CP) > 0.9) * 4.38368u * (1 - 0)
bdn    VCTRL VSS i = (v(DN) > 0.9) * (v(EN_CP) > 0.9) * 4.57632u * (1 - 0)
bdummy dummy VSS v = v(VCTRL) + 0.002 + 0.004 * (v(VCTRL) - 0.5)
.ends
