# bg_ua

bg_ua is a current-mode bandgap reference (the Banba arrangement) with a five-output bias tree, for 1.62 to 1.98 V and -40 to 125 °C. Three matched PMOS sources feed branch A (Q1, one pnp_05v5 unit, with R1a to VSS), branch B (R0 in series with Q2, 24 units, with R1b to VSS) and the output, where R2 to VSS makes VREF. A folded-cascode amplifier holds VA at VB by driving the common gate node VG, so

VREF = R2 (ΔVBE / R0 + VEB / R1), with ΔVBE = VT ln 24.

The schematic exists, and signoff judges it against the specification: it meets every binding row but the start-up row, which fails after a supply dip or a short interruption (Open points). Its layout is not drawn yet, so bg_ua is not signed off, and every binding row of signoff/bg_ua.toml stays open on signoff/pending with the schematic's figure beside it.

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
| R0, R1a, R1b, R2 | core | res_xhigh_po | 4, 29 (25 above the tap VAT and 4 below it), 29 and 16 units | |
| M1, M2 | amplifier input pair | pfet_01v8_lvt, body on VDD | 4 fingers of 20 µm, 5 gates of 10 µm (4,000 µm² a side) | 0.23 µA each |
| RX, SWR | in series with M2's gate, and its short | res_xhigh_po, nfet_01v8 | 3.25 units (3 in series and 4 in parallel), 1 by 0.5 µm | |
| MT | amplifier tail | pfet_01v8_lvt | 3 fingers of 3 by 2 µm, no degeneration | 0.47 µA |
| MPT | tail diode | pfet_01v8_lvt | 2 fingers of 1 by 2 µm | 0.10 µA |
| MN1, MN2 | folding sinks | nfet_01v8 | 2 fingers of 5 µm, 2 gates of 10 µm (200 µm²), Rn of 5 units | 0.31 µA each |
| MC1, MC2 | cascodes | nfet_01v8 | 5 by 10 µm | 0.08 µA each |
| ML1, ML2 | cascode loads | pfet_01v8_lvt | 2 fingers of 5 by 10 µm (100 µm²), Rl of 10 units | 0.08 µA each |
| MPA, MPC | amplifier bias copies | pfet_01v8_lvt | as MP1, and a third of it | 0.31 and 0.10 µA |
| C1 | start-up window | cap_mim_m3_1 | 12 by 12 µm (about 0.3 pF) | |
| KS, MPK, RF | start-up core copy | pfet_01v8, pfet_01v8_lvt, res_xhigh_po | KS 1 by 0.5 µm, MPK a third of MP1 with Rs of 21 units, RF 16 units | 0.10 µA in the window |
| SW | comparator tail | pfet_01v8 | 2 gates of 0.42 by 20 µm | in the window only |
| SA, SB | comparator inputs | pfet_01v8_lvt | 8 by 4 µm, 1 and 9 units | |
| LA, LB, SD | comparator mirror and output diode | nfet_01v8_lvt | 2 by 4 µm | |
| SR | output hold after the window | nfet_01v8 | 2 gates of 0.42 by 10 µm | |
| MS, MQ | kick on VG, window hold on c | nfet_01v8_lvt | 2 by 4 µm, 8 and 1 units | |
| CH | window charge | pfet_01v8_lvt | 6 gates of 0.42 by 20 µm | a few nA |
| INP, INN | inverter, cn = not c | pfet_01v8_lvt, nfet_01v8 | 0.42 by 1 µm, 0.42 by 8 µm | |
| MPB | bias reference copy | pfet_01v8_lvt | a third of MP1, Rs of 21 units | 0.10 µA |
| bias mirror | bias tree | nfet_01v8 | units of 2 fingers of 10 µm, 2 gates of 12.5 µm (500 µm²), ratios 1 1 2 2 4 | 0.10 µA a unit |

The amplifier folds the LVT input pair onto degenerated NMOS sinks, with NMOS cascodes and a PMOS mirror load. VB drives the side that the load mirror copies, so a rise of VB above VA raises VG and cuts the core current. The sinks are biased from a VG copy into a diode on Rn, and the cascodes from a third-size VG copy into a third-width cascode diode on three times Rc, which holds the folding nodes near 0.41 V, low enough for the pair to stay saturated with its inputs at 0.43 V at 125 °C. The tail has no source resistor, because the pair leaves it little headroom. It mirrors a two-finger diode fed by a third-width sink copy and runs at 1.5 times the branch current, so each folding branch keeps a quarter of it. The sinks and loads are small (200 and 100 µm²) because their self-biased gate nodes must charge within the start-up, and they cost 0.167 and 0.138 % of VREF spread (doc/hand_sizing.md). There is no compensation capacitor. The VG node, which carries the gates of every mirror and copy, is the dominant pole.

