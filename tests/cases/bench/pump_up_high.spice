* ==============================================================================
* pump_up_high.spice    UP sets the high limit, DN the low one, DN larger
* ==============================================================================
* the kit's mismatch switch, off as in a nominal run
.param MC_MM_SWITCH=0
.subckt charge_pump VDD VSS UP DN EN_CP VCTRL
bidd   VDD VSS i = v(EN_CP) > 0.9 ? 25u : 1n
bup    VSS VCTRL i = (v(UP) > 0.9) * (v(EN_CP) > 0.9) * 5.7u * (1 - 0.1 * max(v(VCTRL) - 1.105, 0))
bdn    VCTRL VSS i = (v(DN) > 0.9) * (v(EN_CP) > 0.9) * 6.3u * (1 - 0.1 * max(0.455 - v(VCTRL), 0))
bdummy dummy VSS v = v(VCTRL) + 0.002 + 0.004 * (v(VCTRL) - 0.5)
.ends
