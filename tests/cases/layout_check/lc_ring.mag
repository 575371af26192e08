magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect -200 -200 400 -118
rect -200 318 400 400
rect -200 -118 -118 318
rect 318 -118 400 318
use lc_core  lc_core
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 200 140
<< labels >>
rlabel psubdiff -200 -200 -118 -118 0 VSS
port 1 nsew
<< properties >>
string coign_rings {type ptap net VSS around lc_core}
<< end >>
