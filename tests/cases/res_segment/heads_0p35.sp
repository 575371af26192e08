* heads_0p35: one res_xhigh_po_0p35 segment, w 0.35, l 10, with mismatch on, probed at its heads and body

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.options seed=130

I1 0 top 150n
X1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10

* t1 and t2 are the inner ends of the two heads in the kit's subcircuit
.control
set num_threads=1
set numdgt=10
op
let head_first = (v(top) - v(x1.x0.t1)) / 150n
let head_second = v(x1.x0.t2) / 150n
let body_27 = (v(x1.x0.t1) - v(x1.x0.t2)) / 150n
print head_first head_second body_27
option temp=80
op
let body_80 = (v(x1.x0.t1) - v(x1.x0.t2)) / 150n
let head_second_80 = v(x1.x0.t2) / 150n
print body_80 head_second_80
.endc
.end
