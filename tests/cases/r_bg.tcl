coign::res_array r_bg -device res_xhigh_po -w 1.41 -l 96 -segments {R0 4 R1a 32 R1b 32 R2 17 RD1 7 RD2 7 RD3 7} -interdigitate -dummies 2
