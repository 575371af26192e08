* no_seed: the seed is set in the control block only, which is too late for the kit's AGAUSS()

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

X1 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1

.control
set rndseed=151
op
.endc
.end
