* r_bg: 1 V across every resistor of the array, the other end and SUB at 0 V

* dut
Xdut r0a 0 r1aa 0 r1ba 0 r2a 0 rd1a 0 rd2a 0 rd3a 0 0 r_bg

* force
Vr0 r0a 0 1
Vr1a r1aa 0 1
Vr1b r1ba 0 1
Vr2 r2a 0 1
Vrd1 rd1a 0 1
Vrd2 rd2a 0 1
Vrd3 rd3a 0 1

* resistance from the current that each source delivers; a ratio is
* the drawn segment count over R0's four when the segments match
.control
set num_threads=1
op
let r0_kohm = -1e-3 / i(vr0)
echo "r0_kohm = $&r0_kohm"
let r1a_over_r0 = i(vr0) / i(vr1a)
echo "r1a_over_r0 = $&r1a_over_r0"
let r1b_over_r0 = i(vr0) / i(vr1b)
echo "r1b_over_r0 = $&r1b_over_r0"
let r2_over_r0 = i(vr0) / i(vr2)
echo "r2_over_r0 = $&r2_over_r0"
let rd1_over_r0 = i(vr0) / i(vrd1)
echo "rd1_over_r0 = $&rd1_over_r0"
let rd2_over_r0 = i(vr0) / i(vrd2)
echo "rd2_over_r0 = $&rd2_over_r0"
let rd3_over_r0 = i(vr0) / i(vrd3)
echo "rd3_over_r0 = $&rd3_over_r0"
.endc
.end
