* flat bg_ua with a MOSFET line on VG cut to three terminals
.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
X0 VG xamp_x1 xamp_l2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X2 VG xstart_ms VSS sky130_fd_pr__nfet_01v8 w=1 l=4
X3 VA VG xcore_s1 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
.ends
