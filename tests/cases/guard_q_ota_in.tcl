coign::guardring -around {q ota_in} -type ptap
