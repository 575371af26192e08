* bg_ua sizing cells: a res_xhigh_po unit with its temperature coefficients, and the ideal core

* One res_xhigh_po unit with the kit's head and body, written as plain
* resistors. ngspice drops the kit's tc1 and tc2 because the kit writes the
* body as an expression of its voltage, so the tc search runs on these.
.model body_tc r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model head_tc r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.subckt unit_tc r0 r1 sub l=10 w=1.41
.param width = {w-0.056}
Rhead1 r0 t1 head_tc r = {188.2/(width+1.41)}
Rbody t1 t2 body_tc r = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/width}
Rhead2 t2 r1 head_tc r = {188.2/(width+1.41)}
.ends unit_tc

* Ideal amplifier and mirror around Q1 and the 24 units of Q2. Eamp holds
* A at V(B) plus the offset vos, and the current it feeds into A sets the
* mirror current, V(i) in uA. The mirror sends (1 + d2) and (1 + d3) times
* that into B and VREF, and A takes (1 + d1) times it. vq1 and vq2 add to
* the VEB of Q1 and Q2. The resistors are outside: R1a from A, R0 from B
* to e2, R1b from B and R2 from VREF.
.subckt core a b e2 vref d1=0 d2=0 d3=0 vos=0 vq1=0 vq2=0
Gb 0 b i 0 {1e-6*(1+d2)}
Gref 0 vref i 0 {1e-6*(1+d3)}
Eamp ax 0 b 0 1
Vos ax as {vos}
Vsense as a 0
Hmirror i 0 Vsense {1e6/(1+d1)}

Vq1 a e1 {vq1}
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

Vq2 e2 q {vq2}
XQ2_0 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 0 0 q sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends core
