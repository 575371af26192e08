# bg_ua at the crossings of its ranges

The five corners of the bg_ua configuration hold the supply at 1.8 V and leave the kit's resistors and capacitors typical. bg_ua must work from 1.62 to 1.98 V and from -40 to 125 °C, and res_xhigh_po moves by about 15 % either way at its own corners. This study runs the static, startup and tc1 benches on the schematic at six crossings of those ranges, with the limits of the specification. It is a study and not part of CI.

## Configuration

signoff/bg_ua_crossings.toml includes the limits file and the project file, exactly as the base configuration does, and adds six corners of its own. `signoff validate` accepts corners added beside the included ones, so nothing had to be repeated. The include also brings the five base corners along, so every run names the crossings with `--corner`.

| Crossing | Transistors | VDD (V) | Temperature named (°C) | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_cold_1v62 | ss | 1.62 | -40 | typical |
| ff_hot_1v62 | ff | 1.62 | 125 | typical |
| ff_hot_1v98 | ff | 1.98 | 125 | typical |
| ss_res_low | ss | 1.8 | 27 | low |
| ff_res_high | ff | 1.8 | 27 | high |
| tt_res_low_hot | tt | 1.8 | 125 | low |

Every bench loops over -40, 27 and 125 °C inside its own control script, so the temperature of a crossing only names it, and each crossing is run at all three temperatures. The kit's corner files name the resistor and capacitor corners together, and we took the capacitor corner equal to the resistor corner (res low with cap low, res high with cap high). The capacitor corner matters mainly to C1, the start-up's window capacitor.

The runs were made from the project's root on the committed schematic (`make bg_ua` had nothing to do), with three cores:

```
C=ss_cold_1v62,ff_hot_1v62,ff_hot_1v98,ss_res_low,ff_res_high,tt_res_low_hot
signoff sim signoff/bg_ua_crossings.toml static --schematic --corner $C -j 3
signoff sim signoff/bg_ua_crossings.toml startup --schematic --corner $C -j 3
signoff sim signoff/bg_ua_crossings.toml tc1 --schematic --corner $C -j 3
```

Their logs are in build/signoff/bg_ua_crossings.sim.BENCH/spec/BENCH/CROSSING/. The static run took 2.2 minutes of wall time, the startup run 40.4 minutes (89.4 minutes of CPU) and the tc1 run 14 s. The static and startup commands exit 1 (see Misses below). Every figure in the tables below comes from these three runs unless a section names another command.

## Static bench

The bench prints its figures at the crossing's own supply, and the line figure always spans 1.62 to 1.98 V, so it is the same at both ff crossings at 125 °C. Each cell gives 27, 125 and -40 °C in that order.

| Crossing | vref_level, VREF (V), ≤ 1 | supply_current (µA), ≤ 5 | line_regulation (mV/V), ≤ 3 | psrr (dB), ≥ 36 |
| --- | --- | --- | --- | --- |
| ss_cold_1v62 (voided) | 0.6816, 0.6787, 0.6804 | 3.229, 3.215, 3.223 | 0.025, 0.102, 0.053 | 66.8, 63.5, 85.3 |
| ff_hot_1v62 (voided) | 0.6812, 0.6785, 0.6798 | 3.234, 3.231, 3.228 | 0.029, 0.130, 0.036 | 66.4, 62.6, 74.4 |
| ff_hot_1v98 | 0.6812, 0.6786, 0.6798 | 3.235, 3.233, 3.229 | 0.029, 0.130, 0.036 | 68.5, 64.7, 78.6 |
| ss_res_low | 0.6811, 0.6782, 0.6798 | 3.794, 3.779, 3.787 | 0.029, 0.106, 0.037 | 70.7, 66.0, 79.6 |
| ff_res_high | 0.6817, 0.6791, 0.6804 | 2.815, 2.814, 2.811 | 0.027, 0.124, 0.036 | 68.0, 63.6, 78.7 |
| tt_res_low_hot | 0.6809, 0.6781, 0.6795 | 3.798, 3.784, 3.790 | 0.029, 0.118, 0.045 | 69.3, 65.2, 80.6 |

The two 1.62 V runs printed the figures above, but ngspice also reported an error in each, and signoff voids a run with any ngspice error. It therefore reports all five static rows as not measured for this run, because 2 of its 6 runs gave no value. The figures of these two rows are read from their logs and count for nothing.

| Crossing | tc (ppm/°C), ≤ 60 | tc_with_tc1 (ppm/°C), ≤ 60 |
| --- | --- | --- |
| ss_cold_1v62 | none, refused at -19.9 °C | 39.23 |
| ff_hot_1v62 | none, refused at 48 °C | 42.74 |
| ff_hot_1v98 | 22.94 | 43.32 |
| ss_res_low | 25.96 | 37.77 |
| ff_res_high | 23.18 | 45.25 |
| tt_res_low_hot | 24.51 | 37.92 |

The resistor corners move the supply current by the resistor ratio, 3.79 µA at res low against 3.23 µA typical (1.17 times, for a sheet resistance 15 % low) and 2.81 µA at res high. VREF hardly moves, because it depends on ratios of units. The tc1 bench had no refused point and no ngspice error at any crossing.

