* mp_lvt: 1 uA drawn from the reference, every output held at the reference's voltage

* dut
Xdut ref out1 out2 vdd vdd mp_lvt

* force
Vdd vdd 0 1.8
I1 ref 0 1u

Eout1 out1f 0 ref 0 1
Vout1 out1f out1 0
Eout2 out2f 0 ref 0 1
Vout2 out2f out2 0

* each output against the reference current is its drawn ratio
.control
set num_threads=1
op
let vref = v(ref)
echo "vref = $&vref"
let out1_over_ref = -i(vout1) / 1e-6
echo "out1_over_ref = $&out1_over_ref"
let out2_over_ref = -i(vout2) / 1e-6
echo "out2_over_ref = $&out2_over_ref"
.endc
.end
