# bg_ua

bg_ua is a current-mode bandgap reference (the Banba arrangement) with a five-output bias tree, for 1.62 to 1.98 V and -40 to 125 °C. Three matched PMOS sources feed branch A (Q1, one pnp_05v5 unit, with R1a to VSS), branch B (R0 in series with Q2, 24 units, with R1b to VSS) and the output, where R2 to VSS makes VREF. A folded-cascode amplifier holds VA at VB by driving the common gate node VG, so

VREF = R2 (ΔVBE / R0 + VEB / R1), with ΔVBE = VT ln 24.

The schematic exists, and signoff judges it against the specification: it meets every binding row except the start-up row. Its layout is not drawn yet, so bg_ua is not signed off, and every binding row of signoff/bg_ua.toml stays open on signoff/pending with the schematic's figure beside it.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | output | reference voltage, about 0.68 V, for a load of up to 2 pF |
| IB1, IB2 | output | 0.1 µA sinks |
| IB3, IB4 | output | 0.2 µA sinks |
| IB5 | output | 0.4 µA sink |

The bias outputs sink current from their load, which must hold them above about 0.3 V. The benches hold them at 0.9 V.

## Schematic

design/bg_ua/bg_ua.spice is hand-written and holds four blocks: the core, the amplifier, the start-up and the bias tree. Every resistor string and every stacked or fingered MOS unit it names comes from design/bg_ua/parts.spice, which design/bg_ua/parts.tcl generates from design/bg_ua/sizing.tcl, and sizing.tcl is in turn written by the hand-sizing script (doc/hand_sizing.md). `make bg_ua` writes both files together into build/bg_ua/bg_ua.spice, the netlist that signoff reads.

All resistors are res_xhigh_po units of 1.41 by 92.65 µm (136.9 kΩ at tt).

| Device | Block | Model | Size | Current at tt, 27 °C |
| --- | --- | --- | --- | --- |
| MP1, MP2, MP3 | core | pfet_01v8_lvt | 2 fingers of 19.995 µm, 2 gates of 20 µm (1,600 µm²), Rs of 7 units | 0.31 µA each |
| Q1, Q2 | core | pnp_05v5 W3p40L3p40 | 1 and 24 units | |
| R0, R1a, R1b, R2 | core | res_xhigh_po | 4, 29, 29 and 16 units | |
| M1, M2 | amplifier input pair | pfet_01v8_lvt | 4 fingers of 20 µm, 5 gates of 10 µm (4,000 µm² a side) | 0.13 µA each |
| MT | amplifier tail | pfet_01v8_lvt | 2 fingers of 10 by 20 µm, no degeneration | 0.26 µA |
| MN1, MN2 | folding sinks | nfet_01v8 | 2 fingers of 10 µm, 4 gates of 20 µm (1,600 µm²), Rn of 5 units | 0.31 µA each |
| MC1, MC2 | cascodes | nfet_01v8 | 5 by 10 µm | |
| ML1, ML2 | cascode loads | pfet_01v8_lvt | 2 fingers of 10 µm, 2 gates of 20 µm (800 µm²), Rl of 10 units | 0.18 µA each |
| MPA, MPC | amplifier bias copies | pfet_01v8_lvt | as MP1, and a third of it | 0.31 and 0.10 µA |
| CC | compensation, VG to VDD | pfet_01v8 | 4 fingers of 20 by 14 µm (1,120 µm² of gate) | |
| MD, MM, MS, MK, MX | start-up | pfet_01v8_lvt, nfet_01v8 | 1 by 4 µm | leakage after start |
| C1 | start-up | cap_mim_m3_1 | 22.21 by 22.21 µm (about 1 pF) | |
| MPK | start-up sense copy | pfet_01v8_lvt | a third of MP1, Rs of 21 units | 0.10 µA |
| MPB | bias reference copy | pfet_01v8_lvt | a third of MP1, Rs of 21 units | 0.10 µA |
| bias mirror | bias tree | nfet_01v8 | units of 2 fingers of 10 µm, 2 gates of 12.5 µm (500 µm²), ratios 1 1 2 2 4 | 0.10 µA a unit |

