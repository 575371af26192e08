* bg_ua in the form of a flat extraction: devices renumbered, inner nets named
* as x1_n, continuation lines and parasitic capacitors
.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
X0 VG xamp_x1 xamp_l2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X1 VG xamp_vcn xamp_f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=10
X2 VG xstart_ms VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
X3 VA VG xcore_s1 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
X4 VB
+ VG xcore_s2 VDD sky130_fd_pr__pfet_01v8_lvt
+ w=19.995 l=20
X5 VDD vg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=14
X6 xbias_ref VG xbias_sb VDD sky130_fd_pr__pfet_01v8_lvt w=6.665 l=20
X7 xamp_vbn xamp_vbn xamp_nb VSS sky130_fd_pr__nfet_01v8 w=10 l=20
X8 VREF xcore_s3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
X9 xstart_c1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
C0 VG VSS 3.1f
C1 VG VDD 0.8f
.ends
