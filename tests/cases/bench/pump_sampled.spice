* ==============================================================================
* pump_sampled.spice    the DN-high pump in a mismatch sample
* ==============================================================================
* the kit's mismatch switch, on as in a mismatch sample
.param MC_MM_SWITCH=1
.subckt charge_pump VDD VSS UP DN EN_CP VCTRL
bidd   VDD VSS i = v(EN_CP) > 0.9 ? 25u : 1n
bup    VSS VCTRL i = (v(UP) > 0.9) * (v(EN_CP) > 0.9) * 6.3u * (1 - 0.1 * max(0.515 - v(VCTRL), 0))
bdn    VCTRL VSS i = (v(DN) > 0.9) * (v(EN_CP) > 0.9) * 5.7u * (1 - 0.1 * max(v(VCTRL) - 1.205, 0))
bdummy dummy VSS v = v(VCTRL) + 0.002 + 0.004 * (v(VCTRL) - 0.5)
.ends
