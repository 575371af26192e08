* core: bg_ua sizing cores over temperature, kit PNPs and resistor units around an ideal amplifier and mirror

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options seed=211 reltol=1e-6
.include cells.spice

* cores, resistor strings, nodesets and saves of this run
.include cores.spice

* Every core also has a zero-current state. The sweeps start from the
* nodesets at 27 C and step outward, so each point starts from a live one.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
version -s
dc temp 27 125 1
wrdata hot.dat all
dc temp 27 -40 -1
wrdata cold.dat all
.endc
.end
