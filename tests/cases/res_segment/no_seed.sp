* no_seed: a deck that loads the combined models but sets no seed

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.control
alterparam MC_MM_SWITCH=1
.endc
.end
