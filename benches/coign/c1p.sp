* c1p: 1 V AC across the plates at 1 MHz, BOT at 0 V

* dut
Xdut top 0 c1p

* force
Vtop top 0 dc 0 ac 1

* capacitance from the current that the source delivers
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = abs(i(vtop)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&c_pf"
.endc
.end