### The refused points at 1.62 V

Both 1.62 V runs fail the same way, at a different temperature. One op of the TC loop lands in the zero-current state, and the bench refuses it, so no tc_ppm is printed. Another op hits an ngspice error, then recovers by gmin stepping to a live point, but the error line voids the run.

| Crossing | Refused point | VREF (V) | VA − VB (mV) | VG (V) | Supply current (µA) | ngspice error, during the op at |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold_1v62 | -19.9 °C | 0.0111 | +0.0016 | 1.110 | 0.051 | 76 °C, `1.05519e+158, 2 out of range for ^` |
| ff_hot_1v62 | 48 °C | 0.0009 | +0.0001 | 1.544 | 0.072 | 69 °C, `-2.54246e+154, 2 out of range for ^` |

The refused points are the core's zero-current state, with VG near VDD, and not a state with VG below VSS. The error reports the square of a huge value, from an iterate that diverged. The kit's res_xhigh_po body squares the voltage across it, and the tc1 bench, whose resistors are plain, hit no error at either crossing, so that term is the most likely source, but we did not pin it down.

We read the state at every point from a copy of each run folder's run.sp and cells.spice, with one echo of VREF, VA − VB, VG and the supply current added to the TC loop after the life check computes the current. Each copy ran as `SPICE_USERINIT_DIR=$PWD ngspice -b run.sp` with the .spiceinit of the tc1 section below. With `set ngbehavior=hsa` in it, as signoff runs ngspice, the copies gave the same refused points, errors and figures as the signoff run. Without that line (the kit's compatibility mode off) they behaved differently:

- ff_hot_1v62 stayed live at all 25 points and gave tc_ppm = 23.37, with no error.
- ss_cold_1v62 refused the point at 83 °C, in the false state of the issue. VREF was 1.122 V, VA − VB −235.5 mV, VG −0.550 V (below VSS) and the supply current 8.90 µA. The other 24 points were live.

These copies were made in a scratch folder and not kept.

## Startup bench

Each cell gives the first and second fast ramp. The 1 ms ramp settled before its end (slow_settle_us = 0) at every crossing and temperature.

| Crossing | Temperature (°C) | startup, settle_us (µs), ≤ 100 | startup_release (%), −20 to 20 | c1_start_v (V) | startup_idle_na (nA), ≤ 30 |
| --- | --- | --- | --- | --- | --- |
| ss_cold_1v62 | 27 | 68.8, 77.7 | −11.2, −15.7 | 0.325 | 0.002 |
| ss_cold_1v62 | 125 | 87.8, 90.8 | −11.0, −18.9 | 0.289 | 0.12 |
| ss_cold_1v62 | -40 | 65.7, 72.4 | −8.5, −10.9 | 0.262 | 0.002 |
| ff_hot_1v62 | 27 | 37.7, 61.8 | −4.9, −7.3 | 0.264 | 0.13 |
| ff_hot_1v62 | 125 | 72.4, 77.5 | −6.3, −7.9 | 0.164 | 8.68 |
| ff_hot_1v62 | -40 | 55.8, 60.6 | −2.1, −4.7 | 0.238 | 0.002 |
| ff_hot_1v98 | 27 | 45.5, 52.3 | **+29.1, +26.9** | 0.266 | 0.14 |
| ff_hot_1v98 | 125 | 47.3, 69.0 | **+24.7**, +19.0 | 0.169 | 9.52 |
| ff_hot_1v98 | -40 | 64.2, 63.1 | **+33.5, +24.9** | 0.252 | 0.003 |
| ss_res_low | 27 | 35.8, 60.7 | −6.7, −8.4 | 0.321 | 0.003 |
| ss_res_low | 125 | 79.5, 80.7 | −8.9, −13.0 | 0.287 | 0.13 |
| ss_res_low | -40 | 46.8, 50.8 | −2.5, −4.2 | 0.261 | 0.002 |
| ff_res_high | 27 | 54.2, 61.2 | +16.2, +9.0 | 0.269 | 0.13 |
| ff_res_high | 125 | 52.1, 79.5 | +8.8, +9.6 | 0.177 | 9.11 |
| ff_res_high | -40 | 69.8, 50.9 | +16.4, +12.5 | 0.249 | 0.003 |
| tt_res_low_hot | 27 | 38.7, 54.7 | −0.5, −2.5 | 0.305 | 0.008 |
| tt_res_low_hot | 125 | 71.6, 71.4 | −3.1, −6.3 | 0.222 | 1.17 |
| tt_res_low_hot | -40 | 44.1, 45.9 | −0.6, −0.8 | 0.249 | 0.002 |

The release error follows the supply. At ff it is +4.8 to +14.7 % at 1.8 V (bg_ua design document, Results on the schematic), −2.1 to −7.9 % at 1.62 V and +19.0 to +33.5 % at 1.98 V, so the kick lets go later, with the core current further over its live value, as VDD rises. At ss and 1.62 V it runs the other way, and the second ramp at 125 °C lets go 18.9 % low and settles in 90.8 µs, the slowest of the study.

