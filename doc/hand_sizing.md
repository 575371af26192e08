# bg_ua hand sizing

The core of bg_ua is a current-mode bandgap. Q1 (one pnp_05v5 unit) with R1a and Q2 (24 units) behind R0 with R1b carry equal mirror currents, the amplifier holds VA at VB, and the output current into R2 makes

VREF = R2 (ΔVBE / R0 + VEB / R1), with ΔVBE = VT ln 24.

The hand sizing sets the counts of res_xhigh_po units in R0, R1 and R2 and checks the device sizes of the core and amplifier against the VREF spread budget. It is one Tcl script, run from the project root:

```
tclsh design/bg_ua/hand_sizing.tcl ?-out DIR?
```

The script runs four short ngspice decks of design/bg_ua/sizing/, one at a time and each in its own folder under DIR (default build/sizing), prints every table below and writes design/bg_ua/sizing.tcl. That file is generated, and design/bg_ua/parts.tcl reads it to write the resistor strings and MOS units of the schematic. All figures here come from one run of that command with ngspice-45 and the combined models at tt (tt_mm for the mismatch run). The run takes about 40 s on one core, and two runs give the same output digit for digit because every deck has a fixed seed.

| Deck | Holds | Run folder |
| --- | --- | --- |
| pnp_op.sp | Q1, Q2 and one resistor unit at 0.15 µA, swept from -40 to 125 °C | build/sizing/pnp_op |
| core.sp | the sizing cores of every R1 count, both ways, swept from 27 °C outward | build/sizing/core |
| weights.sp | the picked core and copies of it with one error each, at 27 °C | build/sizing/weights |
| mismatch.sp | 40 samples each of five devices at tt_mm, 27 °C | build/sizing/mismatch |

cells.spice holds the subcircuits that the decks share. The script writes each run's generated netlist (params.spice, cores.spice or samples.spice) into the run folder next to the deck's log and data.

## Hand derivation

Zero TC at 27 °C needs ln(n) R1/R0 · dVT/dT = −dVEB/dT, so

m = ln(n) R1/R0 = 2.2 mV/K / 0.086 mV/K = 25.58, which we round to 25.6.

At n = 24 this gives R1/R0 = 25.58 / ln 24 = 8.05, or 32.2 units of R1 with R0 of 4 units.

Section 5 of the FinFET back-gate paper ("Design A New Stable And Low Power Bandgap Reference Circuit Based On Fin-FET Device", Jafari and Imani) does the same step with ideal resistors, a diode voltage of 0.6 V at 300 K and a diode slope of −0.6 V/T. Setting its dVref/dT to zero gives

R2/R1 = (0.6 V / 300 K) / ((k/q) ln 100) = 2.00 mV/K / 0.397 mV/K = 5.04,

which the paper gives as 5 for its m = 100. In the paper's labels R1 carries ΔVBE and R2 the diode voltage, so its R2/R1 stands where our R1/R0 does. Our slope of 2.2 mV/K and ln 24 in place of ln 100 turn the same 5 into 8.05.

## PNP operating points

Each of Q1 and Q2 carries the PTAT current, 0.15 µA, so that is the emitter current of the operating-point run.

| T (°C) | VEB of Q1 (V) | VEB of Q2, 24 units (V) | ΔVBE (mV) | VT ln 24 (mV) |
| --- | --- | --- | --- | --- |
| -40 | 0.7656 | 0.7006 | 65.03 | 63.85 |
| 27 | 0.6300 | 0.5465 | 83.49 | 82.20 |
| 125 | 0.4187 | 0.3081 | 110.64 | 109.04 |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck pnp_op.sp, run folder build/sizing/pnp_op.

The slope of VEB of Q1 from -40 to 125 °C is −2.10 mV/K, a little under the 2.2 mV/K of the hand derivation. ΔVBE runs 1.5 to 1.9 % above VT ln 24.

## Resistor unit and R0

R0 is four units, so one unit sets the PTAT current. For exactly 0.15 µA, R0 would be 83.49 mV / 0.15 µA = 556.6 kΩ, which is 139.15 kΩ a unit and a length of 94.17 µm at 1.41 µm by the hand formula of doc/res_segment.md. We draw 92.65 µm. That unit is 136.90 kΩ by hand and 136.90 kΩ simulated at 27 °C, and with it ΔVBE/R0 is 0.1525 µA, 1.7 % above 0.15 µA. The script stops when the PTAT current is more than 5 % from 0.15 µA.

ngspice applies no temperature coefficient to the kit's res_xhigh_po, because the kit writes the body as an expression of its own voltage. The kit unit is flat in simulation. unit_tc in cells.spice writes the same unit as three plain resistors that carry the kit's head and body models (body tc1 = −2.47e−3/K and tc2 = 2.7e−6/K², tnom 25 °C), and the script checks it against those coefficients by hand.

