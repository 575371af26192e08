* q with one EN unit missing, for the device counter's own test
.subckt q E1 EN B C
X0 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 C B EN sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X9 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X11 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X13 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X14 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X15 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X16 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X17 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X18 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X19 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X20 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X21 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X22 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
X23 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
