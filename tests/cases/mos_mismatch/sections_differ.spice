* sections_differ: tt_mm also moves the process factor, so MC_MM_SWITCH=0 is no longer tt

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.include continuous/models_fet.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param process_mc_factor=0
.include continuous/models_fet.spice
.endl tt_mm
