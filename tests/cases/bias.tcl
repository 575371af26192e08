coign::mirror bias -device nfet_01v8 -l 4 -ratios {1 1 2 2 4} -dummies 1
