coign::cap c1p -c 1p
