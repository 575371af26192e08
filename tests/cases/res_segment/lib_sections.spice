* sections tt and tt_mm, where tt_mm also moves to the high resistor corner

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice

.include continuous/models_global.spice
.include continuous/models_resistors.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_high.spice
.include continuous/parameters_cap_nom.spice

.include continuous/models_global.spice
.include continuous/models_resistors.spice
.include rescap/res_typical__cap_typical.spice
.endl tt_mm
