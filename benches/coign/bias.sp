* bias: 1 uA into the reference, every output held at the reference's voltage

* dut
Xdut ref out1 out2 out3 out4 out5 0 0 bias

* force
Vdd vdd 0 1.8
I1 vdd ref 1u

Eout1 out1f 0 ref 0 1
Vout1 out1f out1 0
Eout2 out2f 0 ref 0 1
Vout2 out2f out2 0
Eout3 out3f 0 ref 0 1
Vout3 out3f out3 0
Eout4 out4f 0 ref 0 1
Vout4 out4f out4 0
Eout5 out5f 0 ref 0 1
Vout5 out5f out5 0

* each output against the reference current is its drawn ratio
.control
set num_threads=1
op
let vref = v(ref)
echo "vref = $&vref"
let out1_over_ref = i(vout1) / 1e-6
echo "out1_over_ref = $&out1_over_ref"
let out2_over_ref = i(vout2) / 1e-6
echo "out2_over_ref = $&out2_over_ref"
let out3_over_ref = i(vout3) / 1e-6
echo "out3_over_ref = $&out3_over_ref"
let out4_over_ref = i(vout4) / 1e-6
echo "out4_over_ref = $&out4_over_ref"
let out5_over_ref = i(vout5) / 1e-6
echo "out5_over_ref = $&out5_over_ref"
.endc
.end
