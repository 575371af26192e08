coign::mirror mp_lvt -device pfet_01v8_lvt -w 40 -l 40 -stack 2 -ratios {1 1} -dummies 1
