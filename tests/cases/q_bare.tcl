coign::pnp_array q_bare -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies none
