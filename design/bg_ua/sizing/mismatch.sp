* mismatch: 40 samples each of the bg_ua resistor unit, an MP finger, an input pair finger, a sink finger, a load finger and a PNP unit

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

* The seed must sit on .options, because the kit draws AGAUSS() while the
* deck is parsed, before the control block runs.
.options seed=307

* Every bias current is scale times its nominal value, so that raising
* scale by 1 % gives gm/Id from the same draws.
Vdd vdd 0 1.8
Vscale scale 0 1

* sample subcircuits and their instances, with saves
.include samples.spice

.control
set num_threads=1
set numdgt=12
version -s
op
echo "pass nominal"
print all
alter vscale dc=1.01
op
echo "pass raised"
print all
.endc
.end
