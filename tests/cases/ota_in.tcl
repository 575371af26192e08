coign::pair ota_in -device pfet_01v8 -w 4 -l 2 -fingers 4 -style abba
