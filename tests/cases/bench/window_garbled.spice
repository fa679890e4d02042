* ==============================================================================
* window_garbled.spice    fixture lock window cut off inside its subcircuit
* ==============================================================================
.subckt lock_window VDD VSS UP DN REF MISS
Tlag     UP VSS up_late VSS z0=50 td=
