* input pair of an amplifier: XM1 on VB, XM2 on VA, and XM10, which also
* sits on VB but is not the pair's instance. Each "transistor" is a 1 ohm
* resistor from gate to drain, so a drain loaded by 1 Mohm reads its gate.
.subckt bg_pair d g s b
Rgate g d 1
.ends bg_pair

.subckt amp VDD VSS VA VB f1 f2 f3
XM1 f1 VB tail VDD bg_pair
XM2 f2 VA tail VDD bg_pair
XM10 f3 VB tail VDD bg_pair
Rtail tail VSS 1meg
.ends amp
