magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< pdiff >>
rect 0 0 100
<< end >>
