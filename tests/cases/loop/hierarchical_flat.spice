* hierarchical.spice written out flat, in the names that ngspice gives the
* nets and instances of a subcircuit
.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
xcore.xrs1 VDD xcore.s1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xcore.xrs2 VDD xcore.s2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xcore.xmp1.x0 xcore.xmp1.f VG xcore.s1 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xcore.xmp1.x1 VA VG xcore.xmp1.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xcore.xmp2.x0 xcore.xmp2.f VG xcore.s2 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xcore.xmp2.x1 VB VG xcore.xmp2.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xcore.xq1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
xcore.xr0 VB VE2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xcore.xq2 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xcore.xr2 VREF VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xamp.xrsa VDD xamp.sa VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xamp.xmpa.x0 xamp.xmpa.f VG xamp.sa VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xamp.xmpa.x1 xamp.vbn VG xamp.xmpa.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xamp.xmnb xamp.vbn xamp.vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20
xamp.xm2 xamp.f2 VA xamp.tail xamp.tail sky130_fd_pr__pfet_01v8_lvt w=20 l=10
xamp.xmc2 VG xamp.vbn xamp.f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=10
xamp.xml2 VG xamp.x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
xamp.xcc VDD VG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=14
c.xamp.c0 VG VSS 3.1f
xstart.xms VG xstart.ms VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
xstart.xrsk VDD xstart.sk VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xstart.xmpk.x0 xstart.xmpk.f VG xstart.sk VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xstart.xmpk.x1 xstart.k VG xstart.xmpk.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xstart.xc1 xstart.c1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
c.xstart.c2 xstart.c1 0 1f
xbias.xrsb VDD xbias.sb VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
xbias.xmpb.x0 xbias.xmpb.f VG xbias.sb VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xbias.xmpb.x1 xbias.ref VG xbias.xmpb.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
xbias.xbr xbias.ref xbias.ref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12.5
xbias.xb1 IB1 xbias.ref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12.5
.ends bg_ua