| T (°C) | Kit unit (kΩ) | unit_tc (kΩ) | tc1 and tc2 by hand (kΩ) |
| --- | --- | --- | --- |
| -40 | 136.90 | 160.42 | 160.42 |
| 27 | 136.90 | 136.23 | 136.23 |
| 125 | 136.88 | 106.79 | 106.79 |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck pnp_op.sp, run folder build/sizing/pnp_op.

Note that unit_tc is 0.5 % below the kit unit at 27 °C, because the kit's tnom is 25 °C.

## The sizing core

A sizing core is the bg_ua core with the kit's PNPs and resistor units around an ideal amplifier and an ideal mirror (the core subcircuit of cells.spice). Eamp holds A at V(B), and the current that it feeds into A sets the mirror current, which is copied into B and into VREF. Each error that the spread budget needs is a parameter of the core: d1 to d3 for the three mirror outputs, vos for the amplifier offset, vq1 and vq2 for the VEB of Q1 and Q2. A resistor error is an ideal resistor in series with its string.

Every core also has a zero-current state. The sweeps start at 27 °C from nodesets on A, B and VREF and step outward by 1 °C, so each point starts from a live one. A nodeset on e2 as well sent the first point into the zero-current state, so it is left out. The script refuses a sweep in which any point has VA below 0.3 V or a PTAT current below 0.05 µA.

The current through R0 of the picked core at 27 °C is 0.1525 µA, 0.06 % from ΔVBE/R0 of the operating points. tests/hand_sizing.tcl repeats this comparison with its own runs and fails beyond 5 %.

## R1 search

The search runs one core for every R1 count from 20 to 40 (R1a = R1b), once with the kit's units as ngspice simulates them and once with unit_tc. R2 of each count is set from the operating points for VREF near 0.695 V. The box TC is (max − min) / (mean · 165 °C) over the 1 °C points from -40 to 125 °C, so R2 does not move it.

| R1 units | R2 units | VREF at 27 °C, kit (V) | TC, kit (ppm/°C) | VREF at 27 °C, tc1 (V) | TC, tc1 (ppm/°C) |
| --- | --- | --- | --- | --- | --- |
| 20 | 13 | 0.6812 | 610.2 | 0.6812 | 542.3 |
| 21 | 14 | 0.7126 | 532.4 | 0.7126 | 466.2 |
| 22 | 14 | 0.6935 | 457.8 | 0.6935 | 393.2 |
| 23 | 14 | 0.6760 | 386.2 | 0.6761 | 323.1 |
| 24 | 15 | 0.7072 | 317.4 | 0.7072 | 255.7 |
| 25 | 15 | 0.6914 | 251.2 | 0.6914 | 190.9 |
| 26 | 15 | 0.6769 | 187.5 | 0.6769 | 128.5 |
| 27 | 16 | 0.7076 | 126.2 | 0.7077 | 68.4 |
| 28 | 16 | 0.6943 | 67.8 | 0.6943 | 17.2 |
| 29 | 16 | 0.6819 | 24.5 | 0.6819 | 45.4 |
| 30 | 17 | 0.7122 | 47.5 | 0.7122 | 99.3 |
| 31 | 17 | 0.7006 | 98.1 | 0.7007 | 151.3 |
| 32 | 17 | 0.6898 | 149.5 | 0.6899 | 201.6 |
| 33 | 17 | 0.6797 | 199.1 | 0.6797 | 250.3 |
| 34 | 18 | 0.7096 | 247.1 | 0.7096 | 297.3 |
| 35 | 18 | 0.7000 | 293.6 | 0.7000 | 342.8 |
| 36 | 18 | 0.6910 | 338.6 | 0.6910 | 386.9 |
| 37 | 18 | 0.6825 | 382.2 | 0.6825 | 429.7 |
| 38 | 19 | 0.7119 | 424.5 | 0.7119 | 471.1 |
| 39 | 19 | 0.7038 | 465.5 | 0.7038 | 511.3 |
| 40 | 19 | 0.6961 | 505.2 | 0.6961 | 550.2 |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck core.sp, run folder build/sizing/core.

The pick is the count that meets 60 ppm/°C both ways with the least worse TC of the two. That is R1 = 29 units, at 24.5 ppm/°C as ngspice simulates the kit and 45.4 ppm/°C with tc1 put back. R1 = 28 misses on the kit's figure and R1 = 30 misses with tc1. When no count meets the limit both ways, the script says so and writes nothing.

