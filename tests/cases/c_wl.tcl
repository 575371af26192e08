coign::cap c_wl -w 10 -l 20
