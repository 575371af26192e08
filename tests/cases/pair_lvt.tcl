coign::pair pair_lvt -device pfet_01v8_lvt -w 20 -l 50 -stack 5 -fingers 4 -style abba -dummies 1
