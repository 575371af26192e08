* weights: bg_ua sizing core at 27 C with one error at a time, for the weights of the VREF spread

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options seed=211 reltol=1e-6
.temp 27
.include cells.spice

* the nominal core and its perturbed copies, with nodesets and saves
.include cores.spice

.control
set num_threads=1
set numdgt=12
version -s
op
echo "pass nominal"
print all
.endc
.end
