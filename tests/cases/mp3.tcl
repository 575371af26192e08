coign::device mp3 -device pfet_01v8_lvt -w 20 -l 40 -stack 2 -fingers 2 -well VW
