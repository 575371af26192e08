* pair_lvt: both sides at the same gate and drain voltage, so their currents match

* dut
Xdut da db g g vdd vdd pair_lvt

* force
Vdd vdd 0 1.8
Vda da 0 0.8
Vdb db 0 0.8
Vg g 0 1.2

.control
set num_threads=1
op
let ia_ua = abs(1e6 * i(vda))
let da_over_db = i(vda) / i(vdb)
echo "ia_ua = $&ia_ua"
echo "da_over_db = $&da_over_db"
.endc
.end
