coign::guardring -around {q24} -type ntap -name guard_q24_ntap
