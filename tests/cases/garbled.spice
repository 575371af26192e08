* a netlist cut off mid-line, for the device counter's own test
.subckt q E1 EN B C
X0 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 C B
