* guard_q24_ntap: q24 inside its ntap ring at vdd, equal current density in both emitter groups, bases and collector at 0 V

* dut
Xdut vdd 0 e1 en 0 guard_q24_ntap
Vdd vdd 0 {vdd}

* force
I1 0 e1 1u
I2 0 en 24u
Bvt vt 0 V=8.617333e-5*(temper+273.15)

* ratio is the unit count that the EN group shows against E1, and equals
* the drawn count when every unit carries the same current
.control
set num_threads=1
op
let dvbe_uv = 1e6 * (v(e1) - v(en))
let ratio = 24 * exp((v(e1) - v(en)) / v(vt))
echo "dvbe_uv = $&dvbe_uv"
echo "ratio = $&ratio"
.endc
.end
