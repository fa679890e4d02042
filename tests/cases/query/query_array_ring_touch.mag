magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect -124 -284 924 -260
rect -124 368 924 392
rect 900 -260 924 368
rect -124 -260 -100 368
rect -182 -342 982 -318
rect -182 426 982 450
rect 958 -318 982 426
rect -182 -318 -158 426
<< psubdiffcont >>
rect -158 -318 958 -284
rect -158 392 958 426
rect 924 -284 958 392
rect -158 -284 -124 392
<< xpolycontact >>
rect 0 -60 70 0
rect 0 168 70 228
rect 166 -60 236 0
rect 166 168 236 228
rect 332 -60 402 0
rect 332 168 402 228
rect 498 -60 568 0
rect 498 168 568 228
rect 664 -60 734 0
rect 664 168 734 228
rect 830 -60 900 0
rect 830 168 900 228
<< ppolyres >>
rect 0 0 70 168
rect 166 0 236 168
rect 332 0 402 168
rect 498 0 568 168
rect 664 0 734 168
rect 830 0 900 168
<< locali >>
rect 166 -160 236 -60
rect 664 -160 734 -60
rect 236 -160 664 -120
rect 402 168 498 228
rect 166 228 236 268
rect 664 228 734 268
rect 332 -100 402 -60
rect 498 -100 568 -60
rect -124 -284 924 -260
rect -124 368 924 392
rect 900 -260 924 368
rect -124 -260 -100 368
rect -182 -342 982 -318
rect -182 426 982 450
rect 958 -318 982 426
rect -182 -318 -158 426
rect -100 -60 0 0
rect -100 168 0 228
<< labels >>
rlabel locali 166 228 236 268 0 P1
port 1 nsew signal bidirectional
rlabel locali 664 228 734 268 0 N1
port 2 nsew signal bidirectional
rlabel locali 332 -100 402 -60 0 P2
port 3 nsew signal bidirectional
rlabel locali 498 -100 568 -60 0 N2
port 4 nsew signal bidirectional
rlabel locali -182 -342 -158 -318 0 VSS
port 5 nsew signal bidirectional
<< end >>
