* flat bg_ua where only drains sit on VG
.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
X0 VG xamp_x1 xamp_l2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X1 VG xamp_vcn xamp_f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=10
X3 VA vgate xcore_s1 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
.ends