## Supply current with tc1 at res low

ngspice drops res_xhigh_po's tc1, so the static bench's supply current is that of flat resistors. The tc1 bench writes a netlist with every resistor unit swapped for unit_tc, which carries the kit's tc1 and tc2, but it only runs the TC loop. We ran the whole static bench on that netlist, with the header of the tc1 run at tt_res_low_hot (and likewise at ss_res_low), from the project's root:

```
mkdir -p build/crossings_tc1 && cd build/crossings_tc1
run=../signoff/bg_ua_crossings.sim.tc1/spec/tc1/tt_res_low_hot
{ echo '* bg_ua static bench with tc1 and tc2 on every resistor unit'
  echo ".include $run/header.spice"
  echo '.include ../../design/bg_ua/sizing/cells.spice'
  echo ".include $run/tc1_cells.spice"
  tail -n +2 ../../benches/bg_ua/static.sp; } > run.sp
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > .spiceinit
SPICE_USERINIT_DIR=$PWD ngspice -b run.sp
```

It printed tc_ppm = 37.92, the tc1 bench's figure at the same crossing to four digits, and every point was live.

| Crossing | idd_ua at 27 °C | at 125 °C | at -40 °C | supply_current limit |
| --- | --- | --- | --- | --- |
| tt_res_low_hot, tc1 | 3.814 | 4.784 | 3.255 | ≤ 5 µA |
| ss_res_low, tc1 | 3.811 | 4.778 | 3.252 | ≤ 5 µA |

The supply current at res low and 125 °C with tc1 is 4.784 µA, 4.3 % under the limit. The rough hand figure is 3.21 µA (the budget at tt and 27 °C) divided by 0.85 for res low and multiplied by 1.319 for tc1 at 125 °C, which gives 4.98 µA. That rule uses the typical body tc1 of −2.47e−3/K and leaves out tc2. At res low the kit's body tc1 is −1.47e−3 − 5e−7 · 1700 = −2.32e−3/K, and with tc2 = 2.7e−6/K² a unit at 125 °C is 1 − 0.232 + 0.027 = 0.795 of its flat value (tnom 25 °C). The flat run's 3.784 µA at tt_res_low_hot and 125 °C divided by 0.795 gives 4.760 µA, 0.5 % under the simulation.

## Worst figure of each row

| Row | Limit | Worst over the crossings | Where | Outcome |
| --- | --- | --- | --- | --- |
| supply_current | ≤ 5 µA | 3.798 µA | tt_res_low_hot, 27 °C | met, 1.62 V runs voided |
| supply_current with tc1 (not a row) | ≤ 5 µA | 4.784 µA | tt_res_low_hot, 125 °C | under the limit |
| tc | ≤ 60 ppm/°C | 25.96 ppm/°C | ss_res_low | no figure at either 1.62 V crossing |
| tc_with_tc1 | ≤ 60 ppm/°C | 45.25 ppm/°C | ff_res_high | met |
| line_regulation | ≤ 3 mV/V | 0.130 mV/V | ff_hot_1v98, 125 °C | met, 1.62 V runs voided |
| psrr | ≥ 36 dB | 63.6 dB (62.6 dB in the voided ff_hot_1v62 run) | ff_res_high, 125 °C | met, 1.62 V runs voided |
| vref_level | ≤ 1 V | 0.6817 V | ff_res_high, 27 °C | met, 1.62 V runs voided |
| startup | ≤ 100 µs | 90.8 µs | ss_cold_1v62, 125 °C, second ramp | met |
| startup_release | −20 to 20 % | +33.5 % (least −18.9 %) | ff_hot_1v98, -40 °C, first ramp | missed, 5 of 36 values over +20 % |
| startup_slow (stretch) | ≤ 100 µs | 0 µs | everywhere | met |
| startup_idle (stretch) | ≤ 30 nA | 9.52 nA | ff_hot_1v98, 125 °C | met |

The study did not run the mismatch, noise and loop benches, so vref_spread, the bias_mismatch rows, noise and phase_margin have no figure at the crossings.

## Misses

- The static bench refused the TC point at -19.9 °C at ss_cold_1v62 and at 48 °C at ff_hot_1v62, both in the zero-current state, so the tc row has no figure at either crossing.
- ngspice reported `out of range for ^` during one op of each 1.62 V static run (76 °C at ss, 69 °C at ff), and signoff voided both runs. Every static row is therefore not measured in that run, although the bench printed live figures at 27, 125 and -40 °C.
- Without the compatibility mode the ss_cold_1v62 static deck falls into the false state with VG at −0.550 V at 83 °C. signoff runs that mode, in which this state did not appear at any crossing, but it shows that the bench's nodesets alone do not hold the live state at 1.62 V.
- startup_release is missed at ff_hot_1v98, at +29.1 and +26.9 % (27 °C), +24.7 % (125 °C, first ramp) and +33.5 and +24.9 % (-40 °C). The startup command exits 1 on this row.
- Close to a limit, without missing it: the startup at ss_cold_1v62 and 125 °C (90.8 µs of 100) and its release error there (−18.9 % of −20 %).
