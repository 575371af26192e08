coign::pnp_array q_small -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies ring -size 0.68
