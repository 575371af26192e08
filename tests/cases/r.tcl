coign::res_array r -device res_xhigh_po -w 0.35 -segments {R0 4 R1 20 R2 18} -interdigitate -dummies 2
