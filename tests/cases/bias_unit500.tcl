coign::mirror bias_unit500 -device nfet_01v8 -w 20 -l 25 -stack 2 -ratios {1 1 2 2 4} -dummies 1
