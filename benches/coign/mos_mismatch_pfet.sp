* mos_mismatch_pfet: pfet_01v8_lvt pair sides of 4,000 um2 at 0.15 uA, 40 mismatch samples

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

* The seed must sit on .options, not in the control block, because AGAUSS()
* in the kit's delvto is drawn while the deck is parsed.
.options seed=151

* one side: four fingers of W 25 um, each two 20 um gates in series
.subckt lvt_side d g s b
Xf1g1 d g f1 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf1g2 f1 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf2g1 d g f2 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf2g2 f2 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf3g1 d g f3 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf3g2 f3 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf4g1 d g f4 b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
Xf4g2 f4 g s b sky130_fd_pr__pfet_01v8_lvt w=25 l=20 nf=1
.ends

* diode-connected side, bulk on source
.subckt lvt_diode vdd i=150n
I1 g 0 {i}
Xside g g vdd vdd lvt_side
.ends

.subckt lvt_pair vdd
Xa vdd lvt_diode
Xb vdd lvt_diode
.ends

.subckt ten_pairs vdd
X1 vdd lvt_pair
X2 vdd lvt_pair
X3 vdd lvt_pair
X4 vdd lvt_pair
X5 vdd lvt_pair
X6 vdd lvt_pair
X7 vdd lvt_pair
X8 vdd lvt_pair
X9 vdd lvt_pair
X10 vdd lvt_pair
.ends

Vdd vdd 0 1.8

* forty pairs, sample n is pair k of group g, n = 10 (g - 1) + k
X1 vdd ten_pairs
X2 vdd ten_pairs
X3 vdd ten_pairs
X4 vdd ten_pairs

* probes, read in the nominal pass
Xlow vdd lvt_diode i={150n/1.01}
Xhigh vdd lvt_diode i={150n*1.01}
Xshift vdd lvt_diode

* VGS is printed as source minus gate, so it is positive. Instance i of a
* side is the gate at position 1 (drain end) or 2 (source end) of finger f,
* i = 2 (f - 1) + position.
.control
set num_threads=1
set numdgt=10
version -s

* mismatch pass, section tt_mm as loaded
op
foreach side a b
  let g = 0
  while g < 4
    let g = g + 1
    let k = 0
    while k < 10
      let k = k + 1
      let n = 10 * (g - 1) + k
      let sample_vgs_{$side}_{$&n} = v(vdd) - v(x{$&g}.x{$&k}.x{$side}.g)
      print sample_vgs_{$side}_{$&n}
      let f = 0
      while f < 4
        let f = f + 1
        foreach position 1 2
          let i = 2 * (f - 1) + $position
          let sample_delvto_{$side}_{$&n}_{$&i} = @m.x{$&g}.x{$&k}.x{$side}.xside.xf{$&f}g{$position}.msky130_fd_pr__pfet_01v8_lvt[delvto]
          print sample_delvto_{$side}_{$&n}_{$&i}
        end
      end
    end
  end
end

* The nominal pass sets MC_MM_SWITCH=0, the one line in which tt differs
* from tt_mm, and reparses.
alterparam MC_MM_SWITCH=0
reset
op
foreach side a b
  let g = 0
  while g < 4
    let g = g + 1
    let k = 0
    while k < 10
      let k = k + 1
      let n = 10 * (g - 1) + k
      let nominal_vgs_{$side}_{$&n} = v(vdd) - v(x{$&g}.x{$&k}.x{$side}.g)
      print nominal_vgs_{$side}_{$&n}
      let f = 0
      while f < 4
        let f = f + 1
        foreach position 1 2
          let i = 2 * (f - 1) + $position
          let nominal_delvto_{$side}_{$&n}_{$&i} = @m.x{$&g}.x{$&k}.x{$side}.xside.xf{$&f}g{$position}.msky130_fd_pr__pfet_01v8_lvt[delvto]
          print nominal_delvto_{$side}_{$&n}_{$&i}
        end
      end
    end
  end
end
let nominal_probe_low = v(vdd) - v(xlow.g)
print nominal_probe_low
let nominal_probe_high = v(vdd) - v(xhigh.g)
print nominal_probe_high
let nominal_probe_shift = v(vdd) - v(xshift.g)
print nominal_probe_shift

* 1 mV on every instance of one side, for the slope of VGS against delvto
alter @m.xshift.xside.xf1g1.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf1g2.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf2g1.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf2g2.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf3g1.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf3g2.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf4g1.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
alter @m.xshift.xside.xf4g2.msky130_fd_pr__pfet_01v8_lvt[delvto]=1e-3
op
let shifted_probe_shift = v(vdd) - v(xshift.g)
print shifted_probe_shift
.endc
.end
