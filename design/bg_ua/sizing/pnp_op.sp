* pnp_op: diode-connected pnp_05v5 of bg_ua and one resistor unit over temperature

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options seed=211
.include cells.spice

* i_q, the emitter current of each PNP, and the unit's width and length
.include params.spice

* Q1, one W3p40L3p40 unit
Iq1 0 e1 {i_q}
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 24 units in parallel
Iq2 0 e2 {i_q}
XQ2_0 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* one resistor unit as the kit writes it, and one with its TC put back
Iunit 0 unit {i_q}
Xunit unit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={unit_l}
Iunit_tc 0 unit_tc {i_q}
Xunit_tc unit_tc 0 0 unit_tc l={unit_l} w=1.41

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
version -s
dc temp -40 125 1
wrdata pnp_op.dat v(e1) v(e2) v(unit) v(unit_tc)
.endc
.end
