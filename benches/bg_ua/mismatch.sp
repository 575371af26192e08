* bg_ua mismatch bench: VREF and the five bias ratios of one sample at 27 C

* dut, VREF loaded with 2 pF, each bias output held at 0.9 V by its own ammeter
Xdut vdd 0 vref ib1 ib2 ib3 ib4 ib5 bg_ua
Vdd vdd 0 dc {vdd} ac 1
Cload vref 0 2p
Vib1 ib1 0 0.9
Vib2 ib2 0 0.9
Vib3 ib3 0 0.9
Vib4 ib4 0 0.9
Vib5 ib5 0 0.9


* Each sample finds its own state through the start-up: the op is a 1 ms
* transient from zero with the supply on and C1 empty. A sample whose core
* stays dead prints nothing, so the spread is never taken over fewer dies.
* A supply ramp inside optran (its last argument) left one sample of 40
* running for over 12 minutes, so the supply steps instead.
.control
set num_threads=1
optran 0 0 0 1u 1m 0
op
let idd = -i(vdd) - i(vib1) - i(vib2) - i(vib3) - i(vib4) - i(vib5)
if (v(vref) < 0.3) | (idd < 1e-6)
  echo "mismatch: the core is dead, so no figure is printed"
else
  let vref_v = v(vref)
  echo "vref_v = $&vref_v"

  * unit current of each output over the mean unit current, ratios 1 1 2 2 4
  let unit_mean = -(i(vib1) + i(vib2) + i(vib3) + i(vib4) + i(vib5)) / 10
  let bias_ratio1 = -i(vib1) / unit_mean
  let bias_ratio2 = -i(vib2) / unit_mean
  let bias_ratio3 = -i(vib3) / (2 * unit_mean)
  let bias_ratio4 = -i(vib4) / (2 * unit_mean)
  let bias_ratio5 = -i(vib5) / (4 * unit_mean)
  echo "bias_ratio1 = $&bias_ratio1"
  echo "bias_ratio2 = $&bias_ratio2"
  echo "bias_ratio3 = $&bias_ratio3"
  echo "bias_ratio4 = $&bias_ratio4"
  echo "bias_ratio5 = $&bias_ratio5"
end
.endc
.end
