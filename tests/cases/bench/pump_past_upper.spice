* ==============================================================================
* pump_past_upper.spice    compliance, Icp, offset and supply just past the upper limits
* ==============================================================================
* the kit's mismatch switch, off as in a nominal run
.param MC_MM_SWITCH=0
.subckt charge_pump VDD VSS UP DN EN_CP VCTRL
bidd   VDD VSS i = v(EN_CP) > 0.9 ? 40.1u : 1n
bup    VSS VCTRL i = (v(UP) > 0.9) * (v(EN_CP) > 0.9) * 7.17093u * (1 - 0.1 * max(v(VCTRL) - 0.995, 0))
bdn    VCTRL VSS i = (v(DN) > 0.9) * (v(EN_CP) > 0.9) * 6.86907u * (1 - 0.1 * max(0.605 - v(VCTRL), 0))
bdummy dummy VSS v = v(VCTRL) + 0.002 + 0.004 * (v(VCTRL) - 0.5)
.ends
