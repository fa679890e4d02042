* net_load fixture: A holds 3.5 fF, B 4.5 fF, AB is a net apart from A
.subckt net_load_fixture A B AB VSS
C1 A VSS 1f
C2 a__n1 VSS 2e-15
C3 A__n2 B 0.5f
C4 B VSS
+ 4f
C5 AB VSS 7f
R1 A A__n1 10
R2 A__n1 A__n2 10
.ends
