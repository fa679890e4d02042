* net_load fixture with a capacitor that has lost its value
.subckt net_load_garbled A VSS
C1 A VSS 1f
C2 A
.ends
