magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 100 100
<< properties >>
string coign_pattern centroid3x3
string coign_substrate C
<< end >>
