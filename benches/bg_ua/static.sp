* bg_ua static bench: live operating point over temperature, line regulation and PSRR

* dut, VREF loaded with 2 pF, each bias output held at 0.9 V by its own ammeter
Xdut vdd 0 vref ib1 ib2 ib3 ib4 ib5 bg_ua
Vdd vdd 0 dc {vdd} ac 1
Cload vref 0 2p
Vib1 ib1 0 0.9
Vib2 ib2 0 0.9
Vib3 ib3 0 0.9
Vib4 ib4 0 0.9
Vib5 ib5 0 0.9

* Live state at the temperature tn. The core also has a zero-current state
* and, below -14 C, a third one near VA = 0.45 V where the PNPs are still
* off, and an op from the 27 C values lands there. So every node of the
* core and the amplifier gets its own live value at tn, a quadratic through
* the tt schematic's live state at -40, 27 and 125 C (dc temp sweeps from
* 27 C outward without compatibility mode), and each temperature is a fresh
* op after alterparam. Nodes near the supply are written from vdd. A reset
* puts the temperature back to the deck's, so it is set again after each.
.param tn=27
.nodeset v(vref)={0.7224-1.212e-06*(tn-27)-3.527e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.VG)={vdd-0.9336+1.674e-03*(tn-27)-1.348e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.VA)={0.6302-1.992e-03*(tn-27)-6.385e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.VB)={0.6299-1.992e-03*(tn-27)-6.408e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.VE2)={0.5467-2.267e-03*(tn-27)-6.457e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xcore.s1)={vdd-0.2973-1.078e-06*(tn-27)+1.465e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xcore.s2)={vdd-0.2973-1.078e-06*(tn-27)+1.465e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xcore.s3)={vdd-0.2972+4.994e-07*(tn-27)+1.452e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.sa)={vdd-0.2971-2.538e-08*(tn-27)+1.457e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.sc)={vdd-0.2969-2.472e-07*(tn-27)+1.453e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.vbn)={0.8821-5.167e-04*(tn-27)+2.464e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.vcn)={1.0497-6.384e-04*(tn-27)+1.542e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.nc)={0.3821+3.209e-07*(tn-27)-1.869e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.nb)={0.2124+1.912e-08*(tn-27)-1.041e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.vpt)={vdd-0.5693+1.696e-03*(tn-27)-2.681e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.nt)={0.2127+1.468e-06*(tn-27)-1.053e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.tail)={vdd-0.6910-3.861e-03*(tn-27)+1.598e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.f1)={0.4109+7.705e-05*(tn-27)-1.480e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.f2)={0.4096+7.775e-05*(tn-27)-1.541e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.n1)={0.2119-2.245e-07*(tn-27)-1.118e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.n2)={0.2119-2.632e-07*(tn-27)-1.121e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xamp.x1)={vdd-0.5675+1.710e-03*(tn-27)-3.711e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xbias.sb)={vdd-0.2974-1.884e-08*(tn-27)+1.450e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xbias.ref)={0.5015-8.347e-04*(tn-27)+2.080e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xstart.k)={0.6349-5.862e-04*(tn-27)+3.212e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xstart.sk)={vdd-0.2344+1.082e-04*(tn-27)-1.134e-07*(tn-27)*(tn-27)}
.nodeset v(xdut.xstart.ms)={0.0000+4.688e-07*(tn-27)+6.889e-09*(tn-27)*(tn-27)}
.nodeset v(xdut.xstart.c1)={vdd-0.0000+3.243e-08*(tn-27)-3.207e-10*(tn-27)*(tn-27)}

.control
set num_threads=1
let vnom = @vdd[dc]
set vnom = "$&vnom"

* box TC from 27 C outward, every point checked for life
set high = 0
set low = 10
set sum = 0
set count = 0
set dead = 0
foreach t 27 34 41 48 55 62 69 76 83 90 97 104 111 118 125 20.3 13.6 6.9 0.2 -6.5 -13.2 -19.9 -26.6 -33.3 -40
  alterparam tn = $t
  reset
  set temp = $t
  op
  let idd = -i(vdd) - i(vib1) - i(vib2) - i(vib3) - i(vib4) - i(vib5)
  if (v(vref) < 0.3) | (idd < 1e-6)
    echo "static: the core is dead at $t C, so the TC is not printed"
    set dead = 1
  else
    let point = v(vref)
    if point > $high
      set high = "$&point"
    end
    if point < $low
      set low = "$&point"
    end
    let sum = $sum + point
    set sum = "$&sum"
    let count = $count + 1
    set count = "$&count"
  end
end
if $dead = 0
  let tc_ppm = 1e6 * ($high - $low) / ($sum / $count * 165)
  echo "tc_ppm = $&tc_ppm"
end

* at each temperature on its own: operating point, line regulation and PSRR;
* the two ends of the line sweep are read back from their own plots at full
* precision, since a variable keeps only six digits
foreach t 27 125 -40
  alterparam tn = $t
  alterparam vdd = 1.62
  reset
  set temp = $t
  op
  let low_vref = v(vref)
  set low_plot = $curplot
  alterparam vdd = 1.98
  reset
  set temp = $t
  op
  let high_vref = v(vref)
  set high_plot = $curplot
  alterparam vdd = $vnom
  reset
  set temp = $t
  op
  let idd = -i(vdd) - i(vib1) - i(vib2) - i(vib3) - i(vib4) - i(vib5)
  let low_end = {$low_plot}.low_vref
  let high_end = {$high_plot}.high_vref
  if (v(vref) < 0.3) | (idd < 1e-6) | (low_end < 0.3) | (high_end < 0.3)
    echo "static: the core is dead at $t C or at one end of the supply range, so no figure is printed there"
  else
    let vref_v = v(vref)
    let idd_ua = 1e6 * idd
    let line_mv_per_v = 1e3 * abs(high_end - low_end) / 0.36
    echo "vref_v = $&vref_v"
    echo "idd_ua = $&idd_ua"
    echo "line_mv_per_v = $&line_mv_per_v"
    ac lin 1 1k 1k
    let psrr_db = -db(v(vref))
    echo "psrr_db = $&psrr_db"
  end
end
.endc
.end
