* res_segment: res_xhigh_po unit segments at tt, nominal and 40 mismatch samples of each size

* the combined model set, as signoff loads it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* The seed must sit on .options, not in the control block, because AGAUSS()
* in the kit's .param lines is drawn while the deck is parsed.
.options seed=130

* one segment at the PTAT current of bg_ua
.subckt seg_0p35 l=10
I1 0 top 150n
X1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={l}
.ends

.subckt seg_0p69 l=10
I1 0 top 150n
X1 top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={l}
.ends

.subckt seg_1p41 l=10
I1 0 top 150n
X1 top 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={l}
.ends

* ten samples
.subckt ten_0p35 l=10
X1 seg_0p35 l={l}
X2 seg_0p35 l={l}
X3 seg_0p35 l={l}
X4 seg_0p35 l={l}
X5 seg_0p35 l={l}
X6 seg_0p35 l={l}
X7 seg_0p35 l={l}
X8 seg_0p35 l={l}
X9 seg_0p35 l={l}
X10 seg_0p35 l={l}
.ends

.subckt ten_0p69 l=10
X1 seg_0p69 l={l}
X2 seg_0p69 l={l}
X3 seg_0p69 l={l}
X4 seg_0p69 l={l}
X5 seg_0p69 l={l}
X6 seg_0p69 l={l}
X7 seg_0p69 l={l}
X8 seg_0p69 l={l}
X9 seg_0p69 l={l}
X10 seg_0p69 l={l}
.ends

.subckt ten_1p41 l=10
X1 seg_1p41 l={l}
X2 seg_1p41 l={l}
X3 seg_1p41 l={l}
X4 seg_1p41 l={l}
X5 seg_1p41 l={l}
X6 seg_1p41 l={l}
X7 seg_1p41 l={l}
X8 seg_1p41 l={l}
X9 seg_1p41 l={l}
X10 seg_1p41 l={l}
.ends

* forty samples
.subckt forty_0p35 l=10
X1 ten_0p35 l={l}
X2 ten_0p35 l={l}
X3 ten_0p35 l={l}
X4 ten_0p35 l={l}
.ends

.subckt forty_0p69 l=10
X1 ten_0p69 l={l}
X2 ten_0p69 l={l}
X3 ten_0p69 l={l}
X4 ten_0p69 l={l}
.ends

.subckt forty_1p41 l=10
X1 ten_1p41 l={l}
X2 ten_1p41 l={l}
X3 ten_1p41 l={l}
X4 ten_1p41 l={l}
.ends

* sizes, named w<width>_l<length> with p for the point
Xw0p35_l10 forty_0p35 l=10
Xw0p69_l10 forty_0p69 l=10
Xw1p41_l10 forty_1p41 l=10
Xw1p41_l96 forty_1p41 l=96

* Every resistance is printed as its own vector, because echo rounds to six
* digits and the draws at 1.41 by 96 would then collide. Sample n is
* segment k of group g, n = 10 (g - 1) + k.
.control
set num_threads=1
set numdgt=10
version -s

* nominal pass, section tt as loaded
op
foreach size w0p35_l10 w0p69_l10 w1p41_l10 w1p41_l96
  let g = 0
  while g < 4
    let g = g + 1
    let k = 0
    while k < 10
      let k = k + 1
      let n = 10 * (g - 1) + k
      let nominal_{$size}_$&n = v(x{$size}.x{$&g}.x{$&k}.top) / 150n
      print nominal_{$size}_$&n
    end
  end
end

* The mismatch pass sets MC_MM_SWITCH=1, the one line in which the kit's
* tt_mm section differs from tt, and reparses so that AGAUSS() is drawn again.
alterparam MC_MM_SWITCH=1
reset
op
foreach size w0p35_l10 w0p69_l10 w1p41_l10 w1p41_l96
  let g = 0
  while g < 4
    let g = g + 1
    let k = 0
    while k < 10
      let k = k + 1
      let n = 10 * (g - 1) + k
      let sample_{$size}_$&n = v(x{$size}.x{$&g}.x{$&k}.top) / 150n
      print sample_{$size}_$&n
    end
  end
end
.endc
.end
