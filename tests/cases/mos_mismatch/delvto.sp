* delvto: 200 lone instances of each device, section tt_mm, for the spread of the drawn delvto

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.options seed=151

* every terminal grounded, delvto is all we read
.subckt ten_p
X1 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X2 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X3 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X4 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X5 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X6 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X7 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X8 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X9 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
X10 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
.ends

.subckt ten_n
X1 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X2 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X3 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X4 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X5 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X6 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X7 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X8 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X9 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
X10 0 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
.ends

* instance n is k of group g, n = 10 (g - 1) + k
Xp1 ten_p
Xp2 ten_p
Xp3 ten_p
Xp4 ten_p
Xp5 ten_p
Xp6 ten_p
Xp7 ten_p
Xp8 ten_p
Xp9 ten_p
Xp10 ten_p
Xp11 ten_p
Xp12 ten_p
Xp13 ten_p
Xp14 ten_p
Xp15 ten_p
Xp16 ten_p
Xp17 ten_p
Xp18 ten_p
Xp19 ten_p
Xp20 ten_p
Xn1 ten_n
Xn2 ten_n
Xn3 ten_n
Xn4 ten_n
Xn5 ten_n
Xn6 ten_n
Xn7 ten_n
Xn8 ten_n
Xn9 ten_n
Xn10 ten_n
Xn11 ten_n
Xn12 ten_n
Xn13 ten_n
Xn14 ten_n
Xn15 ten_n
Xn16 ten_n
Xn17 ten_n
Xn18 ten_n
Xn19 ten_n
Xn20 ten_n

.control
set num_threads=1
set numdgt=10
op
let g = 0
while g < 20
  let g = g + 1
  let k = 0
  while k < 10
    let k = k + 1
    let n = 10 * (g - 1) + k
    let sample_delvto_p_{$&n}_1 = @m.xp{$&g}.x{$&k}.msky130_fd_pr__pfet_01v8_lvt[delvto]
    print sample_delvto_p_{$&n}_1
    let sample_delvto_n_{$&n}_1 = @m.xn{$&g}.x{$&k}.msky130_fd_pr__nfet_01v8[delvto]
    print sample_delvto_n_{$&n}_1
  end
end
.endc
.end
