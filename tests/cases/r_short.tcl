coign::res_array r_short -device res_xhigh_po -w 5.73 -l 0.51 -segments {A 1}
