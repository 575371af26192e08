* older_models: a deck that loads the older model set in libs.tech/ngspice

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.options seed=130

.control
alterparam MC_MM_SWITCH=1
.endc
.end
