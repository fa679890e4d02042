* ==============================================================================
* pump_no_dummy.spice    charge pump without its dummy node
* ==============================================================================
* the kit's mismatch switch, off as in a nominal run
.param MC_MM_SWITCH=0
.subckt charge_pump VDD VSS UP DN EN_CP VCTRL
bidd   VDD VSS i = 25u
bup    VSS VCTRL i = (v(UP) > 0.9) * 6u
bdn    VCTRL VSS i = (v(DN) > 0.9) * 6u
.ends
