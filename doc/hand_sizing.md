# bg_ua hand sizing

The core of bg_ua is a current-mode bandgap. Q1 (one pnp_05v5 unit) with R1a and Q2 (24 units) behind R0 with R1b carry equal mirror currents, the amplifier holds VA at VB, and the output current into R2 makes

VREF = R2 (ΔVBE / R0 + VEB / R1), with ΔVBE = VT ln 24.

The hand sizing sets the counts of res_xhigh_po units in R0, R1 and R2 and checks the device sizes of the core and amplifier against the VREF spread budget. It is one Tcl script, run from the project root:

```
tclsh design/bg_ua/hand_sizing.tcl ?-out DIR?
```

The script runs four short ngspice decks of design/bg_ua/sizing/, one at a time and each in its own folder under DIR (default build/sizing), prints every table below and writes design/bg_ua/sizing.tcl. That file is generated, and design/bg_ua/parts.tcl reads it to write the resistor strings and MOS units of the schematic. All figures here, except the comparison runs and the live operating point of the spread budget section, come from one run of that command with ngspice-45 and the combined models at tt (tt_mm for the mismatch run). The run takes about 40 s on one core, and two runs give the same output digit for digit because every deck has a fixed seed.

| Deck | Holds | Run folder |
| --- | --- | --- |
| pnp_op.sp | Q1, Q2 and one resistor unit at 0.15 µA, swept from -40 to 125 °C | build/sizing/pnp_op |
| core.sp | the sizing cores of every R1 count, both ways, swept from 27 °C outward | build/sizing/core |
| weights.sp | the picked core and copies of it with one error each, at 27 °C | build/sizing/weights |
| mismatch.sp | 40 samples each of six devices at tt_mm, 27 °C | build/sizing/mismatch |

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

R0 is four units, so one unit sets the PTAT current. For exactly 0.15 µA, R0 would be 83.49 mV / 0.15 µA = 556.6 kΩ, which is 139.15 kΩ a unit and a length of 94.17 µm at 1.41 µm by the hand formula of the resistor segment study. We draw 92.65 µm. That unit is 136.90 kΩ by hand and 136.90 kΩ simulated at 27 °C, and with it ΔVBE/R0 is 0.1525 µA, 1.7 % above 0.15 µA. The script stops when the PTAT current is more than 5 % from 0.15 µA.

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
| res_xhigh_po unit | 1.41 by 92.65 µm | 0.1525 | 0.425 % of 136.89 kΩ | 4.86 %·µm | 4.64 %·µm | |
| pfet_01v8_lvt, MP finger | W 19.995 µm, 2 gates of L 20 µm | 0.1557 | 0.322 mV of VGS | 9.12 mV·µm | 10.89 mV·µm | 12.1 |
| pfet_01v8_lvt, pair finger | W 20 µm, 5 gates of L 10 µm | 0.0486 | 0.335 mV of VGS | 10.60 mV·µm | 10.89 mV·µm | 14.4 |
| nfet_01v8, sink finger | W 5 µm, 2 gates of L 10 µm | 0.1557 | 0.305 mV of VGS | 3.05 mV·µm | 3.356 mV·µm | 18.1 |
| pfet_01v8_lvt, load finger | W 5 µm, 1 gate of L 10 µm | 0.0584 | 1.320 mV of VGS | 9.33 mV·µm | 10.89 mV·µm | 15.4 |
| pnp_05v5 unit | W3p40L3p40 | 0.1525 | 0.0671 mV of VEB | | | |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck mismatch.sp, run folder build/sizing/mismatch.

The kit column is the kit's own coefficient (sw_mm_vth0 for the MOS devices). The figures agree with the earlier studies. The pair finger's coefficient gives √2 · 10.60 / √4000 = 0.237 mV of offset for the input pair, against 0.223 mV in the MOS mismatch study, and the resistor's 4.86 %·µm is 4.7 % above the 4.64 %·µm of the resistor segment study, within the scatter of a 40-sample sigma (about 11 %).

The load finger has a group of its own. It runs at 0.375 of the MP finger's current per W/L (0.058 µA at W/L = 0.5, against 0.156 µA at the same W/L), and its gm/Id of 15.4 against 12.1 puts it deeper in weak inversion than the MP finger, so the MP finger's figures would not be a fair stand-in. Note that adding the group moved the draws of the others. With the same sizes and without the load group, the first resistor sample differs by 0.04 %, so the resistor and PNP rows differ from the previous run (4.75 %·µm and 0.0708 mV) by draw scatter, not by any change of those devices.

## VREF spread budget