The count from m = 25.6 (32 units) gives 149.5 ppm/°C. The simulated VEB slope of 2.10 mV/K alone moves the hand count to 30.7 units, and the box method wants the VREF peak inside the range rather than at 27 °C. With tc1 put back the resistor ratios stay the same, but the PNP current follows 1/R0 and lifts VEB at the hot end, so the best count moves down by about one unit.

R2 is then set for VREF nearest the middle of 0.67 to 0.72 V. With 16 units the picked core gives 0.6819 V, and 17 units would give 0.7245 V, above the window.

## Weights on VREF

The weights come from the picked core (R1 29, R2 16) at 27 °C. Each error is applied both ways (1 % for a current or a resistor, 1 mV for a voltage) in a copy of the core, and the weight is the central difference. The first estimates for n = 24 are given beside them, as sizes only for R0 and R1b.

| Error | Weight from the core | First estimate |
| --- | --- | --- |
| MP1 current, % per % | +0.369 | 0.36 |
| MP2 current, % per % | −1.369 | −1.36 |
| MP3 current, % per % | +1.000 | 1.0 |
| amplifier offset, % per mV | +0.721 | 0.75 |
| VEB of Q1, % per mV | +0.691 | |
| VEB of Q2, % per mV | −0.610 | |
| R0, % per % | −0.510 | 0.53 |
| R1a, % per % | +0.188 | |
| R1b, % per % | −0.699 | 0.75 |
| R2, % per % | +1.000 | 1.0 |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck weights.sp, run folder build/sizing/weights.

The nominal core gives VREF = 0.6819 V with a branch current of 0.3113 µA, of which 0.1525 µA is PTAT. The budget uses the weights from the core.

## Mismatch coefficients

mismatch.sp holds 40 instances of each sample, and every instance draws its own mismatch at tt_mm with seed 307. A MOS sample is one finger of the device as parts.tcl writes it, a stack of gates in series, diode-connected with its bulk on its source and fed with its share of the 0.3113 µA branch current. A second operating point with every bias current 1 % higher gives gm/Id from the same draws. The coefficient is the sample sigma times √(area).

| Device | Size | Bias (µA) | Sigma | Coefficient | Kit | gm/Id (1/V) |
| --- | --- | --- | --- | --- | --- | --- |
| res_xhigh_po unit | 1.41 by 92.65 µm | 0.1525 | 0.416 % of 136.86 kΩ | 4.75 %·µm | 4.64 %·µm | |
| pfet_01v8_lvt, MP finger | W 19.995 µm, 2 gates of L 20 µm | 0.1557 | 0.322 mV of VGS | 9.12 mV·µm | 10.89 mV·µm | 12.1 |
| pfet_01v8_lvt, pair finger | W 20 µm, 5 gates of L 10 µm | 0.0389 | 0.336 mV of VGS | 10.64 mV·µm | 10.89 mV·µm | 15.0 |
| nfet_01v8, sink finger | W 10 µm, 4 gates of L 20 µm | 0.1557 | 0.127 mV of VGS | 3.58 mV·µm | 3.356 mV·µm | 15.0 |
| pnp_05v5 unit | W3p40L3p40 | 0.1525 | 0.0708 mV of VEB | | | |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck mismatch.sp, run folder build/sizing/mismatch.

The kit column is the kit's own coefficient (sw_mm_vth0 for the MOS devices). The figures agree with the earlier studies. The pair finger's coefficient gives √2 · 10.64 / √4000 = 0.238 mV of offset for the input pair, against 0.223 mV in doc/mos_mismatch.md, and the resistor's 4.75 %·µm sits within the scatter of a 40-sample sigma (about 11 %) of the 4.64 %·µm in doc/res_segment.md.

## VREF spread budget

Each row is a sigma of VREF in % from the coefficients and weights above. An offset is referred to the input through the pair's gm/Id. The sinks (MN1, MN2) and loads (ML1, ML2) carry the core branch current and half of it, and the pair carries half of it a side. The sinks sit on Rn and the loads on Rl. A device with source degeneration R spreads by √((σVT / (I·R + Id/gm))² + (σR · I·R / (I·R + Id/gm))²) in current. The loads have the MP finger's current density, so they take its coefficient and gm/Id. A string of k units spreads by the unit's sigma over √k.

| Source | Size | Sigma of VREF (%) |
| --- | --- | --- |
| input pair, pfet_01v8_lvt | 4000 µm² a side | 0.172 |
| folding sinks, nfet_01v8, Rn 5 units | 1600 µm², I·Rn 0.213 V | 0.197 |
| cascode loads, pfet_01v8_lvt, Rl 10 units | 800 µm², I·Rl 0.213 V | 0.098 |
| MP1 to MP3 with Rs 7 units | 1600 µm², I·Rs 0.298 V | 0.238 |
| R0, 4 units | 131 µm² a unit | 0.106 |
| R1a and R1b, 29 units each | | 0.056 |
| R2, 16 units | | 0.104 |
| VEB of Q1 and Q2 | 1 and 24 units | 0.050 |
| Total, root sum of squares | | 0.402 |

