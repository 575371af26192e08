* n4: the four-finger device against one finger of the kit's model, same bias

* dut and one finger
Xdut d g 0 0 n4
Xone d1 g 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2

* force
Vd d 0 0.9
Vd1 d1 0 0.9
Vg g 0 0.9

* fingers is the drain current against one finger's, and equals the drawn
* count when every finger is wired
.control
set num_threads=1
op
let id_ua = -1e6 * i(vd)
let fingers = i(vd) / i(vd1)
echo "id_ua = $&id_ua"
echo "fingers = $&fingers"
.endc
.end
