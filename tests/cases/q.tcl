coign::pnp_array q -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies ring