Runs: `tclsh design/bg_ua/hand_sizing.tcl`, run folders build/sizing/mismatch (coefficients) and build/sizing/weights (weights).

The total of 0.402 % meets the 0.5 % limit and sits at the 0.40 % target, which we size for because a 40-sample sigma scatters by about 11 %. A first sizing without Rl gave 0.472 %, with the loads' 0.265 % the largest item, so the loads now carry a resistor string of their own, as the sinks do. The 40-sample mismatch bench on the schematic gives 0.416 % (doc/bg_ua.md). Most of the sink row comes from the mismatch of Rn rather than of the sinks. The cascodes and the tail are left out, because the cascodes' own errors are divided by their gain and the tail's error is common to both sides. The script writes no sizing.tcl when the total is over 0.5 %.

## Supply current at 125 °C

The supply budget at tt, 27 °C is 3.31 µA with the five bias outputs (1.04 µA), branch by branch as the schematic draws them, each a whole or a third of the core branch current. Every current of bg_ua is a copy of the core current, which resistors set. In the flat simulation the core branch current of the picked core goes from 0.3113 µA at 27 °C to 0.3101 µA at 125 °C. With tc1 the resistors are smaller at 125 °C, and every current scales by 1 / (1 + tc1 · (125 − 27)) = 1.319.

| Branch | 27 °C (µA) | 125 °C, kit (µA) | 125 °C, tc1 by hand (µA) |
| --- | --- | --- | --- |
| core branches A, B and VREF | 0.93 | 0.93 | 1.22 |
| amplifier tail and cascode loads | 0.62 | 0.62 | 0.81 |
| amplifier bias copies (sinks, cascodes, tail diode) | 0.52 | 0.52 | 0.68 |
| start-up sense copy | 0.10 | 0.10 | 0.13 |
| bias reference | 0.10 | 0.10 | 0.13 |
| bias outputs, sunk from the load | 1.04 | 1.04 | 1.37 |
| Total | 3.31 | 3.30 | 4.35 |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck core.sp, run folder build/sizing/core (the R1 = 29 cores).

On silicon the supply current at 125 °C would be about 4.35 µA, under the 5 µA limit, while the simulations with the kit's models show 3.32 to 3.34 µA (the static bench, doc/bg_ua.md). The tc core of the same run gives 0.4002 µA at 125 °C, 1.285 times the flat 27 °C figure, against 1.319 by hand. The hand rule leaves out tc2 (+2.7e−6/K²), so it is the higher of the two.

## Generated file

design/bg_ua/sizing.tcl has one `set KEY VALUE` line a key, after a first line that names its generator. The device sizes are constants of the script, and the script checks that each stacked gate is within the kit's 20.2 µm bins and that every half-width and sixth-width finger lands on the 5 nm grid (mp_w = 39.99 µm is a multiple of 0.03 µm for that reason).

| Key | Value | Key | Value |
| --- | --- | --- | --- |
| n_pnp | 24 | res_w, res_l | 1.41, 92.65 |
| r0_units | 4 | r1_units | 29 |
| r2_units | 16 | rs_units, rn_units, rc_units, rl_units | 7, 5, 9, 10 |
| mp_w, mp_l, mp_stack | 39.99, 40, 2 | pair_w, pair_l, pair_stack, pair_fingers | 20, 50, 5, 4 |
| tail_w, tail_l, tail_stack, tail_fingers | 10, 20, 1, 2 | load_w, load_l, load_stack, load_fingers | 10, 40, 2, 2 |
| sink_w, sink_l, sink_stack | 20, 80, 4 | casc_w, casc_l, casc_stack, casc_fingers | 5, 10, 1, 1 |
| bias_w, bias_l, bias_stack | 20, 25, 2 | cc_w, cc_l, cc_fingers | 20, 14, 4 |
| start_w, start_l, start_stack | 1, 4, 1 | | |

## Tests

tests/hand_sizing.tcl sources the script without running its flow and checks m and R2/R1 against the hand values, the other hand formulas, the pick with unequal TCs in both orders and a TC just past 60 ppm/°C, the R2 choice, the zero-current guard, and that a missing, empty, garbled or cut ngspice output each raise an error. It writes a sizing file and runs parts.tcl on it. It runs ngspice twice (pnp_op.sp and one core of 29 units) to compare the PTAT current by hand with the current through R0 of the core at 27 °C, within 5 %, and twice or half the hand value must fail. Its inputs are in tests/cases/hand_sizing/, and it takes about 10 s.
