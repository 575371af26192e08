* lone_tt: one pfet side and one nfet unit alone, section tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.subckt lvt_side d g s b
Xf1g1 d g f1 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf1g2 f1 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf2g1 d g f2 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf2g2 f2 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf3g1 d g f3 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf3g2 f3 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf4g1 d g f4 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf4g2 f4 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
.ends

.subckt n_unit d g s b
Xf1g1 d g f1 b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
Xf1g2 f1 g s b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
Xf2g1 d g f2 b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
Xf2g2 f2 g s b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
.ends

Vdd vdd 0 1.8
I1 pg 0 150n
Xside pg pg vdd vdd lvt_side
I2 vdd gate 100n
Xunit gate gate 0 0 n_unit

.control
set num_threads=1
set numdgt=10
op
let nominal_vgs = v(vdd) - v(pg)
print nominal_vgs
let nominal_gate = v(gate)
print nominal_gate
.endc
.end
