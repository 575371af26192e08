coign::pnp_array q24 -device pnp_05v5 -ratio 1:24 -pattern centroid5x5 -dummies ring