The amplifier folds the LVT input pair onto degenerated NMOS sinks, with NMOS cascodes and a PMOS mirror load. VB drives the side that the load mirror copies, so a rise of VB above VA raises VG and cuts the core current. The sinks are biased from a VG copy into a diode on Rn, and the cascodes from a third-size VG copy into a third-width cascode diode on three times Rc, which holds the folding nodes near 0.41 V, low enough for the pair to stay saturated with its inputs at 0.43 V at 125 °C. The tail has no source resistor, because the pair leaves it little headroom. It mirrors a third-width diode fed by a third-width sink copy. The loads sit on Rl, so that their threshold mismatch costs VREF 0.10 % instead of 0.27 %.

The start-up charges C1 through the diode MD at power-on, and its mirror MM turns on MS, which pulls VG low. Once the core conducts, the sense copy MPK feeds the diode MKD, and MK holds the gate of MS low. MX empties C1 when VDD falls.

## Benches

The benches are ngspice decks that signoff runs with its own models, temperature and netlist. Each is written by hand except for its block of live node values, which benches/bg_ua/live_nodes.tcl writes between two marker lines. Each loads VREF with 2 pF and holds every bias output at 0.9 V through its own ammeter.

| Bench | Deck | Analyses | Figures |
| --- | --- | --- | --- |
| static | benches/bg_ua/static.sp | op at 25 temperatures from 27 °C outward (7 °C steps hot, 6.7 °C steps cold), op at 1.62, 1.98 and 1.8 V at -40, 27 and 125 °C, ac at 1 kHz | tc_ppm, vref_v, idd_ua, line_mv_per_v, psrr_db |
| mismatch | benches/bg_ua/mismatch.sp | op at 27 °C from the live node values, one sample a run | vref_v, bias_ratio1 to bias_ratio5 |
| startup | benches/bg_ua/startup.sp | at -40, 27 and 125 °C: forced op for the live VREF, tran of a 10 µs ramp from 0 V and again after 50 µs at 0 V, tran of a 1 ms ramp | settle_us (both fast ramps), slow_settle_us |
| noise | benches/bg_ua/noise.sp | op and noise from 10 Hz to 100 kHz at -40, 27 and 125 °C | noise_uvrms |
| tc1 | benches/bg_ua/tc_with_tc1.tcl (a command) | the static bench's TC loop on the netlist with every resistor unit swapped for one with tc1 and tc2 | tc_ppm |

The core has more than one DC state, and a bench that settles on the wrong one prints plausible figures of a circuit that is not running. On the first sizing of the schematic at tt, whose amplifier held VA 0.37 mV above VB in the live state, an op from the 27 °C node values landed at -20 °C in a state with VA near 0.45 V and VREF at 0.27 V, where the PNPs are still off and that offset meets the small current difference of Q1 and Q2. The current sizing holds VA only 0.015 mV above VB at 27 °C (see VREF against the hand formula below), and that state was not looked for again, but the slow states of the start-up below show the same mechanism. On a later sizing, at ss, 125 °C and 1.62 V, an op that needed gmin stepping from slightly wrong values found VREF at 0.93 V. signoff runs ngspice in the kit's compatibility mode, and in that mode a dc temperature sweep falls back to gmin stepping at many points and jumps between these states.

The static bench therefore starts every temperature afresh, with nodesets on all 30 nodes of the core, the amplifier, the start-up and the bias reference at that temperature's and that corner's own live values. benches/bg_ua/live_nodes.tcl writes them into both decks: it starts each corner at 27 °C through the circuit's own start-up (an ngspice transient op), sweeps temperature from 27 °C outward without the compatibility mode, and fits each node to a quadratic in temperature plus a term in each of the kit's threshold shifts of pfet_01v8_lvt and nfet_01v8 (sw_vth0_...), which the corner models set. It must run again after any change of the schematic or its sizing.

Every bench refuses to print from a state that is not live: a supply current below 1 µA, VREF below 0.3 V, or VA and VB more than 5 mV apart, at any temperature or either end of the line sweep. The static_dead_core fault of signoff/bg_ua.toml cuts branch B below VB, and on that copy the bench must print no figure at any temperature. benches/bg_ua/static_guard.tcl reads the bench's log and reports where it refused, and tests/static_guard.tcl holds its cases.

