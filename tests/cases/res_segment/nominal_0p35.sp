* nominal_0p35: one res_xhigh_po_0p35 segment, w 0.35, l 10, section tt of the combined models

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

I1 0 top 150n
X1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10

.control
set num_threads=1
set numdgt=10
op
let nominal_w0p35_l10_1 = v(top) / 150n
print nominal_w0p35_l10_1
.endc
.end
