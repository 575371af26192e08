coign::device n4 -device nfet_01v8 -w 2 -l 0.5 -fingers 4
