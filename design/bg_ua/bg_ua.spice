* bg_ua: microwatt current-mode bandgap reference with a five-output bias tree
* Hand-written. The units it names (bg_mp, bg_r1 and so on) are generated
* into design/bg_ua/parts.spice from design/bg_ua/sizing.tcl.

* Core: MP1 to MP3 with their source resistors feed branch A (Q1 with R1a),
* branch B (R0 and Q2 with R1b) and the output (R2).
.subckt bg_ua_core VDD VSS VG VA VB VE2 VREF
XRS1 VDD s1 VSS bg_rs
XRS2 VDD s2 VSS bg_rs
XRS3 VDD s3 VSS bg_rs
XMP1 VA VG s1 VDD bg_mp
XMP2 VB VG s2 VDD bg_mp
XMP3 VREF VG s3 VDD bg_mp
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1A VA VSS VSS bg_r1
XR0 VB VE2 VSS bg_r0
XR1B VB VSS VSS bg_r1
XR2 VREF VSS VSS bg_r2
XQ2_0 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS VE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bg_ua_core

* Error amplifier: LVT PMOS pair folded onto degenerated NMOS sinks, NMOS
* cascodes and a PMOS mirror load. VB drives the side that the mirror
* copies, so a rise of VB above VA raises VG. Two VG copies bias the sinks
* (VBN) and the cascodes (VCN). VCN is a cascode diode on a resistor, so
* the folding nodes sit near that resistor's drop, low enough for the pair
* to stay saturated with its inputs at 0.42 V (125 C). The tail mirrors a
* PMOS diode fed by a sink copy, because the pair leaves it too little
* headroom for a source resistor.
.subckt bg_ua_amp VDD VSS VG VA VB
XRSA VDD sa VSS bg_rs
XMPA vbn VG sa VDD bg_mp
XRSC VDD sc VSS bg_rs
XMPC vcn VG sc VDD bg_mp
XMCB vcn vcn nc VSS bg_casc
XRC nc VSS VSS bg_rc
XMNB vbn vbn nb VSS bg_sink
XRNB nb VSS VSS bg_rn
XMNT vpt vbn nt VSS bg_sink
XRNT nt VSS VSS bg_rn
XMPT vpt vpt VDD VDD bg_tail
XMT tail vpt VDD VDD bg_tail
XM1 f1 VB tail tail bg_pair
XM2 f2 VA tail tail bg_pair
XMN1 f1 vbn n1 VSS bg_sink
XRN1 n1 VSS VSS bg_rn
XMN2 f2 vbn n2 VSS bg_sink
XRN2 n2 VSS VSS bg_rn
XMC1 x1 vcn f1 VSS bg_casc
XMC2 VG vcn f2 VSS bg_casc
XML1 x1 x1 VDD VDD bg_load
XML2 VG x1 VDD VDD bg_load
XCC VDD VG VDD VDD bg_ccomp
.ends bg_ua_amp

* Start-up: the PMOS diode MD charges C1 at power-on, and its mirror MM
* turns MS on, which pulls VG low. Once the core conducts, MK (fed from a
* VG copy) holds the gate of MS low. MX empties C1 when VDD falls.
.subckt bg_ua_start VDD VSS VG
XMD c1 c1 VDD VDD bg_start_p
XC1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XMM ms c1 VDD VDD bg_start_p
XMS VG ms VSS VSS bg_start_n
XRSK VDD sk VSS bg_rs
XMPK k VG sk VDD bg_mp_third
XMKD k k VSS VSS bg_start_n
XMK ms k VSS VSS bg_start_n
XMX c1 VDD VDD c1 bg_start_p
.ends bg_ua_start

* Bias tree: a degenerated VG copy sends its current into the reference of
* an NMOS mirror with outputs 1 1 2 2 4.
.subckt bg_ua_bias VDD VSS VG IB1 IB2 IB3 IB4 IB5
XRSB VDD sb VSS bg_rs_bias
XMPB ref VG sb VDD bg_mp_third
XBR ref ref VSS VSS bg_bias
XB1 IB1 ref VSS VSS bg_bias
XB2 IB2 ref VSS VSS bg_bias
XB3_0 IB3 ref VSS VSS bg_bias
XB3_1 IB3 ref VSS VSS bg_bias
XB4_0 IB4 ref VSS VSS bg_bias
XB4_1 IB4 ref VSS VSS bg_bias
XB5_0 IB5 ref VSS VSS bg_bias
XB5_1 IB5 ref VSS VSS bg_bias
XB5_2 IB5 ref VSS VSS bg_bias
XB5_3 IB5 ref VSS VSS bg_bias
.ends bg_ua_bias

.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
Xcore VDD VSS VG VA VB VE2 VREF bg_ua_core
Xamp VDD VSS VG VA VB bg_ua_amp
Xstart VDD VSS VG bg_ua_start
Xbias VDD VSS VG IB1 IB2 IB3 IB4 IB5 bg_ua_bias
.ends bg_ua
