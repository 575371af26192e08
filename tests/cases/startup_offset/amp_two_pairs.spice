* two amplifiers, each with its own XM1 on VB
.subckt bg_pair d g s b
Rgate g d 1
.ends bg_pair

.subckt amp VDD VSS VA VB f1 f2
XM1 f1 VB tail VDD bg_pair
XM2 f2 VA tail VDD bg_pair
Rtail tail VSS 1meg
.ends amp

.subckt amp_copy VDD VSS VA VB f1 f2
XM1 f1 VB tail VDD bg_pair
XM2 f2 VA tail VDD bg_pair
Rtail tail VSS 1meg
.ends amp_copy
