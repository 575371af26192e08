* bg_ua top cell as the schematic holds it: four blocks joined at VG, a
* PMOS unit of their own for the VG copies, and kit devices on VG in every
* block, among them the gate of the amplifier's bias copy
.subckt unit_p d g s b
X0 f g s b sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
X1 d g f b sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20
.ends unit_p

.subckt bg_ua_core VDD VSS VG VA VB VE2 VREF
XRS1 VDD s1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
XRS2 VDD s2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
XMP1 VA VG s1 VDD unit_p
XMP2 VB VG s2 VDD unit_p
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XR0 VB VE2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
XQ2 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2 VREF VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
.ends bg_ua_core

* amplifier: bias copy, its sink diode, the output branch and CC
.subckt bg_ua_amp VDD VSS VG VA VB
XRSA VDD sa VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
XMPA vbn VG sa VDD unit_p
XMNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20
XM2 f2 VA tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=10
XMC2 VG vbn f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=10
XML2 VG x1
+ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
XCC VDD VG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=14
C0 VG VSS 3.1f
.ends bg_ua_amp

.subckt bg_ua_start VDD VSS VG
XMS VG ms VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XRSK VDD sk VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
XMPK k VG sk VDD unit_p
XC1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
C2 c1 0 1f
.ends bg_ua_start

.subckt bg_ua_bias VDD VSS VG IB1 IB2 IB3 IB4 IB5
XRSB VDD sb VSS sky130_fd_pr__res_xhigh_po_1p41 l=92.65
XMPB ref VG sb VDD unit_p
XBR ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12.5
XB1 IB1 ref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12.5
.ends bg_ua_bias

.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
Xcore VDD VSS VG VA VB VE2 VREF bg_ua_core
Xamp VDD VSS VG VA VB bg_ua_amp
Xstart VDD VSS VG bg_ua_start
Xbias VDD VSS VG IB1 IB2 IB3 IB4 IB5 bg_ua_bias
.ends bg_ua
