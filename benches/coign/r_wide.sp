* r_wide: 1 V across each resistor of the array, the other end and SUB at 0 V

* dut
Xdut aa 0 ba 0 0 r_wide

* force
Va aa 0 1
Vb ba 0 1

* A in kOhm from its current, and B against A
.control
set num_threads=1
op
let a_kohm = -1e-3 / i(va)
echo "a_kohm = $&a_kohm"
let b_over_a = i(va) / i(vb)
echo "b_over_a = $&b_over_a"
.endc
.end
