* r_short: 10 mV across the one segment, the other end and SUB at 0 V

* dut
Xdut aa 0 0 r_short

* force
* The model's voltage coefficient grows as the body gets shorter, and a 0.5 um
* segment reads about 13 % low with 1 V across it, so the drive is small.
Va aa 0 0.01

.control
set num_threads=1
op
let a_ohm = -0.01 / i(va)
echo "a_ohm = $&a_ohm"
.endc
.end
