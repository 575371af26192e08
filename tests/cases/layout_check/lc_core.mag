magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect 0 0 200 40
<< metal1 >>
rect 0 100 200 140
<< end >>