The mismatch bench takes the same nodesets at 27 °C, which a sample's offset moves by a few mV. An earlier form of the bench reached each sample through the start-up instead (a 1 ms transient op from zero with the supply stepped on and C1 empty). On this schematic every one of its 40 samples started and gave a spread of 0.417 %, but the transient's last point still drifts by about 0.04 % in the bias ratios and each sample took 38 s, so the figures now come from a DC op. A supply ramp inside the transient op left one sample of 40 running for over 12 minutes.

## Results on the schematic

`signoff run signoff/bg_ua.toml` on the committed schematic gave these figures (spec/values.csv of its run folder, build/signoff/bg_ua). The TC, PSRR and line figures are the worst of the three temperatures at each corner.

| Row | Limit | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| supply_current (µA) | ≤ 5 | 3.337 | 3.335 | 3.340 | 3.330 | 3.340 |
| tc (ppm/°C) | ≤ 60 | 27.65 | 28.08 | 27.39 | 25.27 | 29.92 |
| line_regulation (mV/V) | ≤ 3 | 0.062 | 0.060 | 0.250 | 0.121 | 0.133 |
| psrr (dB) | ≥ 36 | 70.7 | 71.4 | 70.1 | 71.5 | 69.3 |
| vref_level (V) | ≤ 1 | 0.6817 | 0.6819 | 0.6814 | 0.6804 | 0.6822 |

| Row | Limit | 40 samples at tt, 27 °C |
| --- | --- | --- |
| vref_spread, sigma/mean | ≤ 0.005 | 0.00416 |
| bias_mismatch_1 to _5, sigma/mean | ≤ 0.01 | 0.00319, 0.00352, 0.00228, 0.00177, 0.00125 |

The spread budget of the hand sizing gives 0.402 %, against 0.416 % from the 40 samples. Earlier sizings with undegenerated loads (budget 0.472 %) gave 0.433 %, 0.471 % and 0.492 % on 40 samples each, which is why the loads got Rl.

The kit's resistors are flat with temperature in these simulations, because ngspice drops res_xhigh_po's tc1 (doc/hand_sizing.md). The tc1 bench puts it back: it swaps all 134 resistor units of the netlist for unit_tc of design/bg_ua/sizing/cells.spice, whose head and body carry the kit's tc1 and tc2, and runs the static bench's TC loop. The same run gave 39.9, 39.0, 40.8, 44.8 and 37.1 ppm/°C at tt, ss, ff, sf and fs, under the 60 ppm/°C limit, against 45.4 ppm/°C in the hand sizing's ideal core at R1 = 29 units. It is the stretch row tc_with_tc1 of signoff/bg_ua.project.toml until the layout exists. By hand, tc1 also raises the supply current at 125 °C to about 4.35 µA.

The line figure was checked against a second simulation at tt and 27 °C: the small-signal gain from VDD to VREF at 0.1 Hz is 9.7e-3 mV/V, against 8.0e-3 mV/V from the ops at 1.62 and 1.98 V. Both are far under the limit, which is why the static bench lists line_mv_per_v as printed in its unit (as_printed).

