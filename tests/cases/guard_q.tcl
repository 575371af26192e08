coign::guardring -around {q} -type ptap
