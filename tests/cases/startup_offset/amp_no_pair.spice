* input pair with XM1 on VC instead of VB, so no pair line on VB
.subckt bg_pair d g s b
Rgate g d 1
.ends bg_pair

.subckt amp VDD VSS VA VB VC f1 f2 f3
XM1 f1 VC tail VDD bg_pair
XM2 f2 VA tail VDD bg_pair
XM10 f3 VB tail VDD bg_pair
Rtail tail VSS 1meg
.ends amp
