coign::mirror sink -device nfet_01v8 -w 20 -l 80 -stack 4 -ratios {1 1} -dummies 1
