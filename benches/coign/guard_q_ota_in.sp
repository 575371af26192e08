* guard_q_ota_in: q and ota_in inside one ptap ring, each biased as on its own

* dut
Xdut 0 e1 en 0 da db g g vdd vdd guard_q_ota_in

* force
I1 0 e1 1u
I2 0 en 8u
Bvt vt 0 V=8.617333e-5*(temper+273.15)
Vdd vdd 0 1.8
Vda da 0 0.8
Vdb db 0 0.8
Vg g 0 1.0

* q's ratio as in its own bench, and ota_in's two sides at equal bias
.control
set num_threads=1
op
let ratio = 8 * exp((v(e1) - v(en)) / v(vt))
let da_over_db = i(vda) / i(vdb)
echo "ratio = $&ratio"
echo "da_over_db = $&da_over_db"
.endc
.end
