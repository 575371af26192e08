* mp3: the stacked LVT device in its own well, against one stacked finger

* dut, well tied to the supply, and one finger of two gates in series
Xdut d g vdd vdd mp3
Xone1 d1 g mid vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=20
Xone2 mid g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=20

* force
Vdd vdd 0 1.8
Vd d 0 0.9
Vd1 d1 0 0.9
Vg g 0 1.2

.control
set num_threads=1
op
let id_ua = 1e6 * i(vd)
let fingers = i(vd) / i(vd1)
echo "id_ua = $&id_ua"
echo "fingers = $&fingers"
.endc
.end