Each row is a sigma of VREF in % from the coefficients and weights above. An offset is referred to the input through the pair's gm/Id. The sinks (MN1, MN2) copy the core branch current, and each load (ML1, ML2) carries what the pair leaves in its sink. By the device ratio of the tail to its diode the tail would carry 1.5 times the branch current, but the short tail devices sit at a lower VSD than the diode. At the live operating point at tt, 27 °C each side of the pair carries 0.194 µA against 0.311 µA in the core branch, so the tail runs at 1.25 times the branch current. The script therefore gives each side of the pair 0.625 of the branch current and each load the remaining 0.375. The sinks sit on Rn and the loads on Rl. A device with source degeneration R spreads by √((σVT / (I·R + Id/gm))² + (σR · I·R / (I·R + Id/gm))²) in current. A string of k units spreads by the unit's sigma over √k.

The live figures come from a scratch copy of the tt start deck that `tclsh benches/bg_ua/live_nodes.tcl` writes (build/live_nodes/start_tt.sp, ngspice at tt, 27 °C, through the circuit's own start-up), changed to print the node voltages. The currents are the voltages across Rn, Rl and R2 over their units: 0.310 µA in MN1, 0.116 µA in ML1 and 0.311 µA in R2.

| Source | Size | Sigma of VREF (%) |
| --- | --- | --- |
| input pair, pfet_01v8_lvt | 4000 µm² a side | 0.171 |
| folding sinks, nfet_01v8, Rn 5 units | 200 µm², I·Rn 0.213 V | 0.193 |
| cascode loads, pfet_01v8_lvt, Rl 10 units | 100 µm², I·Rl 0.160 V | 0.181 |
| MP1 to MP3 with Rs 7 units | 1600 µm², I·Rs 0.298 V | 0.242 |
| R0, 4 units | 131 µm² a unit | 0.108 |
| R1a and R1b, 29 units each | | 0.057 |
| R2, 16 units | | 0.106 |
| VEB of Q1 and Q2 | 1 and 24 units | 0.047 |
| Total, root sum of squares | | 0.432 |

Runs: `tclsh design/bg_ua/hand_sizing.tcl`, run folders build/sizing/mismatch (coefficients) and build/sizing/weights (weights).

The total of 0.432 % meets the 0.5 % limit and misses the 0.40 % target by 0.032 %. We size for the target because a 40-sample sigma scatters by about 11 %. MP1 to MP3 give the largest row, and the sinks and loads now come next, ahead of the input pair. The smaller pair current refers a sink error to the input 1.6 times rather than 1.33 times as with the earlier 0.75 share, and a load error 0.6 times rather than 0.33 times. Most of the sink row comes from the mismatch of Rn rather than of the sinks (0.151 % against 0.080 % of sink current by the formula above), while the load row is mostly the loads' own threshold mismatch (0.41 % against 0.10 % of load current), because 0.160 V across Rl degenerates them only about 3.5 times. A first sizing without Rl, with the sizes and shares of that time, gave 0.472 %, which is why the loads carry a resistor string of their own, as the sinks do. The cascodes and the tail are left out, because the cascodes' own errors are divided by their gain and the tail's error is common to both sides. The script writes no sizing.tcl when the total is over 0.5 %.

### Why the sinks and loads are small

The sinks went from two fingers of W10 with four L20 gates (1,600 µm²) to two fingers of W5 with two L10 gates (200 µm²), and the loads from 800 µm² to two W5/L10 fingers (100 µm²). Both bias themselves: vbn, the gate node of MNB, MN1, MN2 and the sink copy MNT, is charged by nothing but MPA's copy of the core current, and the loads' gate node only through the load diode. At start-up these nodes have to come up before the amplifier can act. We ran an ac analysis of the four units on vbn on their own (ngspice at tt, 27 °C, vbn held from 0 to 0.8 V in 0.1 V steps, in a scratch deck that is not kept). With the old sinks vbn holds 11 to 19 pF, which takes about 12 pC, or about 39 µs at 0.31 µA, to reach its live 0.88 V. With the new sinks it holds 1.3 to 2.2 pF, and 1.4 pC, about 4.5 µs, brings it to 0.85 V.

The smaller devices cost spread. With the old sink and load sizes and the current shares of 0.625 and 0.375, the budget gives 0.166 % for the sinks, 0.071 % for the loads and a total of 0.385 %, under the target. The new sizes raise these to 0.193 %, 0.181 % and 0.432 %. That run sourced the script in a scratch tclsh, replaced sink_w, sink_l and sink_stack with 20, 80 and 4 and load_w, load_l and load_stack with 10, 40 and 2, and ran pnp_op.sp, weights.sp, mismatch.sp and the budget into a scratch folder. Its other rows differ from the table above by up to 0.005 %, because every group's mismatch draws depend on the sizes in the deck.

## Supply current at 125 °C

The supply budget at tt, 27 °C is 3.21 µA with the five bias outputs (1.04 µA). It is counted branch by branch from the schematic, in steps of the core branch current I of 0.31 µA. On the VDD side the amplifier draws 2.0 I through the tail MT (1.25 I at the live operating point) and the two loads (0.375 I each), and its bias copies draw 1.67 I through MPA (I), MPC (I/3) and the tail diode MPT (I/3). The start-up switches its copy of the core current off once the core runs, so after start it draws leakage only, which the budget counts as 0. Every current of bg_ua is a copy of the core current, which resistors set. In the flat simulation the core branch current of the picked core goes from 0.3113 µA at 27 °C to 0.3101 µA at 125 °C. With tc1 the resistors are smaller at 125 °C, and every current scales by 1 / (1 + tc1 · (125 − 27)) = 1.319.

| Branch | 27 °C (µA) | 125 °C, kit (µA) | 125 °C, tc1 by hand (µA) |
| --- | --- | --- | --- |
| core branches A, B and VREF | 0.93 | 0.93 | 1.22 |
| amplifier tail and cascode loads | 0.62 | 0.62 | 0.81 |
| amplifier bias copies (sinks, cascodes, tail diode) | 0.52 | 0.52 | 0.68 |
| start-up after start (leakage only) | 0.00 | 0.00 | 0.00 |
| bias reference | 0.10 | 0.10 | 0.13 |
| bias outputs, sunk from the load | 1.04 | 1.04 | 1.37 |
| Total | 3.21 | 3.20 | 4.22 |

Run: `tclsh design/bg_ua/hand_sizing.tcl`, deck core.sp, run folder build/sizing/core (the R1 = 29 cores).

On silicon the supply current at 125 °C would be about 4.22 µA, under the 5 µA limit. `signoff run signoff/bg_ua.toml` on the schematic of this sizing gave 3.215 to 3.238 µA over the corners and temperatures at typical resistors (bg_ua design document, Results on the schematic), against 3.21 µA in the budget. The tc core of the same run gives 0.4002 µA at 125 °C, 1.285 times the flat 27 °C figure, against 1.319 by hand. The hand rule leaves out tc2 (+2.7e−6/K²), so it is the higher of the two.

## Generated file

design/bg_ua/sizing.tcl has one `set KEY VALUE` line a key, after a first line that names its generator. The device sizes are constants of the script. Before the search and again with the picked counts, the script checks that every key other than r1_units and r2_units is a positive number, that each stacked gate is within the kit's 20.2 µm bins, that every half-width and sixth-width finger lands on the 5 nm grid (mp_w = 39.99 µm is a multiple of 0.03 µm for that reason) and that the tap of R1a is fewer units than R1.

| Key | Value | Key | Value |
| --- | --- | --- | --- |
| n_pnp | 24 | res_w, res_l | 1.41, 92.65 |
| r0_units | 4 | r1_units, r1_tap_units | 29, 4 |
| r2_units | 16 | rs_units, rn_units, rc_units, rl_units | 7, 5, 9, 10 |
| rx_units, rx_parallel | 3, 4 | floor_units | 16 |
| mp_w, mp_l, mp_stack | 39.99, 40, 2 | pair_w, pair_l, pair_stack, pair_fingers | 20, 50, 5, 4 |
| tail_w, tail_l, tail_stack, tail_fingers | 3, 2, 1, 3 | tail_diode_fingers | 2 |
| load_w, load_l, load_stack, load_fingers | 5, 10, 1, 2 | sink_w, sink_l, sink_stack | 10, 20, 2 |
| casc_w, casc_l, casc_stack, casc_fingers | 5, 10, 1, 1 | bias_w, bias_l, bias_stack | 20, 25, 2 |

parts.tcl turns these into the units of the schematic. R1a is drawn as bg_r1_top (r1_units − r1_tap_units units, VA to VAT) on bg_r1_tap (r1_tap_units units, VAT to VSS), and R1b stays one bg_r1 string. bg_rx is rx_units units in series with one segment of rx_parallel units in parallel, 3.25 units in all, and bg_rfloor is floor_units units. The tail diode bg_tail_diode has tail_diode_fingers fingers of a third of tail_w, so by device ratio the tail would run at (3 · 3) / (2 · 1) = 4.5 times the current of its diode, which is fed a third of the core branch current. It runs at less than that, as the spread budget section shows.

## Tests

tests/hand_sizing.tcl sources the script without running its flow and checks m and R2/R1 against the hand values, the other hand formulas, the pick with unequal TCs in both orders and a TC just past 60 ppm/°C, the R2 choice, the zero-current guard, and that a missing, empty, garbled or cut ngspice output each raise an error. The size checks must refuse a gate of 20.205 µm, a finger off the grid, and a tap of R1a of 29 or 30 units with R1 at 29, or a tap that is missing, 0 or not a number. The test writes a sizing file and runs parts.tcl on it, and parts.tcl must refuse a sizing with a tap as long as R1, without floor_units, or with rx_parallel at 0. It runs ngspice three times. The first two runs (pnp_op.sp and one core of 29 units) compare the PTAT current by hand with the current through R0 of the core at 27 °C, within 5 %, and twice or half the hand value must fail. The third measures bg_rx, bg_r1_top, bg_r1_tap and bg_rfloor of the generated parts against bg_r0 at tt, 27 °C, and each must be within 0.5 % of its unit count (3.25, 25, 4 and 16). Its inputs are in tests/cases/hand_sizing/, and it takes about 11 s.
