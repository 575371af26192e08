coign::res_array r_blocks -device res_xhigh_po -w 0.69 -l 5 -segments {R0 4 R1 8 R2 3} -dummies 1
