magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -196 -196 1797 996
<< pmos >>
rect 182 120 212 204
<< pdiff >>
rect 120 192 182 204
rect 120 132 132 192
rect 166 132 182 192
rect 120 120 182 132
rect 212 192 274 204
rect 212 132 228 192
rect 262 132 274 192
rect 212 120 274 132
<< pdiffc >>
rect 132 132 166 192
rect 228 132 262 192
<< nsubdiff >>
rect -63 -63 1663 0
rect -63 800 1663 863
rect 1600 0 1663 800
rect -63 0 0 800
rect -160 -160 1760 -97
rect -160 897 1760 960
rect 1697 -97 1760 897
rect -160 -97 -97 897
<< nsubdiffcont >>
rect -97 -97 1697 -63
rect -97 863 1697 897
rect 1663 -63 1697 863
rect -97 -63 -63 863
<< poly >>
rect 164 286 230 302
rect 164 252 180 286
rect 214 252 230 286
rect 164 236 230 252
rect 182 204 212 236
rect 182 94 212 120
<< polycont >>
rect 180 252 214 286
<< locali >>
rect 164 252 180 286
rect 214 252 230 286
rect 132 192 166 208
rect 132 116 166 132
rect 228 192 262 208
rect 228 116 262 132
rect -63 -63 1663 0
rect -63 800 1663 863
rect 1600 0 1663 800
rect -63 0 0 800
rect -160 -160 1760 -97
rect -160 897 1760 960
rect 1697 -97 1760 897
rect -160 -97 -97 897
<< labels >>
rlabel locali 164 252 180 286 0 G
port 1 nsew signal bidirectional
rlabel locali 228 192 262 208 0 D
port 2 nsew signal bidirectional
rlabel locali 132 192 166 208 0 S
port 3 nsew signal bidirectional
rlabel locali -160 -160 -97 -97 0 VDD
port 4 nsew signal bidirectional
<< end >>
