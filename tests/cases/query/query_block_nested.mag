magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< locali >>
rect -182 -342 -158 -318
use query_block inner
timestamp 1700000000
transform 1 0 0 0 1 0
box -182 -1342 2482 592
<< labels >>
rlabel locali -182 -342 -158 -318 0 VSS
port 1 nsew signal bidirectional
<< end >>
