* wrong_shape: one side drawn with 20 um fingers instead of 25 um

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.options seed=151

.subckt lvt_side d g s b
Xf1g1 d g f1 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf1g2 f1 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf2g1 d g f2 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf2g2 f2 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf3g1 d g f3 b sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xf3g2 f3 g s b sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1
Xf4g1 d g f4 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf4g2 f4 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
.ends

.subckt lvt_diode vdd i=150n
I1 g 0 {i}
Xside g g vdd vdd lvt_side
.ends

Vdd vdd 0 1.8
Xshift vdd lvt_diode
.end