The pair's body sits on VDD. With the body on the tail, the pair's source-gate voltage has to be built up after the PNPs turn on, and the charge that takes (about 9 pC) flows into VA and VB, whose impedances differ (about 165 kΩ and 610 kΩ at 27 °C). The loop reads the difference as an error, and VREF dipped for about 20 µs during start-up. With the body on VDD the gate-to-body capacitance (about 4.7 pF a side) couples the supply into VA and VB instead, and through the same unequal impedances it set PSRR at 22 dB. RX in series with M2's gate makes up the difference, Z_B − Z_A. Both impedances are the PNPs' emitter resistance VT/I in parallel with resistor strings, and because the core current is PTAT, VT/I is R0/ln 24 at every temperature, so a fixed count of units (3.25) matches them over temperature and process. SWR shorts RX while the start-up window is open, because RX and the gate capacitance would slow the pair there. The charge, impedance, capacitance and PSRR figures of this paragraph come from ngspice probes at tt and 27 °C made during the redesign, which are not kept in the tree.

The start-up holds a window open while C1's node c is low. In the window, KS feeds a third-size VG copy (MPK) into RF, so vc is a copy of the core current, and a comparator compares vc with VAT, the tap four units above VSS on R1a. Its inputs are one SA unit on VAT against nine SB units on vc, so it trips at vc = VAT + n·VT·ln 9. While vc is below that level the comparator's output db is high, the kick MS pulls VG down and MQ holds c low. Once the core current is above that floor (0.82 to 0.92 of its final value over the corners and temperatures, in a dc sweep of VG with the amplifier removed, a probe that is not kept), db falls, the loop finishes the start and CH, a six-gate VG copy, charges c. When c is high, KS, the comparator's tail SW and the kick are off, SR holds db low, and cn (c through the inverter INP, INN) opens SWR. After start the block carries leakage only. At 0 V of supply nothing empties c below about a diode drop, so after 50 µs at 0 V a second ramp finds it at 0.14 to 0.34 V, and the start-up works from there because the comparator's tail is on for c well below VDD minus its threshold. A shorter interruption or a dip leaves c higher, and the core then stays dead (Open points). Every device's body sits on its rail.

## Benches

The benches are ngspice decks that signoff runs with its own models, temperature and netlist. Each is written by hand except for its block of live node values, which benches/bg_ua/live_nodes.tcl writes between two marker lines. Each loads VREF with 2 pF and holds every bias output at 0.9 V through its own ammeter.

| Bench | Deck | Analyses | Figures |
| --- | --- | --- | --- |
| static | benches/bg_ua/static.sp | op at 25 temperatures from 27 °C outward (7 °C steps hot, 6.7 °C steps cold), op at 1.62, 1.98 and 1.8 V at -40, 27 and 125 °C, ac at 1 kHz | tc_ppm, vref_v, idd_ua, line_mv_per_v, psrr_db |
| mismatch | benches/bg_ua/mismatch.sp | op at 27 °C from the live node values, one sample a run | vref_v, bias_ratio1 to bias_ratio5 |
| startup | benches/bg_ua/startup.sp | at -40, 27 and 125 °C: forced op for the live VREF, tran of a 10 µs ramp from 0 V and again after 50 µs at 0 V (1 µs steps), tran of a 1 ms ramp | settle_us, release_error_pct (both fast ramps), c1_start_v (second ramp), startup_idle_na, slow_settle_us |
| loop | benches/bg_ua/loop.tcl (a command) | ac of the loop gain at VG by double injection, at -40, 27 and 125 °C | ugf_khz, pm_deg |
| noise | benches/bg_ua/noise.sp | op and noise from 10 Hz to 100 kHz at -40, 27 and 125 °C | noise_uvrms |
| tc1 | benches/bg_ua/tc_with_tc1.tcl (a command) | the static bench's TC loop on the netlist with every resistor unit swapped for one with tc1 and tc2 | tc_ppm |

The core has more than one DC state, and a bench that settles on the wrong one prints plausible figures of a circuit that is not running. On the first sizing of the schematic at tt, whose amplifier held VA 0.37 mV above VB in the live state, an op from the 27 °C node values landed at -20 °C in a state with VA near 0.45 V and VREF at 0.27 V, where the PNPs are still off and that offset meets the small current difference of Q1 and Q2. The current sizing holds VA only 0.015 mV above VB at 27 °C (see VREF against the hand formula below), and that state was not looked for again, but the slow states of the start-up below show the same mechanism. On a later sizing, at ss, 125 °C and 1.62 V, an op that needed gmin stepping from slightly wrong values found VREF at 0.93 V. signoff runs ngspice in the kit's compatibility mode, and in that mode a dc temperature sweep falls back to gmin stepping at many points and jumps between these states.

The static bench therefore starts every temperature afresh, with nodesets on all 36 nodes of the core, the amplifier, the start-up and the bias reference at that temperature's and that corner's own live values. benches/bg_ua/live_nodes.tcl writes them into both decks: it starts each corner at 27 °C through the circuit's own start-up (an ngspice transient op), sweeps temperature from 27 °C outward without the compatibility mode, and fits each node to a quadratic in temperature plus a term in each of the kit's threshold shifts of pfet_01v8_lvt and nfet_01v8 (sw_vth0_...), which the corner models set. It must run again after any change of the schematic or its sizing.

Every bench refuses to print from a state that is not live: a supply current below 1 µA, VREF below 0.55 V, or VA and VB more than 5 mV apart, at any temperature or either end of the line sweep.