The static and mismatch benches also print vbe_v (V(VA), the VEB of Q1) and dvbe_v (V(VA) − V(Q2's emitter)) next to each vref_v, for a check of VREF against the hand formula. No row judges them.

## Open points

- The start-up and the loop are too slow for the startup row, and at -40 °C the start-up can fail. `signoff sim signoff/bg_ua.toml startup --schematic` gave the figures below (µs; 300 means VREF was not within 1 % of the forced op's VREF, or was dead, 300 µs after the start of a fast ramp or the end of the slow one). A run at tt and 27 °C with a maximum step of 1 µs instead of 4 µs gave 149.8 and 123.2 µs against 148.4 and 124.1 µs. Every 1 ms ramp fails: the start-up fires while the supply is still too low for the core and has let go by the time it is high enough, so the core creeps up from a few tens of nA. A copy of the tt run with CC cut to two of its four fingers gave 144.9 and 122.6 µs at 27 °C, so the compensation capacitor does not set the settling time. The input pair's gate capacitance on VA and VB is the next suspect, and it was not simulated.

| Corner | 27 °C, first and second ramp | 125 °C | -40 °C | 1 ms ramp, every temperature |
| --- | --- | --- | --- | --- |
| tt | 148.4, 124.1 | 145.8, 131.2 | 157.1, 138.7 | 300 |
| ss | 154.0, 88.4 | 152.7, 138.8 | 300, 300 | 300 |
| ff | 144.5, 131.4 | 112.5, 104.1 | 145.0, 115.8 | 300 |
| sf | 156.5, 121.6 | 155.5, 140.0 | 300, 300 | 300 |
| fs | 145.7, 132.2 | 162.7, 156.7 | 141.1, 117.9 | 300 |

- At -40 °C the start-up does not start the core when the supply steps to 1.8 V with C1 empty: at tt the transient op ends after 1 ms with VA = VB near 0.38 V and VREF at 0.21 V, creeping up by about 2.5 mV a millisecond, and a transient op of the static bench found the same at ss and sf on an earlier sizing. With a 10 µs supply ramp at tt it starts, but VREF overshoots to 1.15 V at 80 µs before it settles. This is design review case 9.1, and the startup bench must show it.
- The static bench's nodesets reach inner nodes of the amplifier and the start-up, which the extracted layout will not carry under the same names.
- The schematic has no layout, so no row is met yet.

## Noise

benches/bg_ua/noise.sp runs a noise analysis of VREF, referred to VDD, from 10 Hz to 100 kHz at 20 points a decade, with VREF loaded by 2 pF. It reaches the live state at 27, 125 and -40 °C with the static bench's nodesets and refuses to print from a dead core in the same way. The noise analysis solves its own operating point from the same nodesets. A copy of the bench that printed Q1's collector current and the drain current of a unit of M1 before and after the noise analysis found them equal at every corner and temperature, so the noise comes from the state that passed the life check. The bench prints the integrated output noise as noise_uvrms. It also writes two files for each temperature into its run folder. noise_T.txt holds the integrated contribution of every device and of each of its generators, and noise_spectrum_T.txt holds the output density in V/√Hz.

`signoff sim signoff/bg_ua.toml noise --schematic -j 2` gave these figures (build/signoff/bg_ua.sim.noise/spec). The stretch row noise (at most 100 µV) is missed at every corner.

| Corner | 27 °C (µV rms) | 125 °C (µV rms) | -40 °C (µV rms) |
| --- | --- | --- | --- |
| tt | 131.87 | 124.87 | 142.07 |
| ss | 120.13 | 115.40 | 128.72 |
| ff | 143.54 | 134.40 | 155.20 |
| sf | 181.14 | 166.03 | 195.29 |
| fs | 111.75 | 109.70 | 118.37 |

Most of it is the flicker noise of the PNPs, which makes up 113.6 µV of the 131.9 µV at tt, 27 °C (74 % of the noise power). Summed over the units of each schematic device, the largest contributors there are:

| Device | Units | Contribution (µV rms) | Share of the noise power |
| --- | --- | --- | --- |
| Q1 | 1 | 96.2 | 53 % |
| Q2 | 24 | 64.7 | 24 % |
| M1 | 20 | 33.8 | 7 % |

The log ranks ngspice's own devices, which are single units, so at tt, 27 °C it names Q1 (96.2 µV) and the two fingers of the tail's diode MPT (15.2 µV each), while Q2 only shows up as 24 units of 13.2 µV. ngspice cannot loop over the vectors of a plot, so the bench ranks the printed plot with grep and sort through ngspice's shell command. The corners move the PNP's current gain, and the spread between them follows Q1's base current (20.7 nA at sf, 10.7 nA at tt and 6.7 nA at fs, at 27 °C), whose flicker noise grows as Ib^0.65 in amplitude.

We checked the tt, 27 °C figure in two ways.

- Integrating the 81 points of noise_spectrum_27.txt (tt run folder) with the trapezoid rule gives 132.08 µV, against 131.87 µV from ngspice. The trapezoid rule reads a 1/f density about 0.2 % high at this spacing.
- Q1's flicker noise was estimated by hand. The kit's model gives a base current density of KF·Ib^AF/f with KF = 4.94e-11 and AF = 1.302, which for Ib = 10.68 nA is 1.44e-11 A/√Hz at 10 Hz. This current flows into VA. Because the loop holds VA at VB, VREF moves by R2·gB/(gA - gB) = 0.809 MΩ per unit of that current, where gA is 1/R1 plus Q1's emitter conductance (5.82 µS) and gB is 1/R1 plus the conductance of R0 in series with Q2 (1/720.7 kΩ). That gives 11.65 µV/√Hz at 10 Hz, and ngspice's own density for Q1's flicker generator at 10 Hz is 11.63 µV/√Hz. Integrated over the band with this flat gain, the estimate is 111.8 µV, against ngspice's 94.7 µV for the same generator, because the loop's gain falls above a few kHz (at 10 kHz the simulated density is 0.62 of the flat estimate).

## VREF against the hand formula

Because every resistor is made of equal res_xhigh_po units, the hand formula only needs the drawn counts of design/bg_ua/sizing.tcl (R0 of 4, R1 of 29 and R2 of 16 units):

VREF = (16/4) ΔVBE + (16/29) VEB.

benches/bg_ua/vref_check.tcl puts the vbe_v and dvbe_v of every live point of the static and mismatch benches into this formula, with the counts read from sizing.tcl, and compares the result with the vref_v printed beside them. It reads the logs of a signoff run folder (build/signoff/bg_ua by default):

```
tclsh benches/bg_ua/vref_check.tcl ?RUN_FOLDER?
```

It prints the worst relative error (VREF − hand) / hand of each run and the worst of all, and exits 1 when that is over 1.5 % in magnitude. A point where the bench refused is reported and left out. A missing folder, a log that can't be read, a figure that is not a number, a cut-off triple, or a static log without an outcome at each of its three temperatures makes it exit 2. Logs of other benches (startup) are skipped, because they print no vbe_v. tests/vref_check.tcl holds its cases.

The formula reads VEB at VA, while R0 and R1b sit at VB, so an amplifier offset enters both of its terms. MP1, R1a and the VEB of the PNPs only move VA and Q2's emitter, which the check reads, so they drop out. The error of a mismatch sample then has the following sigma, from the coefficients and the budget of doc/hand_sizing.md. The offset is the root sum of squares of the pair, sink and load rows, each divided by the offset weight of 0.721 % per mV, and the sigma of one MP device is the MP row over the root sum of squares of its three weights.

| Source | Sigma | Weight on the error | Sigma of the error (%) |
| --- | --- | --- | --- |
| amplifier offset | 0.387 mV | −0.668 % per mV, (16/4 + 16/29) / VREF | 0.259 |
| MP2 and MP3 | 0.137 % each | −1 and +1 | 0.194 |
| R0, 4 units | 0.208 % | −0.49 | 0.102 |
| R1b, 29 units | 0.077 % | −0.51 | 0.039 |
| R2, 16 units | 0.104 % | +1 | 0.104 |
| Total, root sum of squares | | | 0.357 |

The bound of 1.5 % is four times that sigma, rounded up. A count of R1 one unit off (28 or 30 drawn against 29 in sizing.tcl) still shows as 1.7 to 2.1 % at 27 and -40 °C, where the corners without mismatch sit under 0.03 %.

`tclsh benches/bg_ua/vref_check.tcl` on the run folder of `signoff run signoff/bg_ua.toml` (build/signoff/bg_ua) gave a worst error of +0.950 % at sample 19 of the mismatch bench (spec/mismatch/tt_sample_19), within the bound. The 40 samples have a mean error of −0.004 % and a sigma of 0.388 %, against 0.357 % from the table. The static bench's worst is −0.094 % at fs and 125 °C.

| Corner | 27 °C (%) | 125 °C (%) | -40 °C (%) |
| --- | --- | --- | --- |
| tt | −0.018 | −0.077 | +0.026 |
| ss | −0.018 | −0.077 | +0.026 |
| ff | −0.017 | −0.079 | +0.026 |
| sf | −0.020 | −0.075 | +0.026 |
| fs | −0.017 | −0.094 | +0.026 |

Most of the static error is the mirror. A copy of the tt static deck with 0 V sources in the core branches splits the −0.077 % at 125 °C into −0.063 % from MP3 carrying less current than MP2, −0.013 % from VA sitting 0.019 mV above VB, and about −0.001 % from the resistor units, whose values differ by up to 0.014 % between the strings. At 27 °C the same copy gave VA 0.015 mV above VB.
