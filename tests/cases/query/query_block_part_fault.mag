magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect -124 -1284 1024 -1260
rect -124 -632 1024 -608
rect 1000 -1260 1024 -632
rect -124 -1260 -100 -632
rect -182 -1342 1082 -1318
rect -182 -574 1082 -550
rect 1058 -1318 1082 -574
rect -182 -1318 -158 -574
<< psubdiffcont >>
rect -158 -1318 1058 -1284
rect -158 -608 1058 -574
rect 1024 -1284 1058 -608
rect -158 -1284 -124 -608
<< xpolycontact >>
rect 0 -1060 70 -1000
rect 0 -832 70 -772
rect 166 -1060 236 -1000
rect 166 -832 236 -772
rect 332 -1060 402 -1000
rect 332 -832 402 -772
rect 498 -1060 568 -1000
rect 498 -832 568 -772
rect 664 -1060 734 -1000
rect 664 -832 734 -772
rect 830 -1060 900 -1000
rect 830 -832 900 -772
<< ppolyres >>
rect 0 -1000 70 -832
rect 166 -1000 236 -832
rect 332 -1000 402 -832
rect 498 -1000 568 -832
rect 664 -1000 734 -832
rect 830 -1000 900 -832
<< locali >>
rect 166 -1160 236 -1060
rect 664 -1160 734 -1060
rect 236 -1160 664 -1120
rect 402 -832 498 -772
rect 166 -772 236 -732
rect 664 -772 734 -732
rect 332 -1100 402 -1060
rect 498 -1100 568 -1060
rect -124 -1284 1024 -1260
rect -124 -632 1024 -608
rect 1000 -1260 1024 -632
rect -124 -1260 -100 -632
rect -182 -1342 1082 -1318
rect -182 -574 1082 -550
rect 1058 -1318 1082 -574
rect -182 -1318 -158 -574
rect -100 -1060 0 -1000
rect -100 -832 0 -772
rect 900 -1060 1000 -1000
rect 900 -832 1000 -772
rect 500 -574 540 -318
rect 1058 0 1242 40
rect -182 -342 -158 -318
use query_array left
timestamp 1700000000
transform 1 0 0 0 1 0
box -182 -342 1082 450
use query_array_shift2 right
timestamp 1700000000
transform -1 0 2300 0 -1 108
box -182 -342 1082 450
use sky130_fd_sc_hd__inv_1 gate
timestamp 1700000000
transform 1 0 2700 0 1 0
box -38 -48 314 592
<< labels >>
rlabel locali 166 -772 236 -732 0 P1
port 1 nsew signal bidirectional
rlabel locali 664 -772 734 -732 0 N1
port 2 nsew signal bidirectional
rlabel locali 332 -1100 402 -1060 0 P2
port 3 nsew signal bidirectional
rlabel locali 498 -1100 568 -1060 0 N2
port 4 nsew signal bidirectional
rlabel locali -182 -342 -158 -318 0 VSS
port 5 nsew signal bidirectional
<< end >>
