coign::pair pair_ab -device nfet_01v8 -w 1 -l 1 -fingers 3 -style ab -dummies 1
