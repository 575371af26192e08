* r: 1 V across every resistor of the array, the other end and SUB at 0 V

* dut
Xdut r0a 0 r1a 0 r2a 0 0 r

* force
Vr0 r0a 0 1
Vr1 r1a 0 1
Vr2 r2a 0 1

* resistance from the current that each source delivers; a ratio is
* the drawn segment count over R0's four when the segments match
.control
set num_threads=1
op
let r0_kohm = -1e-3 / i(vr0)
echo "r0_kohm = $&r0_kohm"
let r1_over_r0 = i(vr0) / i(vr1)
echo "r1_over_r0 = $&r1_over_r0"
let r2_over_r0 = i(vr0) / i(vr2)
echo "r2_over_r0 = $&r2_over_r0"
.endc
.end
