magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 100 100
<< properties >>
string coign_rings {type ptop net VSS around q}
<< end >>
