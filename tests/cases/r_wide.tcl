coign::res_array r_wide -device res_xhigh_po -w 2.85 -l 20 -segments {A 2 B 2} -interdigitate -dummies 1
