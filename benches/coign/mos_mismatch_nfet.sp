* mos_mismatch_nfet: nfet_01v8 bias units of 500 um2 at 0.1 uA, 40 mismatch samples

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

* The seed must sit on .options, not in the control block, because AGAUSS()
* in the kit's delvto is drawn while the deck is parsed.
.options seed=151

* one unit: two half-width fingers of W 10 um, each two 12.5 um gates in series
.subckt n_unit d g s b
Xf1g1 d g f1 b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
Xf1g2 f1 g s b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
Xf2g1 d g f2 b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
Xf2g2 f2 g s b sky130_fd_pr__nfet_01v8 w=10 l=12.5 nf=1
.ends

* 1:1 mirror, output drain held at the reference voltage
.subckt mirror vdd
I1 vdd ref 100n
Xref ref ref 0 0 n_unit
Ehold hold 0 ref 0 1
Vout hold out 0
Xout out ref 0 0 n_unit
.ends

.subckt ten_mirrors vdd
X1 vdd mirror
X2 vdd mirror
X3 vdd mirror
X4 vdd mirror
X5 vdd mirror
X6 vdd mirror
X7 vdd mirror
X8 vdd mirror
X9 vdd mirror
X10 vdd mirror
.ends

* output unit on a shared gate and drain voltage
.subckt fixed gate hold
Vout hold out 0
Xout out gate 0 0 n_unit
.ends

.subckt ten_fixed gate hold
X1 gate hold fixed
X2 gate hold fixed
X3 gate hold fixed
X4 gate hold fixed
X5 gate hold fixed
X6 gate hold fixed
X7 gate hold fixed
X8 gate hold fixed
X9 gate hold fixed
X10 gate hold fixed
.ends

* diode-connected unit for the gm/Id probes
.subckt diode vdd i=100n
I1 vdd g {i}
Xunit g g 0 0 n_unit
.ends

Vdd vdd 0 1.8

* forty mirrors, sample n is mirror k of group g, n = 10 (g - 1) + k
X1 vdd ten_mirrors
X2 vdd ten_mirrors
X3 vdd ten_mirrors
X4 vdd ten_mirrors

* Forty units share one gate voltage, from a reference of their own. Its draw
* moves every unit together, so it shifts the mean current but not the sigma.
Iref vdd gate 100n
Xref gate gate 0 0 n_unit
Ehold hold 0 gate 0 1
Xfixed1 gate hold ten_fixed
Xfixed2 gate hold ten_fixed
Xfixed3 gate hold ten_fixed
Xfixed4 gate hold ten_fixed

* probes, read in the nominal pass
Xlow vdd diode i={100n/1.01}
Xhigh vdd diode i={100n*1.01}
Xshift gate hold fixed

* Currents are drain currents in A. Instance i of a unit is the gate at
* position 1 (drain end) or 2 (source end) of finger f, i = 2 (f - 1) + position.
.control
set num_threads=1
set numdgt=10
version -s

* mismatch pass, section tt_mm as loaded
op
let g = 0
while g < 4
  let g = g + 1
  let k = 0
  while k < 10
    let k = k + 1
    let n = 10 * (g - 1) + k
    let sample_mirror_{$&n} = i(v.x{$&g}.x{$&k}.vout)
    print sample_mirror_{$&n}
    let sample_fixed_{$&n} = i(v.xfixed{$&g}.x{$&k}.vout)
    print sample_fixed_{$&n}
    let f = 0
    while f < 2
      let f = f + 1
      foreach position 1 2
        let i = 2 * (f - 1) + $position
        let sample_delvto_ref_{$&n}_{$&i} = @m.x{$&g}.x{$&k}.xref.xf{$&f}g{$position}.msky130_fd_pr__nfet_01v8[delvto]
        print sample_delvto_ref_{$&n}_{$&i}
        let sample_delvto_out_{$&n}_{$&i} = @m.x{$&g}.x{$&k}.xout.xf{$&f}g{$position}.msky130_fd_pr__nfet_01v8[delvto]
        print sample_delvto_out_{$&n}_{$&i}
        let sample_delvto_fixed_{$&n}_{$&i} = @m.xfixed{$&g}.x{$&k}.xout.xf{$&f}g{$position}.msky130_fd_pr__nfet_01v8[delvto]
        print sample_delvto_fixed_{$&n}_{$&i}
      end
    end
  end
end

* The nominal pass sets MC_MM_SWITCH=0, the one line in which tt differs
* from tt_mm, and reparses.
alterparam MC_MM_SWITCH=0
reset
op
let g = 0
while g < 4
  let g = g + 1
  let k = 0
  while k < 10
    let k = k + 1
    let n = 10 * (g - 1) + k
    let nominal_mirror_{$&n} = i(v.x{$&g}.x{$&k}.vout)
    print nominal_mirror_{$&n}
    let nominal_fixed_{$&n} = i(v.xfixed{$&g}.x{$&k}.vout)
    print nominal_fixed_{$&n}
    let f = 0
    while f < 2
      let f = f + 1
      foreach position 1 2
        let i = 2 * (f - 1) + $position
        let nominal_delvto_ref_{$&n}_{$&i} = @m.x{$&g}.x{$&k}.xref.xf{$&f}g{$position}.msky130_fd_pr__nfet_01v8[delvto]
        print nominal_delvto_ref_{$&n}_{$&i}
        let nominal_delvto_out_{$&n}_{$&i} = @m.x{$&g}.x{$&k}.xout.xf{$&f}g{$position}.msky130_fd_pr__nfet_01v8[delvto]
        print nominal_delvto_out_{$&n}_{$&i}
        let nominal_delvto_fixed_{$&n}_{$&i} = @m.xfixed{$&g}.x{$&k}.xout.xf{$&f}g{$position}.msky130_fd_pr__nfet_01v8[delvto]
        print nominal_delvto_fixed_{$&n}_{$&i}
      end
    end
  end
end
let nominal_gate = v(gate)
print nominal_gate
let nominal_probe_low = v(xlow.g)
print nominal_probe_low
let nominal_probe_high = v(xhigh.g)
print nominal_probe_high
let nominal_probe_shift = i(v.xshift.vout)
print nominal_probe_shift

* 1 mV on every instance of one unit, for the slope of current against delvto
alter @m.xshift.xout.xf1g1.msky130_fd_pr__nfet_01v8[delvto]=1e-3
alter @m.xshift.xout.xf1g2.msky130_fd_pr__nfet_01v8[delvto]=1e-3
alter @m.xshift.xout.xf2g1.msky130_fd_pr__nfet_01v8[delvto]=1e-3
alter @m.xshift.xout.xf2g2.msky130_fd_pr__nfet_01v8[delvto]=1e-3
op
let shifted_probe_shift = i(v.xshift.vout)
print shifted_probe_shift
.endc
.end
