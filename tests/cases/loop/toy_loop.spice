* bg_ua made of ideal elements, a loop of known gain for the probe's test:
* VG loaded by 10 Meg and 20 pF, a buffer and 100 k with 10 pF to VB, and
* the amplifier driving VG from -50 VB behind 5 Meg (10 uS from VB, pulling
* VG down), with 10 pF of its own that the split puts on the loaded side
.subckt bg_ua_core VDD VSS VG VA VB VE2 VREF
Rload VG 0 10meg
Cload VG 0 20p
Ebuffer buffered 0 VG 0 1
Rpole buffered VB 100k
Cpole VB 0 10p
Ra VA 0 1meg
Re VE2 0 1meg
Rref VREF 0 1meg
.ends bg_ua_core
.subckt bg_ua_amp VDD VSS VG VA VB
Eout VG source VB 0 -50
Rout source 0 5meg
Cout VG 0 10p
.ends bg_ua_amp
.subckt bg_ua VDD VSS VREF IB1 IB2 IB3 IB4 IB5
Xcore VDD VSS VG VA VB VE2 VREF bg_ua_core
Xamp VDD VSS VG VA VB bg_ua_amp
.ends bg_ua
