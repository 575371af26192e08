coign::guardring -around {r} -type ptap