The floor on VREF is there for a state that the other two conditions let through. When the PNPs barely conduct, the core current flows through R1a and R1b alone. Both branches are then plain resistors to VSS, so VA equals VB at any current and the amplifier can hold the core there. VREF is (16/29) VA in such a state, and VA stays under the VEB that Q1 has at the live current (at most 0.762 V, at -40 °C, in the static run below), so VREF stays under about 0.42 V. A dc sweep of VG on bg_ua_core alone (ngspice at tt with the kit's compatibility mode, no amplifier, VG from 1.8 V down in 0.5 mV steps) found VA within 0.1 mV of VB up to VREF = 0.267 V at -40 °C and 0.159 V at 27 °C. Within 5 mV it reached 0.334 V at -40 °C, above the 0.3 V floor that the benches used before. On the live side, `signoff sim signoff/bg_ua.toml static --schematic` printed VREF from 0.6775 to 0.6822 V over the five corners, and 3 sigma of the spread that `signoff sim signoff/bg_ua.toml mismatch --schematic` gave (0.416 % on 40 samples) is 1.25 %, which brings the lowest live VREF to about 0.67 V. A floor of 0.55 V leaves about 0.1 V to either side. We set no ceiling, because a high VREF comes from a fault that the figures must show. With R0 cut from 4 to 2 units, for example, the hand formula below gives about 1.0 V, and the tc row must fail it.

Each bench marks its life check with the comment lines `* life check` and `* end of life check`. tests/life_check.tcl runs the lines between them from every bench in ngspice, with ideal sources in place of bg_ua, and expects a refusal 1 mV under the floor, 5.1 mV of offset either way and 0.99 µA, and no refusal 1 mV over the floor, at 4.9 mV and at 1.01 µA.

The static_dead_core fault of signoff/bg_ua.toml cuts branch B below VB, and on that copy the bench must print no figure at any temperature. benches/bg_ua/static_guard.tcl reads the bench's log and reports where it refused, and tests/static_guard.tcl holds its cases.

The mismatch bench takes the same nodesets at 27 °C, which a sample's offset moves by a few mV. An earlier form of the bench reached each sample through the start-up instead (a 1 ms transient op from zero with the supply stepped on and C1 empty). On this schematic every one of its 40 samples started and gave a spread of 0.417 %, but the transient's last point still drifts by about 0.04 % in the bias ratios and each sample took 38 s, so the figures now come from a DC op. A supply ramp inside the transient op left one sample of 40 running for over 12 minutes.

## Results on the schematic

`signoff run signoff/bg_ua.toml` on the schematic of this change gave these figures (spec/values.csv of its run folder, build/signoff/bg_ua). The TC, PSRR and line figures are the worst of the three temperatures at each corner.

| Row | Limit | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| supply_current (µA) | ≤ 5 | 3.232 | 3.229 | 3.234 | 3.226 | 3.238 |
| tc (ppm/°C) | ≤ 60 | 24.82 | 26.52 | 23.07 | 18.23 | 35.03 |
| tc_with_tc1 (ppm/°C) | ≤ 60 | 40.46 | 39.58 | 43.10 | 50.00 | 33.46 |
| line_regulation (mV/V) | ≤ 3 | 0.113 | 0.102 | 0.130 | 0.125 | 0.082 |
| psrr (dB) | ≥ 36 | 64.6 | 65.4 | 64.1 | 66.1 | 63.8 |
| vref_level (V) | ≤ 1 | 0.6814 | 0.6817 | 0.6812 | 0.6801 | 0.6819 |
| phase_margin (°) | ≥ 45 | 64.9 | 63.6 | 66.3 | 63.1 | 66.6 |
| startup, worst settle_us (µs) | ≤ 100 | 77.7 | 86.5 | 73.7 | 86.0 | 80.5 |
| startup_release (%) | -20 to 20 | -1.8 to 7.8 | -9.7 to 1.2 | 4.8 to 14.7 | -12.4 to 1.0 | 6.4 to 15.6 |
| startup_slow (µs), stretch | ≤ 100 | 0 | 0 | 0 | 0 | 0 |
| startup_idle (nA), stretch | ≤ 30 | 1.17 | 0.13 | 9.10 | 0.12 | 22.50 |

| Row | Limit | 40 samples at tt, 27 °C |
| --- | --- | --- |
| vref_spread, sigma/mean | ≤ 0.005 | 0.00439 |
| bias_mismatch_1 to _5, sigma/mean | ≤ 0.01 | 0.00209, 0.00282, 0.00205, 0.00189, 0.00106 |

The start-up in detail, from the startup bench of the same run: settle_us of the first and second fast ramp, the core current's error at the release of each, and C1's voltage at the start of the second ramp. The 1 ms ramp settled before its end (0 µs) everywhere.

| Corner | Temperature (°C) | settle_us (µs) | release error (%) | c1_start_v (V) | startup_idle_na (nA) |
| --- | --- | --- | --- | --- | --- |
| tt | 27 | 48.3, 58.8 | +4.2, +2.7 | 0.310 | 0.008 |
| tt | 125 | 29.2, 77.7 | +1.2, -1.8 | 0.234 | 1.17 |
| tt | -40 | 46.9, 48.5 | +7.8, +7.4 | 0.251 | 0.002 |
| ss | 27 | 32.6, 63.0 | -2.2, -4.7 | 0.329 | 0.002 |
| ss | 125 | 85.7, 86.5 | -5.6, -9.7 | 0.296 | 0.13 |
| ss | -40 | 49.4, 51.9 | +1.2, +0.2 | 0.272 | 0.002 |
| ff | 27 | 50.2, 57.2 | +10.5, +10.3 | 0.268 | 0.13 |
| ff | 125 | 69.4, 73.7 | +8.7, +4.8 | 0.167 | 9.10 |
| ff | -40 | 61.5, 47.3 | +14.7, +10.4 | 0.243 | 0.003 |
| sf | 27 | 48.9, 71.4 | -2.4, -9.6 | 0.341 | 0.003 |
| sf | 125 | 53.1, 86.0 | -4.2, -12.4 | 0.326 | 0.12 |
| sf | -40 | 48.7, 43.8 | +1.0, -2.0 | 0.295 | 0.002 |
| fs | 27 | 54.1, 59.6 | +12.0, +12.3 | 0.233 | 0.64 |
| fs | 125 | 80.5, 79.1 | +8.2, +6.4 | 0.143 | 22.5 |
| fs | -40 | 47.1, 47.6 | +15.6, +10.8 | 0.194 | 0.008 |

The release is the last time the kick carries more than 1 % of the branch current, and its error is the current of one finger of MP3 there against the live op. VREF itself lags the current by R2 times its load: in a run of the bench at tt and 27 °C with ten kick fingers, VREF read 54 and 60 % low at the two releases while the current was 17 and 13 % high. With ten kick fingers instead of eight the release error reached +25.6 % at ff and -40 °C, and with seven the second ramp at ss and 125 °C took 89 µs (scratch runs of the bench's fast ramps, not kept). The bench runs with a 1 µs maximum step, because a 5 µs step missed the kick and read a dead state as settled. The idle current is the sum over the devices of bg_ua_start that VDD feeds, read over the last 10 µs of the first window. At fs and 125 °C nearly all of it is the subthreshold current of the inverter's LVT PMOS, whose gate sits a few mV under VDD.

The spread budget of the hand sizing gives 0.404 %, against 0.439 % from the 40 samples. The first schematic, with sinks and loads eight times larger, gave 0.402 % and 0.416 %.

The kit's resistors are flat with temperature in these simulations, because ngspice drops res_xhigh_po's tc1 (doc/hand_sizing.md). The tc1 bench puts it back: it swaps all 186 resistor units of the netlist for unit_tc of design/bg_ua/sizing/cells.spice, whose head and body carry the kit's tc1 and tc2, and runs the static bench's TC loop. It gave 33.5 to 50.0 ppm/°C over the corners in the same run, under the 60 ppm/°C limit, against 45.4 ppm/°C in the hand sizing's ideal core at R1 = 29 units. It is now the binding row tc_with_tc1 of signoff/bg_ua.project.toml. By hand, tc1 also raises the supply current at 125 °C to about 4.2 µA (doc/hand_sizing.md).

The line figure was checked against a second simulation at tt and 27 °C on the first schematic: the small-signal gain from VDD to VREF at 0.1 Hz was 9.7e-3 mV/V, against 8.0e-3 mV/V from the ops at 1.62 and 1.98 V. That check was not repeated on this schematic.

The loop bench (benches/bg_ua/loop.tcl) flattens the top cell bg_ua down to the kit's devices, cuts VG between the terminals that drive it (the drains of ML2, MC2 and the kick) and those it loads (every gate on VG), and measures the loop gain there by double injection. The same run gave a unity-gain frequency of 8.5 to 12.8 kHz and a phase margin of 63.1 to 68.0° over the corners and temperatures, the least at sf and -40 °C.

| Corner | 27 °C (kHz, °) | 125 °C (kHz, °) | -40 °C (kHz, °) |
| --- | --- | --- | --- |
| tt | 10.27, 66.3 | 8.93, 66.9 | 11.77, 64.9 |
| ss | 10.97, 65.0 | 9.48, 65.8 | 12.55, 63.6 |
| ff | 9.57, 67.5 | 8.51, 67.6 | 10.96, 66.3 |
| sf | 11.25, 64.5 | 9.72, 65.3 | 12.79, 63.1 |
| fs | 9.24, 68.0 | 8.63, 66.6 | 10.55, 66.9 |

We checked the unity-gain frequency by hand at tt and 27 °C, with ngspice runs on the header and netlist of that bench's run folder and VG held at its live 0.8654 V (scratch decks, not kept). The input pair carries 0.194 µA a side and gives 2.99 µS when the gm, gmbs and gds of each stack's devices are solved as one stack, or 2.98 µS from a 1 mV step. That is half of I/(nVT), because the pair runs in moderate inversion. A 1 mV step of VG on bg_ua_core alone moves VB − VA by 0.3145 mV the other way, which matches 0.707 µS of degenerated MP1 times the 445 kΩ by which R0 and Q2 outweigh Q1 (609.9 against 164.9 kΩ), the difference that RX makes up. The 34 gates on VG add up to 22.9 pF of cgg, but the sources of the degenerated copies follow VG at 0.68, so VG sees only 13.8 pF, and 0.940 µS over 2π · 13.8 pF gives 10.85 kHz against ugf_khz = 10.27. The rest comes from the pole at VB, where 609.9 kΩ meets M1's 5.0 pF of gate-to-well capacitance and the part of its 3.5 pF to the channel that the tail does not carry along. An ac run with VG held puts that pole at 45 kHz, only about four times the unity-gain frequency, and the 24° that the loop's transconductance lags at 10.27 kHz accounts for pm_deg = 66.3.

The static and mismatch benches also print vbe_v (V(VA), the VEB of Q1) and dvbe_v (V(VA) − V(Q2's emitter)) next to each vref_v, for a check of VREF against the hand formula. No row judges them.

The psrr figure is an ac gain at 1 kHz, so we checked it at tt and 27 °C with a transient. benches/bg_ua/psrr_tran.sp is a study deck that no configuration runs. It starts from the static bench's nodesets at 27 °C, prints the ac figure of that operating point as psrr_ac_db, then puts 10 mV of 1 kHz ripple on VDD for 15 ms in 1 µs steps and fits a constant, a slope and the 1 kHz sine and cosine to VREF and to VDD over the last 10 periods. It prints psrr_tran_db, and nothing when the core is dead at the operating point, when the ripple moves the mean of VREF by more than 1 mV or VA and VB more than 5 mV apart, or when VDD carries no ripple. The deck needs signoff's header and netlist in front of it, here those of the static bench's tt run folder:

```
mkdir -p build/psrr_tran && cd build/psrr_tran
cp ../signoff/bg_ua/spec/static/tt/cells.spice .
{ sed -n '1,/^\.include cells.spice$/p' ../signoff/bg_ua/spec/static/tt/run.sp; tail -n +2 ../../benches/bg_ua/psrr_tran.sp; } > run.sp
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > .spiceinit
SPICE_USERINIT_DIR=$PWD ngspice -b run.sp
```

On the run folder of the run above it printed psrr_tran_db = 69.33 dB (3.414 µV of ripple on VREF) against psrr_ac_db = 69.30 dB, which is the static bench's psrr_db at tt and 27 °C, in 145 s on one core. In scratch runs (not kept), the reading of single periods of a 40 ms transient settled within 0.02 dB of its end value from the third period on, and an earlier form of the deck, read over periods 21 to 40, gave 69.322 dB both with ngspice's default reltol and with reltol = 1e-6. On a stand-in for bg_ua with a known gain (VREF from a behavioural source behind a 1 kHz RC, plus a decaying drift), the deck read 72.377 dB against 72.381 dB.

The 1 kHz figure is 23 dB worse than the gain at 0.1 Hz because the loop gain falls by 40 dB in between. An ac sweep of VDD to VREF from 0.1 Hz to 100 kHz at tt and 27 °C (a scratch deck on the same header, netlist and nodesets, `ac dec 20 0.1 100k`, not kept) gave the figures below. Beside them are the loop gain |T| of the loop bench at tt and 27 °C in the run above (its sweep starts at 1 Hz), the open-loop feed-through D explained below, and D/|1 + T|.

| Frequency | VDD to VREF (dB) | Loop gain (dB) | D (dB) | D/\|1 + T\| (dB) |
| --- | --- | --- | --- | --- |
| 0.1 Hz | −92.5 | 60.6 at 1 Hz | | |
| 10 Hz | −92.5 | 57.7 | | |
| 100 Hz | −88.7 | 40.6 | −48.7 | −89.4 |
| 1 kHz | −69.3 | 20.7 | −48.2 | −68.9 |
| 10 kHz | −42.2 | 0.3 | −45.4 | −46.4 |

To hold the core current as VDD rises, VG must rise 1.4 mV per V more than VDD, against the output conductance of the mirror (VG − VDD is −57.0 dB in the sweep at 0.1 Hz). Every mV by which VG misses that moves each mirror current through its source resistors by 0.707 nA and VREF by 1.55 mV. With the loop opened at the pair's gates (both held at their operating values through 1 MΩ and 1 kF in a scratch copy of the netlist), VG follows VDD only through the gate capacitance of the mirror and its copies, and falls 1.1 mV per V short at 1 kHz. It then misses by 2.5 mV per V, and VREF moves by 3.9 mV per V, which is D. D stays within 3 dB from 100 Hz to 10 kHz, and the loop divides it by |1 + T|, which lands within 0.7 dB of the sweep at 100 Hz and 1 kHz. Above the loop's dominant pole near 10 Hz, |T| falls by 20 dB a decade, and so the sweep rises by 20 dB a decade above about 100 Hz. At 10 kHz the estimate is 4 dB low. The pole at VB and the pair's injection (below) act there too, and we did not separate them.

Below about 40 Hz that part falls under a floor of −92.5 dB, which is set by what the loop does not correct. With 0 V ammeters in the drains of MP1 to MP3 (scratch copy), the sweep at 0.1 Hz moved MP1's current by 1.38e-5 and MP3's by 3.48e-5 of itself per volt of VDD, and VREF by 3.48e-5 of itself. The loop holds MP1 and MP2 but does not see MP3, so the 2.10e-5 by which MP3 rises more than MP1, a difference in their output conductance, reaches VREF in full. The core current's own 1.38e-5 is the amplifier's offset moving with VDD, mostly through the pair's body. Driving the pair's well alone moves VREF by −89.6 dB at 0.1 Hz, and driving every other connection to VDD moves it by −100.6 dB in opposite phase. The 0.1 Hz gain is 0.0237 mV/V, against a line_mv_per_v of 0.0262 mV/V from the static bench's ops at tt and 27 °C in the run above.

The pair's gate-to-well capacitance carries VDD into VA and VB as an error at the amplifier's input, which the loop does not divide. RX balances it. With RX shorted the sweep gives −22.3 dB at 1 kHz, and with RX in place the pair's well driven alone gives −99.0 dB at 1 kHz and −51.0 dB at 10 kHz (scratch copies of the netlist).

The bias_mismatch rows divide each output's current per unit by the mean unit current of the tree, so the errors of MPB and of the reference unit MBR, which every output shares, cancel, and only the output's own units are left. With σu the current sigma of one unit and r_k units in output k, the ratio has a sigma of σu √(1/r_k − 1/10), because the ten units of the mean include the output's own: 0.949 σu for outputs 1 and 2, 0.632 σu for 3 and 4 and 0.387 σu for output 5. A unit (two fingers of W10 with two L12.5 gates, 500 µm²) runs at gm/Id = 22.4 V⁻¹ at 0.1 µA, so the kit's coefficient for nfet_01v8 of 3.356 mV·µm (bg_ua hand sizing, Mismatch coefficients) gives σVT = 0.150 mV and σu = 0.336 %. Forty units in one run at tt with the kit's mismatch, their gates on a diode unit fed with 0.1 µA and their drains at 0.9 V, also gave 0.336 % (a scratch deck on the mismatch bench's header, seed 1). By hand, output 1 should spread by 0.319 % and output 5 by 0.130 %, against 0.209 % and 0.106 % in the run above. Output 5 is 18 % low, about 1.6 times the scatter of a 40-sample sigma (11 %). Output 1 is 34 % low, about three times that scatter, while output 2, built the same way, is 12 % low (0.282 %), and the spread of bias_ratio1 − bias_ratio2 in the same samples gives σu = 0.270 %. The bias tree alone, with an ideal 0.1 µA into MBR in place of MPB, gave 0.317 % for output 1 and 0.150 % for output 5 over seeds 1 to 40 (scratch runs, not kept). The structure therefore gives the hand figure, and output 1's low figure in the run is most likely draw scatter. We did not run the whole circuit with more samples to settle it.

## Start-up under offset and mismatch

signoff runs the startup bench without mismatch, so two drivers outside CI run the same bench, cut to one temperature, on a copy of build/bg_ua/bg_ua.spice with the model header and ngspice settings that signoff writes. The fast ramps start from the transient's own operating point at 0 V of supply, with C1 empty, and only the live op that sets the target uses the bench's nodesets.

benches/bg_ua/startup_offset.tcl puts a DC source in series with the gate of M1, which the loop turns into the same offset between VA and VB. Its default is three sigma of the input-referred offset, 1.670 mV: the pair, sink, load, MP and R1 rows of the spread budget (doc/hand_sizing.md), root sum of squares, over the offset weight of 0.721 % per mV. `tclsh benches/bg_ua/startup_offset.tcl -j 4` gave:

| Offset | Corner, temperature | settle_us, first and second ramp (µs) | Release error (%) | c1_start_v (V) | slow_settle_us (µs) | Live VREF (V) | VA − VB (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| +1.670 mV | ss, -40 °C | 49.3, 52.8 | +2.45, +1.38 | 0.272 | 0 | 0.6722 | +1.729 |
| −1.670 mV | ss, -40 °C | 49.3, 51.8 | +0.01, −0.79 | 0.269 | 0 | 0.6886 | −1.611 |
| +1.670 mV | tt, 27 °C | 50.4, 59.3 | +5.83, +4.23 | 0.307 | 0 | 0.6732 | +1.745 |
| −1.670 mV | tt, 27 °C | 47.7, 58.9 | +3.31, +1.24 | 0.309 | 0 | 0.6896 | −1.599 |

Every run settles well within 100 µs. The live op moves VA − VB by the forced offset plus the schematic's own +0.06 mV, and VREF by ∓1.2 % (the weight gives ∓1.20 %).

benches/bg_ua/startup_mc.tcl runs the bench with the kit's mismatch (its tt_mm section) and seed N for sample N. `tclsh benches/bg_ua/startup_mc.tcl -samples 40 -corner tt -temp -40 -j 3` (run folders in build/startup_mc) started 39 of the 40 samples on each fast ramp, in 45.3 to 63.6 µs on the first and 43.8 to 62.2 µs on the second, with release errors of +0.4 to +14.6 % and -2.9 to +10.6 %. VREF had a sigma of 0.425 %, and VA − VB one of 0.365 mV against 0.382 mV from the pair, sink and load rows of the budget. `signoff sim signoff/bg_ua.toml startup --schematic --corner tt --samples 2` printed the same -40 °C figures for sample 2 as the driver, digit for digit.

Sample 8 does not start. Its kick lets go with the core current 85 % high, VA and VB rise to 0.80 and 1.02 V, and the tail is left with about 0.2 V. The sinks, biased from a copy of VG, then draw more than the pair and the loads can give, the folding nodes and VG are pulled below VSS, and the loop holds that state with VREF at 1.24 V to the end of the window (design review case A13). The same deck starts under ngspice's default behaviour and latches under the compatibility mode that signoff uses, so the state sits near the edge of its basin. Without mismatch the circuit came back from a 20 µs pull of VG to VSS after start at tt, ss, ff, sf and fs at -40 °C and at tt and 27 °C, with VREF peaking at 1.37 to 1.40 V (scratch runs, not kept). With Rl cut from 10 to 5 units sample 8 started, but that costs spread and was not run on the other samples. Sample 17 starts on both fast ramps and is not within 1 % 300 µs after the 1 ms ramp, which was not looked into. Both stand on the open list as tests:startup_mc_tt_m40.

Not run: the forced offset at ff, sf and fs or at 125 °C, and mismatch at any other corner or temperature.

## Open points

- The start-up row is missed after a supply dip or a short interruption (design review case A1). Nothing empties C1's node c when the supply falls: it stays near the low level, or about a diode drop above 0 V, so c is partly charged when the supply comes back, SR holds the kick off, and the core stays where VA equals VB with both PNPs off. A dip of the supply that stays above 0 V, short or long, followed by a 10 µs ramp back, leaves the core dead far past 100 µs at -40 °C on every corner and at 27 °C on tt and ss, and a short interruption to 0 V does so at tt and 27 °C too. The startup bench ramps only from 0 V and again after 50 µs at 0 V, so it does not show this. This is failing, not fixed.
- The release error, the idle current and the static bench's nodesets read inner nodes and device currents by their schematic names, which the extracted layout will not carry (design review case S3).
- A state in which the kick never lets go would sit near 0.9 of the final VREF and pass every bench's life check. No run has found it, and no bench looks for it (design review case A6).
- The loop bench runs at 1.8 V with RX in circuit only (design review case A11).
- The schematic has no layout, so no row is met yet.

## Noise

benches/bg_ua/noise.sp runs a noise analysis of VREF, referred to VDD, from 10 Hz to 100 kHz at 20 points a decade, with VREF loaded by 2 pF. It reaches the live state at 27, 125 and -40 °C with the static bench's nodesets and refuses to print from a dead core in the same way. The noise analysis solves its own operating point from the same nodesets. A copy of the bench that printed Q1's collector current and the drain current of a unit of M1 before and after the noise analysis found them equal at every corner and temperature, so the noise comes from the state that passed the life check. The bench prints the integrated output noise as noise_uvrms. It also writes two files for each temperature into its run folder. noise_T.txt holds the integrated contribution of every device and of each of its generators, and noise_spectrum_T.txt holds the output density in V/√Hz.

`signoff run signoff/bg_ua.toml` gave these figures (build/signoff/bg_ua/spec/noise). The stretch row noise (at most 100 µV) is missed at every corner.

| Corner | 27 °C (µV rms) | 125 °C (µV rms) | -40 °C (µV rms) |
| --- | --- | --- | --- |
| tt | 137.69 | 130.18 | 148.29 |
| ss | 127.45 | 122.09 | 136.52 |
| ff | 147.97 | 138.81 | 159.76 |
| sf | 192.08 | 176.04 | 206.90 |
| fs | 114.00 | 112.87 | 120.77 |

The first schematic gave 111.8 to 195.3 µV. Most of it is the flicker noise of the PNPs, which makes up 118.8 µV of the 137.7 µV at tt, 27 °C (74 % of the noise power). Summed over the units of each schematic device (noise_27.txt of the tt run folder), the largest contributors there are:

| Device | Units | Contribution (µV rms) | Share of the noise power |
| --- | --- | --- | --- |
| Q1 | 1 | 101.6 | 54 % |
| Q2 | 24 | 68.7 | 25 % |
| M1 | 20 | 35.5 | 7 % |
| M2 | 20 | 35.2 | 7 % |
| MP3 | 4 | 22.2 | 3 % |

No resistor adds noise in these figures, because ngspice gives the kit's res_xhigh_po unit no thermal noise (its body is a voltage-dependent expression), so RX, R2 and the core's strings are all left out. By hand RX alone (445 kΩ) adds 86 nV/√Hz at the amplifier's input, about 0.4 µV/√Hz at VREF with the gain R2/RX of 4.9, and about 50 µV rms over a 15 kHz band, which would bring the tt, 27 °C figure near 146 µV. The other resistors were not estimated.

The log ranks ngspice's own devices, which are single units, so it names Q1 first and shows Q2 only as 24 units of 14.0 µV. ngspice cannot loop over the vectors of a plot, so the bench ranks the printed plot with grep and sort through ngspice's shell command. The corners move the PNP's current gain, and the spread between them follows Q1's base current, whose flicker noise grows as Ib^0.65 in amplitude.

We checked the tt, 27 °C figure in two ways.

- Integrating the 81 points of noise_spectrum_27.txt (tt run folder) with the trapezoid rule gives 137.91 µV, against 137.69 µV from ngspice. The trapezoid rule reads a 1/f density about 0.2 % high at this spacing.
- Q1's flicker noise was estimated by hand on the first schematic, whose core is the same. The kit's model gives a base current density of KF·Ib^AF/f with KF = 4.94e-11 and AF = 1.302, which for Ib = 10.68 nA is 1.44e-11 A/√Hz at 10 Hz. This current flows into VA. Because the loop holds VA at VB, VREF moves by R2·gB/(gA - gB) = 0.809 MΩ per unit of that current, where gA is 1/R1 plus Q1's emitter conductance (5.82 µS) and gB is 1/R1 plus the conductance of R0 in series with Q2 (1/720.7 kΩ). That gives 11.65 µV/√Hz at 10 Hz, against ngspice's 11.63 µV/√Hz for Q1's flicker generator at 10 Hz in the first schematic's run. Integrated over the band with this flat gain, the estimate is 111.8 µV. ngspice gives 99.0 µV for the same generator in this run (94.7 µV on the first schematic), because the loop's gain falls above its unity-gain frequency, which is now near 10 kHz instead of 6 kHz.

## VREF against the hand formula

Because every resistor is made of equal res_xhigh_po units, the hand formula only needs the drawn counts of design/bg_ua/sizing.tcl (R0 of 4, R1 of 29 and R2 of 16 units):

VREF = (16/4) ΔVBE + (16/29) VEB.

benches/bg_ua/vref_check.tcl puts the vbe_v and dvbe_v of every live point of the static and mismatch benches into this formula, with the counts read from sizing.tcl, and compares the result with the vref_v printed beside them. It reads the logs of a signoff run folder (build/signoff/bg_ua by default):

```
tclsh benches/bg_ua/vref_check.tcl ?RUN_FOLDER?
```

It prints the worst relative error (VREF − hand) / hand of each run and the worst of all, and exits 1 when that is over 1.5 % in magnitude. A point where the bench refused is reported and left out. It also knows which runs to expect, and exits 2 when one of them has no log: the static bench at every corner that the corners item of the run's report.json names, and samples 1 to 40 of the mismatch bench, the count that report.json gives for the vref_spread row. The report is read rather than signoff/bg_ua.limits.toml because signoff writes it in the same run as the logs, so it can't disagree with them, while the configuration can change after the run. A static or mismatch log that the report does not list, and a report.json that is missing or can't be read, make it exit 2 as well, so a folder of `signoff sim`, which has no report, is refused. So do a missing folder, a log that can't be read, a figure that is not a number, a cut-off triple, or a static log without an outcome at each of its three temperatures. Logs of other benches (startup) are skipped, because they print no vbe_v. tests/vref_check.tcl holds its cases.

The formula reads VEB at VA, while R0 and R1b sit at VB, so an amplifier offset enters both of its terms. MP1, R1a and the VEB of the PNPs only move VA and Q2's emitter, which the check reads, so they drop out. The error of a mismatch sample then has the following sigma, from the coefficients and the budget of doc/hand_sizing.md. The offset is the root sum of squares of the pair, sink and load rows, each divided by the offset weight of 0.721 % per mV, and the sigma of one MP device is the MP row over the root sum of squares of its three weights.

| Source | Sigma | Weight on the error | Sigma of the error (%) |
| --- | --- | --- | --- |
| amplifier offset | 0.382 mV | −0.668 % per mV, (16/4 + 16/29) / VREF | 0.255 |
| MP2 and MP3 | 0.140 % each | −1 and +1 | 0.197 |
| R0, 4 units | 0.212 % | −0.49 | 0.104 |
| R1b, 29 units | 0.079 % | −0.51 | 0.040 |
| R2, 16 units | 0.106 % | +1 | 0.106 |
| Total, root sum of squares | | | 0.357 |

The bound of 1.5 % is four times that sigma, rounded up. A count of R1 one unit off (28 or 30 drawn against 29 in sizing.tcl) still shows as 1.7 to 2.1 % at 27 and -40 °C, where the corners without mismatch sit under 0.03 % (a check made on the first schematic).

`tclsh benches/bg_ua/vref_check.tcl` on the run folder of `signoff run signoff/bg_ua.toml` (build/signoff/bg_ua) gave a worst error of −0.939 % at sample 1 of the mismatch bench (spec/mismatch/tt_sample_1), within the bound. The 40 samples have a mean error of −0.150 % and a sigma of 0.406 %, against 0.357 % from the table. The static bench's worst is −0.215 % at fs and 125 °C.

| Corner | 27 °C (%) | 125 °C (%) | -40 °C (%) |
| --- | --- | --- | --- |
| tt | −0.056 | −0.070 | −0.004 |
| ss | −0.057 | −0.091 | −0.005 |
| ff | −0.056 | −0.052 | −0.003 |
| sf | −0.057 | −0.005 | −0.006 |
| fs | −0.061 | −0.215 | −0.003 |

On the first schematic most of the static error was the mirror: a copy of the tt static deck with 0 V sources in the core branches split its −0.077 % at 125 °C into −0.063 % from MP3 carrying less current than MP2, −0.013 % from VA sitting 0.019 mV above VB, and about −0.001 % from the resistor units. That split was not repeated on this schematic. The −0.215 % at fs and 125 °C, larger than on the first schematic (−0.094 %), comes mostly from the amplifier: an op of the static bench's deck at fs and 125 °C put VA 0.229 mV above VB, which the formula's weight of −0.668 % per mV turns into −0.153 %. Without the kick MS that op gave 0.285 mV, and with RX shorted 0.229 mV, so neither the kick's leakage nor the pair's gate current through RX causes it (probes not kept).
