Design review
=============

The architecture of coign and bg_ua was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the architecture.
They worked concrete cases through it with pencil-and-paper estimates and in small ngspice runs on the kit's models.
Each row below is a fault they could show with a failing case, together with the fix and the test or run that covers it.

First review
------------

Findings R1 to R8 are serious and R9 to R20 are lesser.
Several figures were taken on the first design of bg_ua, which used a 1:8 PNP ratio, so its mirror weights and noise split are the ones for n = 8.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - In the vref_spread run (tt, 27 °C, 40 samples) the budget came out at 0.76 % to 1.06 % sigma against the 0.5 % limit, because a 0.69 by 28.9 µm resistor unit has 1.04 % mismatch rather than 0.67 %, Rs and the cascode load were left out and the mirror weighs 1.9 times one device.
       A 40-sample sigma scatters by 11 %, so even 0.48 % would fail about one draw in three.
     - Serious
     - The budget is rebuilt from the kit's mismatch coefficients and simulated weights with a 0.40 % target.
       The PNP ratio becomes 1:24 in centroid5x5, resistor units are 1.41 µm wide, MP1 to MP3 are at least 1,600 µm² with I·Rs near 0.3 V, the input pair is at least 4,000 µm² a side, the folding sinks are degenerated and the load is budgeted.
     - The sizing script's spread budget table, a 40-sample run on the schematic before any bg_ua layout, and the vref_spread row after extraction.
     - The 1:24 array in centroid5x5 is built and signed off as a coign case (the pnp_array cases in signoff/coign.toml).
       The budget table is built: the hand-sizing script prints 0.402 % with its own coefficients and weights (doc/hand_sizing.md), and the 40-sample mismatch bench on the schematic gives 0.416 % at tt (doc/bg_ua.md).
       open: the vref_spread row after extraction (``bg_ua:spec:vref_spread``) waits for the layout.
   * - R2
     - A 400 µm² nfet_01v8 folding sink at 0.4 µA needs L near 74 µm for strong inversion, but the model bins stop at 20.2 µm and ngspice stops every bench with "could not find a valid modelname".
       At 20 by 20 µm the sink runs at a gm/Id of 21 per volt and its input-referred offset grows from 0.08 % to about 0.5 % of VREF.
     - Serious
     - coign::device, coign::pair and coign::mirror take -stack N and draw N legal gates in series.
       The SPICE writer repeats the series instances.
     - Stacked device, pair and mirror cases in signoff/coign.toml, and the sink's line in the sizing script's spread budget.
     - The stacks are built: the cases mp3 (two 20 µm gates), pair_lvt (five 10 µm gates), sink (four 20 µm gates), mp_lvt and bias_unit500 pass drc, lvs, pex and their benches in signoff/coign.toml, and tests/mos.tcl (mos_stack_in_series, mos_refuse_gate_too_long) checks the series instances and the refusal of a gate past 20.2 µm.
       The sink's line of the spread budget is built (0.197 % for 1,600 µm² on Rn of 5 units, doc/hand_sizing.md).
   * - R3
     - At -40 °C the static bench finds the zero-current state at every corner.
       In a small core a .nodeset on VG alone left VREF near 1e-20 V at every temperature, nodesets at the 27 °C values were dead at -40 °C and ``dc temp -40 125 5`` was dead from its first point, so the guard withholds five binding figures.
     - Serious
     - Static figures come only from the live state, reached through the circuit's own start-up by a supply ramp (optran or a transient ahead of the measurement) or by nodesets on every core and amplifier node at that temperature's values.
       Temperature sweeps start at 27 °C and step outward, and the guard stays.
     - The static bench at -40 °C on every corner, and a bench test in which the guard refuses a dead state.
     - The static bench reaches the live state at every temperature and corner from nodesets at that temperature's and corner's own values (benches/bg_ua/live_nodes.tcl writes them), and it prints all its figures at -40 °C on every corner of the schematic (doc/bg_ua.md).
       The static_dead_core fault of signoff/bg_ua.toml is the bench test of the guard, with tests/static_guard.tcl for the reader of its log.
       open: the rows after extraction (``bg_ua:spec:supply_current``, ``bg_ua:spec:tc``, ``bg_ua:spec:line_regulation``, ``bg_ua:spec:psrr``, ``bg_ua:spec:vref_level``) wait for the layout, and the nodesets reach inner nodes that the extracted netlist will not carry under the same names.
   * - R4
     - At tt, R1 sized from m = 25.6 comes to 49 units and gave a box TC of 156 ppm/°C in a small core with an ideal amplifier.
       The box optimum lay at 44 to 45 units (29 ppm/°C) because the box method wants the VREF peak near 40 to 55 °C, and one unit of R1 moved the TC by 25 to 35 ppm/°C.
     - Serious
     - The derivation of m = 25.6 stays as the starting point.
       The sizing script then picks the R1 count with the lowest simulated box TC from -40 °C to 125 °C and prints TC against count.
     - The sizing script's table of TC against R1 count, and the tc row.
     - The sizing script prints TC against R1 count from 20 to 40 units and picks 29 (24.5 ppm/°C in the sizing core), and the schematic gives 25.3 to 29.9 ppm/°C over the corners (doc/hand_sizing.md, doc/bg_ua.md).
       open: the tc row after extraction (``bg_ua:spec:tc``).
   * - R5
     - coign::check on ``coign::mirror bias -ratios {1 1 2 2 4}`` cannot pass a centroid test, because the reference, IB1 and IB2 are one unit each and only one unit can sit at the centre.
       An ab pair likewise has its two centroids one pitch apart.
     - Serious
     - The mirror draws each unit as two half-width fingers in mirror-symmetric order, so every group's centroid falls on the centre.
       The centroid test applies only where the cell's intent claims a common centroid, and a resistor group of odd count takes an odd column count.
     - Rule check cases on the mirror, the pair and the resistor array.
     - The PNP arrays and the resistor array are covered: the centroid rule of the layout rule check fails q_centre_moved and r_segment_shifted (R0 5 nm off centre), passes r_segment_nudged (3.75 nm off), and passes q, q_bare, q24, q_small, r, r_bg, r_bare and r_wide (tests/layout_check.tcl).
       Every resistor of odd count in r_bg sits on the centre (tests/res.tcl, res_order_centred_bg_ua and the other res_order cases).
       The mirror and the pair are covered too: bias, bias_unit500, sink, mp_lvt, ota_in and pair_lvt pass the centroid rule, ota_gate_shifted (DA 5 nm off) fails it, and the mirror_not_mirrored fault of signoff/coign.toml, a mirror drawn without its mirrored right half, is caught by the rule check.
   * - R6
     - With a diode-connected M4 the well node VW sits a VSG below VDD while MP3's source is only I·Rs below it, so the well junction is forward-biased at every corner.
       At ff and 125 °C it passes 11 nA (3.7 % of MP3's current, about 180 ppm/°C of TC), and at ss, -40 °C and 1.62 V M5 is left 20 mV of drain voltage and the loop is dead.
     - Serious
     - VW must stay between MP3's source and VDD at every corner, with a junction current of at most 0.1 % of MP3's current at ff and 125 °C.
       M4 becomes a current-source load that holds VW there, and its departure from gm5/gm4 is recorded.
       M5's current into R2 enters the sizing and the VREF checker.
       The replica gate bias chosen for M5 at this point is replaced by the rule of case 9.3.
     - The regulated variant's benches, which print the well's forward bias at ff, 125 °C and at ss, -40 °C, and the sign-off run of bg_ua-regulated.
     - open: comes with ``open:block:regulated``
   * - R7
     - (a) With R0 cut to two segments a bench reaches only the nets labelled in the top cell, ngspice drops a .nodeset on a missing node with a warning and the operating point can go dead, so the tc row fails by a missing figure, which is no catch.
       (b) With the start-up drain open at ss and -40 °C a dead VREF is within 1 % of its own final value from the start, so settle_us is near zero and the startup row passes.
     - Serious
     - VG, VA, VB, Q2's emitter net and, in the regulated variant, VW are labelled on metal in bg_ua's top cell.
       Settling is measured over at least 200 µs against the live VREF of a forced operating point in the same deck, and a final VREF below 0.3 V prints the simulated time as settle_us.
     - The r0_two_segments and startup_drain_open fault entries caught in CI, and a bench test on a schematic copy with the start-up drain open.
     - open: comes with ``open:fault:r0_two_segments``, ``open:fault:startup_drain_open``, ``open:block:bg_ua_layout``, ``bg_ua:spec:tc`` and ``bg_ua:spec:startup``
   * - R8
     - Once both variants exist every landing runs past 60 minutes.
       On the first estimates one variant took 35 minutes and two took 70, before the coign cases, the build, the tests and the installs.
     - Serious
     - The regulated variant gets a separate configuration (bg_ua-regulated) with no fault entries, and the two spec faults are planted once, on the base variant.
       bg_ua extracts with parasitics "c" because wire resistance is negligible beside the resistor units, and the coign faults run the rule check alone.
       Each part has a budget on the 8-core machine (bg_ua 25 minutes, bg_ua-regulated 15, coign 10, build and tests 5).
     - The wall and CPU minutes of each part, recorded in doc/ci_budget.md at every landing that changes them, with the bench times first taken on the schematic.
     - doc/ci_budget.md holds the schematic's bench times (static at each corner, the 40 mismatch samples and the sign-off run).
       open: the regulated configuration and the extracted runs are not built yet (``open:block:regulated``, ``open:block:bg_ua_layout``).
   * - R9
     - The mismatch bench printed three temperatures a sample, but the 40-sample statistic of the vref_spread row takes one value a sample.
     - Lesser
     - The mismatch bench runs at 27 °C only.
     - The mismatch bench and the vref_spread row.
     - done on the schematic: the mismatch bench runs at 27 °C only and prints one vref_v a sample, and the vref_spread row takes 40 of them.
       open: the row after extraction (``bg_ua:spec:vref_spread``).
   * - R10
     - Each bias ratio was taken against the reference current, which the extracted netlist does not expose, so no ratio could be measured after extraction.
     - Lesser
     - Each ratio is the output's unit current over the mean unit current of all five outputs, ``(I_k / r_k) / (ΣI / Σr)``.
     - bias_ratio1 to bias_ratio5 from the mismatch bench on the extracted netlist.
     - The mismatch bench prints bias_ratio1 to bias_ratio5 as (I_k / r_k) / (ΣI / Σr) from the outputs' own ammeters.
       open: the ratios after extraction wait for the bias tree's layout (``open:block:bias_tree``).
   * - R11
     - The noise stretch row asks for 100 µVrms from 10 Hz to 100 kHz, but the core alone gave 243 µVrms (Q1's flicker noise 157 µV, the eight Q2 units 129 µV, R0 105 µV), 193 µV of it below 10 kHz.
     - Lesser
     - None within 5 µA of supply current.
       The row stays printed as an expected miss, and the datasheet gives the analysis.
     - The noise bench's noise_uvrms row and the noise analysis in the datasheet.
     - The noise bench prints noise_uvrms on the schematic: 109.7 to 195.3 µV over the corners and temperatures, 131.9 µV at tt and 27 °C, 74 % of its power from the PNPs' flicker noise (doc/bg_ua.md). The stretch row is missed as expected.
       open: the datasheet's analysis (``open:view:datasheet``).
   * - R12
     - Bias units sized for 1 % current sigma miss the 1 % ratio rows, because a ratio carries both the output and the reference and weak inversion is 1.3 times worse at -40 °C.
     - Lesser
     - Each unit is sized for 0.55 % at -40 °C (about 500 µm²).
     - The bias_ratio rows of the mismatch bench.
     - The bias units are 500 µm² (2 fingers of 10 by 25 µm), and the 40-sample ratios on the schematic are 0.12 % to 0.34 % at 27 °C (doc/bg_ua.md).
       The -40 °C spread was not run, because the mismatch bench runs at 27 °C only.
       open: the rows after extraction (``open:block:bias_tree``).
   * - R13
     - At ss, -40 °C and 1.62 V the input pair's source sits at 1.46 to 1.52 V, which drives a degenerated tail into triode.
     - Lesser
     - The tail is a wide undegenerated pfet_01v8_lvt in weak inversion.
     - The static bench at the low end of the line sweep, and the crossing run at ss, -40 °C and 1.62 V.
     - The tail is an undegenerated pfet_01v8_lvt, and the static bench runs the low end of the line sweep (1.62 V) at -40, 27 and 125 °C on every corner of the schematic.
       open: the crossing run at ss, -40 °C and 1.62 V together (``open:study:crossings``) and the line_regulation row after extraction.
   * - R14
     - A supply dip and slow supply ramps were not benched, and a mismatched sample could sit in the zero state in the mismatch bench.
     - Lesser
     - The startup bench prints settle_us again for a second ramp after 50 µs at 0 V, the startup_slow stretch row covers a 1 ms ramp, and the mismatch bench reaches its state through the circuit's own start-up.
     - The startup row with both ramps, the startup_slow row and the mismatch bench.
     - A 40-sample run of the mismatch bench through the start-up (a transient op from zero with the supply stepped on) started every sample at 27 °C on the schematic, but the bench in CI reaches each sample from nodesets, because the transient's last point drifts by about 0.04 % in the bias ratios (doc/bg_ua.md).
       open: the startup bench with its second ramp and the 1 ms ramp are not built yet (``bg_ua:spec:startup``).
   * - R15
     - ngspice drops res_xhigh_po's tc1 of -2.47e-3 per K because the kit writes the resistor body as a voltage-dependent expression.
       The flat bias outputs and the supply current margin at 125 °C therefore hold in simulation only.
     - Lesser
     - The sizing script computes the supply current at 125 °C with tc1 applied (about 31 % higher, near 4.1 µA), and the datasheet states the caveat.
       The effect on TC is case 9.2.
     - The sizing script's supply current at 125 °C and the datasheet.
     - The sizing script gives 4.35 µA at 125 °C with tc1 by hand, against 3.32 to 3.34 µA in every simulation (doc/hand_sizing.md).
       open: the datasheet's caveat (``open:view:datasheet``) and the supply_current row after extraction.
   * - R16
     - A compensation capacitor Cc of 8 to 10 pF and a resistor array of 12,000 to 20,000 µm² push bg_ua past the 0.04 mm² area stretch row.
     - Lesser
     - Cc may be a MOS capacitor where its voltages allow.
       The area estimate was raised to about 55,000 µm², and the binding rows come first.
     - The area row of the bg_ua sign-off once the layout exists.
     - open: comes with ``open:block:bg_ua_layout`` (the MIM capacitor, coign::cap, is built; the area row waits for the layout)
   * - R17
     - The loop time constant at 125 °C is near 12 µs, so 1 % settling takes about 57 µs, and the larger input pair that R1 asks for slows it further.
     - Lesser
     - Before layout the sizing study must show start-up under 60 µs at the chosen pair size, on the schematic at every corner.
       The core current is the lever, within the supply budget.
     - The startup bench on the schematic at every corner before layout, and the startup row after extraction.
     - open: the startup bench runs in CI on the schematic and gives 88 to 163 µs after the fast ramps, and no settling within 300 µs at -40 °C at ss and sf and after every 1 ms ramp (doc/bg_ua.md, ``bg_ua:spec:startup``). So 60 µs is not met, and the loop and the start-up need another design.
   * - R18
     - A negative case of the rule check listed in signoff/coign.toml would fail the coign sign-off on purpose at every landing.
     - Lesser
     - signoff/coign.toml lists only the good cases.
       The rule check's tests build their negative cases into a folder of their own.
     - The rule check's tests and the case list of signoff/coign.toml.
     - done: signoff/coign.toml lists only good cells, and tests/rule_cases.tcl builds the five negative cases in build/tests/rule_cases/, where tests/layout_check.tcl judges them
   * - R19
     - In the regulated variant M5's current flows into R2, so a VREF checker that leaves it out reports a false mismatch.
     - Lesser
     - The checker's formula includes M5's current into R2 in the regulated variant.
     - The VREF checker run on the regulated variant.
     - open: comes with ``open:checker:vref_formula`` and ``open:block:regulated``
   * - R20
     - A configuration of kind cells treats each cell as a row cell by default, which an analog primitive is not.
     - Lesser
     - Every coign case and every one-cell configuration of coign::check sets row = false.
     - The case list of signoff/coign.toml and the configuration that coign::check writes.
     - done: every case in signoff/coign.toml sets row = false, and the test check_passes_q reads row = false in the configuration that coign::check writes

Second review
-------------

A second review found the four cases below by reading the architecture and the specification, and none of them has been simulated yet.
Each concerns a part that is still to be built, so its rule goes into the description of that part and the case stands on the pending list until the run in its row has been made.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 24 16 16

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 9.1
     - Below PNP turn-on, branches A and B are equal 4.4 MΩ resistors (R1a and R1b), so VA equals VB at any current and offset alone steers the loop.
       With 1 mV that makes VB look high (about one sigma of MP1 and MP2 mismatch), the loop recovers only near 89 nA a branch at 27 °C or 140 nA at -40 °C, and if the core copy releases MS before that the amplifier raises VG and VREF falls to zero for good.
     - Serious.
       Dies with enough offset are dead at start-up, while the startup bench, which has no mismatch, still passes.
     - MS is released only above the core current at which the PNPs carry most of the branch current at -40 °C, with margin.
       The startup bench runs with the 3-sigma input-referred offset (amplifier, mirror and R1) forced in both signs.
     - The startup bench with the offset forced in both signs, and the startup row.
       The static bench showed the state on the first sizing of the schematic, with no mismatch at all: at tt the core had a third DC solution with VA near 0.45 V at -20 °C (VREF 0.27 V, 1.42 µA in all) and near 0.31 V at 125 °C, where the amplifier's own offset (VA 0.37 mV above VB in the live state at 27 °C on that sizing) meets the small current difference of Q1 and Q2.
       An op at -20 °C from the 27 °C node values lands there, and so does a dc temperature sweep under the kit's compatibility mode, so the static bench now starts each temperature from that temperature's and corner's own live node values, and the mismatch bench goes through the start-up.
       In that state the start-up's MK still holds MS off.
     - fixed on the schematic: the start-up lets go only above a floor of 0.82 to 0.92 of the final core current, and the startup bench prints the core current's error at the release (-12.4 to +15.6 % over the corners and temperatures in `signoff run signoff/bg_ua.toml`).
       `tclsh benches/bg_ua/startup_offset.tcl` forces three sigma of the input-referred offset (1.670 mV) in both signs at ss and -40 °C and at tt and 27 °C, and every run settles (doc/bg_ua.md).
       open: the extracted run (``bg_ua:spec:startup``), and one sample of 40 with mismatch at tt and -40 °C that latches after its release (case A13, ``tests:startup_mc_tt_m40``).
   * - 9.2
     - The box-TC search tunes R1 on resistors that ngspice keeps flat, but on silicon tc1 makes the PTAT current 1.32 times the simulated value at 125 °C and 0.86 times at -40 °C.
       VEB then moves by +9.5 mV and -3.1 mV, VREF by +5.0 mV and -1.6 mV through R2/R1 = 17/32, and the 6.7 mV tilt on 0.67 V over 165 °C is about 60 ppm/°C.
     - Serious.
       A typical die sits at the TC limit on silicon, while the tc row and the formula checker, which uses the simulated VBE, both show a low figure.
     - The sizing script runs a second TC with res_xhigh_po's tc1 applied to every resistor value at each temperature.
       It picks the R1 count that meets 60 ppm/°C both with and without tc1, and the second figure is kept as a project row.
     - The sizing script's second TC figure, kept as a row of the project's configuration beside the tc row.
     - The sizing script runs both TCs and picks R1 = 29 units, at 24.5 ppm/°C flat and 45.4 ppm/°C with tc1 and tc2 put back in the sizing core (doc/hand_sizing.md, tests/hand_sizing.tcl).
       fixed: the tc1 bench of signoff/bg_ua.project.toml swaps every resistor unit of the netlist for one with tc1 and tc2 and runs the static bench's TC loop, and its row tc_with_tc1 gives 37.1 to 44.8 ppm/°C over the corners of the schematic (doc/bg_ua.md, tests/tc_with_tc1.tcl). The row is a stretch row until bg_ua has a layout, because the locked open list has no entry for a binding row of the project's own.
   * - 9.3
     - M5 senses only the difference between its gate bias and VREF, and a replica that moves with the supply by the same amount d as VREF gives e = d - T(e - d), so the error stays e = d for any loop gain T.
       A replica derived from VREF itself makes the gate follow the source, and M5 senses nothing.
     - Serious.
       The regulated option does nothing, and because the base core already meets every row this shows only in the final comparison, after a second layout.
     - M5's gate bias comes from a node whose supply sensitivity is well below that of VREF.
       Before the regulated layout is drawn, a schematic run must show that closing the loop reduces the line error of VREF.
     - The schematic run of line error with the loop open and closed, then the line_regulation and psrr rows of bg_ua-regulated against the base variant.
     - open: not built yet (``open:block:regulated``)
   * - 9.4
     - The request calls ``coign::guardring -around {q ota_in} -type ptap`` with no cell name and no parent, and then ``coign::check q``.
       If the ring is rejected or written to a cell of its own, q holds no ring in its geometry or intent, so with one ring side removed ``coign::check q`` still passes, and the planted ring fault runs on a cell of the project's choosing and does not show it.
     - Serious.
       An open guard ring passes the check.
     - The unnamed call writes a cell of its own, ``guard_`` followed by the guarded cells' names, which places the named cells in a row and records them in ``coign_rings``.
       coign::check of a cell finds every ring cell in its folder that names it, and puts those cells through signoff's drc and lvs and through the rule check with it.
       Drawing into a cell being edited was set aside, because the request's script has no such cell and would be refused.
     - The tests check_q_fails_with_ring_side_removed and check_q_fails_with_request_ring_side_removed (tests/check.tcl) draw the unnamed ring around q, and the request's ring around q and ota_in verbatim, with a copy of coign patched by the guardring_side_removed fault, and coign::check q must fail on the ring of guard_q and of guard_q_ota_in while its drc and lvs pass.
     - fixed. The request's ring is the case guard_q_ota_in (``coign::guardring -around {q ota_in} -type ptap``), signed off in signoff/coign.toml, and check_passes_q (tests/check.tcl) shows that ``coign::check q`` judges guard_q_ota_in with guard_q.

Review of the guard ring change
-------------------------------

Defining the unnamed ring call (case 9.4) changed the plan for coign::guardring and coign::check, so the changed part was reviewed again against the request alone.
The rows below are what that review found by reading, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - G1
     - With the rule check run only on the case cells, a ring side or the dummies removed inside bg_ua pass DRC, LVS and ``coign::check bg_ua``, because bg_ua records no ring or dummy of its own.
     - Serious
     - The rule check of a parent must reach the intent of every cell it places, and both layout faults must also run on the bg_ua build.
     - The layout faults on bg_ua.
     - open: comes with ``open:block:bg_ua_layout``
   * - G2
     - ``coign::check q`` after the request's ring call judged only q in signoff, so the ring cell's own geometry had no DRC or LVS.
     - Serious
     - coign::check puts every ring cell that names the cell through signoff's drc and lvs with it, and returns the list of cells it judged.
     - The tests check_passes_q (cells q and guard_q) and check_judges_rings_around_cell (the configuration lists the ring cells).
     - fixed
   * - G3
     - A flood fill on a 5 nm raster of a ring cell is far too large to run, and a coarser raster hides a 5 nm gap.
     - Serious
     - The fill runs on a grid made of the rectangle edges, so a 5 nm gap is a cell of its own.
     - The tests layout_check_ring_one_step_gap and the case ring_gap of tests/rule_cases.tcl.
     - fixed
   * - G4
     - Four ring sides that meet only at their corners block a fill that moves only across edges, while Magic leaves the ring open there.
     - Serious
     - Free space may also move diagonally where two tap shapes share only a corner.
     - The tests layout_check_ring_corner_only and layout_check_corner_is_no_connection.
     - fixed
   * - G5
     - Inside an ntap ring, two placed cells whose substrate ports are relabelled apart (q_C and bias_VSS) are two ports of one extracted node, and LVS fails.
     - Serious
     - Every substrate port joins one node, the ring net of a ptap ring or the port VSS of an ntap ring cell, and a placed cell that records no substrate port is refused.
       Two ptap ring cells with different nets placed in one parent still meet in the substrate.
     - The tests netlist_guard_q24_ntap and refuse_ring_around_cell_without_substrate.
     - fixed for one ring cell. open: two rings in one parent come with ``open:block:bg_ua_layout``
   * - G6
     - A ptap ring 0.28 µm from a resistor array's box breaks the 0.48 µm spacing of a poly resistor to tap (poly.9).
     - Serious
     - The ring keeps the widest of the spacings that can meet it at the box edge, 0.48 µm with the poly resistor rule.
     - A ring case around a resistor array, with the array.
     - fixed: coign::res_array draws its own psubdiff frame 0.50 µm from the resistor poly, so a ring around the cell's box is further away still.
       The case guard_r (``coign::guardring -around {r} -type ptap``) passes signoff's DRC and its bench in signoff/coign.toml.
   * - G7
     - A dummy count taken from what the generator drew passes when no dummy is drawn, and a count alone passes dummies drawn in a block beside the array.
     - Serious
     - The check derives the count from the recorded option and pattern and looks for a dummy at each lattice place of the outer ring, and takes unit centres from the emitter geometry rather than the device point.
     - The pnp_dummies_deleted fault and the cases q_dummy_missing and q_dummy_on_en.
     - fixed
   * - G8
     - A resistor dummy with both ends tied still has its body on the substrate, so "every terminal on one net" never holds for it.
     - Lesser
     - A dummy rule for each device kind, where every terminal but the body shares one net.
     - The rule check cases of the resistor array.
     - fixed: every dummy segment has both heads strapped to the substrate frame, so both ends and the substrate terminal are one net.
       Magic's own node for the poly body is not a terminal and is left out of the rule.
       The cases r_dummy_missing and r_dummy_floating fail the dummies rule, and the res_dummies_deleted fault of signoff/coign.toml is caught.
   * - G9
     - A ring cell with an unreadable ``coign_rings`` drops out of the search, and ``coign::check q`` passes without a ring.
     - Lesser
     - An unreadable ring property anywhere in the folder stops coign::check with an error, and the result names the cells judged.
     - The tests rings_search_stops_at_garbled_cell and rings_refuses_* (tests/check.tcl).
     - fixed
   * - G10
     - ``-name bias`` overwrites the mirror's own files, and two calls can default to the same name (``{q_ota in}`` and ``{q ota_in}``), and two placed cells can relabel to the same port.
     - Lesser
     - A ring may replace only a ring cell around the same cells, and a relabelled port that repeats a port is refused.
     - The test refuse_ring_over_another_cell.
       The repeated relabel has no test yet, because it needs two cells whose names and ports collide.
     - fixed

Review of the start-up and layout architecture
----------------------------------------------

The first schematic missed the startup row, and the start-up and layout sections of the architecture were rewritten before the redesign.
A review of that rewrite found the five cases below by reading and by small ngspice probes of the first schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - S1
     - At tt and 125 °C on the 10 µs ramp, the pair's weak-inversion gm is 0.59 of its -40 °C value and the loop's unity gain falls near 6 kHz (τ about 25 µs), so a release 43 % below the final current takes 95 to 104 µs to settle within 1 %.
     - Serious
     - The start-up hands over within 20 % of the final core current, the startup bench prints that error, and the loop bench covers 125 °C.
     - The startup bench's release_error_pct (row startup_release, at most 20 % either way) and settle_us at every corner and temperature, and the loop bench's pm_deg (row phase_margin).
     - fixed on the schematic: `signoff run signoff/bg_ua.toml` gave release errors of -12.4 to +15.6 %, settle_us of 29.2 to 86.5 µs and phase margins of 63.1 to 68.0° (unity gain 8.5 to 12.8 kHz) over the five corners at -40, 27 and 125 °C (doc/bg_ua.md).
       open: the rows after extraction (``bg_ua:spec:startup_release``, ``bg_ua:spec:phase_margin``).
   * - S2
     - After start at any corner, a sense copy that stays on draws current, which the requirement does not allow.
     - Serious
     - The start-up draws no current after start, and the startup bench prints the start-up's own supply current.
     - The startup bench's startup_idle_na, from the devices of bg_ua_start that VDD feeds (stretch row startup_idle, at most 30 nA).
     - fixed on the schematic: the sense copy, the comparator's tail and the kick are switched off by C1's node, and the same run gave 0.002 to 22.5 nA, the most at fs and 125 °C, where it is the subthreshold current of the inverter's LVT PMOS.
       The row is a stretch row, because the locked open list names one row (startup_release) for the release error and this current.
   * - S3
     - On the extracted bg_ua, ext2spice names the use Xamp XXamp, so xdut.xamp.vbn does not exist and ngspice drops a nodeset on it with a warning only.
       Under a layout fault only top-cell labels survive.
     - Serious
     - Use names chosen to come out as the schematic's, every net that a bench names labelled in the top cell, and every bench fails on the missing-node warning.
     - A bench test on a deck that names a missing node, and the life checks in the extracted run.
     - open: comes with ``open:block:bg_ua_layout``.
       The startup bench now also reads device currents by their schematic names (one finger of MP3, the kick, the start-up's supply devices), which extraction renumbers.
   * - S4
     - At -40 °C an op can settle where the PNPs barely conduct, about 0.17 µA a branch through R1 alone, VREF near 0.40 V and 1.75 µA in all, which passes the old bounds (VREF over 0.3 V, supply current over 1 µA).
     - Serious
     - Every bench's life check refuses VREF under 0.55 V.
     - tests/life_check.tcl runs each bench's life-check lines against cases 1 mV either side of the floor, 5.1 and 4.9 mV of offset, and 0.99 and 1.01 µA.
     - fixed
   * - S5
     - At ss and -40 °C, 50 µs at 0 V does not empty C1, because nothing with its gate on a rail conducts without a supply, so C1 starts the second ramp partly charged.
     - Serious
     - The architecture no longer claims that C1 empties.
       The bench prints C1's voltage at the second ramp, and the start-up works from it.
     - The startup bench's c1_start_v and the second ramp's settle_us at every corner and temperature.
     - fixed on the schematic: C1 starts the second ramp at 0.14 to 0.34 V and the second ramp settles in 43.8 to 86.5 µs (the same run).
       Shorter off times leave C1 higher, which the next review found (case A1).

Review of the changed amplifier and start-up
--------------------------------------------

The redesign changed the amplifier (pair body on VDD, RX and its switch, no compensation capacitor, a 1.5 times tail, smaller sinks and loads) and replaced the start-up with a floor comparator and a window capacitor.
A fresh review, given only the request and the changed architecture, found the cases below by reading and hand estimates, without simulation.
The status column says what was then run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - A1
     - A short supply interruption (sf or ff at -40 °C, ss at 125 °C, tt at 27 °C) or a dip that stays above 0 V (every corner at -40 °C, tt and ss at 27 °C) leaves C1's node partly charged, gate coupling lifts it further on the next ramp, and near 0.9 V the comparator's tail is off while SR holds the kick off, so the core stays dead.
     - Serious
     - Re-arm C1 while the core is off, or keep the comparator working with C1 partly charged.
     - A power-cycle run with off times of 1 to 50 µs and dips to 0.5 and 1.0 V, at the worst corners and both temperature ends.
     - open: not fixed.
       Scratch runs of the first fast ramp followed by 1 µs of fall, an off time and a second 10 µs ramp (ten kick fingers, runs not kept) left the core dead after 2 µs off at sf and ff and -40 °C, and after 2, 5 and 20 µs off at ss and 125 °C, with C1 at 0.42 to 0.69 V at the second ramp. After 50 µs off it started everywhere.
       A pfet_01v8_lvt of 1 by 0.5 µm from C1's node to VSS with its gate on VDD empties C1 when the supply falls and started every one of those cases, but at ff and 125 °C it leaks 7.9 nA after start, which holds C1's node at 1.64 V and lets the inverter draw 83 nA, so it was not taken.
       A second scratch study found the cause in SW and SR, both gated by C1's node: near 0.9 V the tail is off and SR holds the kick down. A second small inverter on cn that drives SW's gate (SR left on c) restarted all 120 cases (off times of 1 to 50 µs and dips to 0.5 and 1.0 V, at five corners and all three temperatures) within 87 µs, added under 0.01 nA of idle current and kept the standard ramps within 68 µs, on the ten-finger kick and on five points of the eight-finger one. It doubled the time of the 1 ms ramp's simulation at 27 °C, a dip to 0.75 V at sf and -40 °C still took 123 µs, and it was not run with mismatch or through the benches, so it is not in the schematic yet.
   * - A2
     - The floor sits at 0.82 to 0.92 of the final current, and the comparator's offset (about 2 mV against a 226 mV signal) and the supply can push it to the final value, where the kick never lets go and holds C1 low.
     - Serious
     - Keep the floor well under the final value and check the trip point with mismatch.
     - The 40-sample start-up run at tt and -40 °C, which includes the comparator's mismatch.
     - `tclsh benches/bg_ua/startup_mc.tcl -samples 40 -corner tt -temp -40` (the startup bench at -40 °C with the kit's mismatch, seed N for sample N) started 39 of 40 samples on each fast ramp, in 43.8 to 63.6 µs, with release errors of -2.9 to +14.6 %, so the comparator's mismatch did not move the floor past the final current in those samples.
       Sample 8 did not start: its kick let go only at +85 % and the loop then held a second state with VG below VSS (case A13).
       Sample 17 did not settle within 300 µs after the 1 ms ramp, which was not looked into.
       The trip point at 1.62 and 1.98 V was not run.
       open: ``tests:startup_mc_tt_m40``.
   * - A3
     - At 1.62 V and -40 °C the tail has about 20 mV of headroom, so line regulation is at risk at ss and sf.
     - Lesser
     - None yet.
     - The static bench's line sweep from 1.62 V at every corner and temperature.
     - The same run gave line regulation of 0.025 to 0.130 mV/V against the 3 mV/V limit, so no corner lost the amplifier at 1.62 V.
       No op printed the tail's saturation margin.
   * - A4
     - The kick's subthreshold leakage into VG at ff and 125 °C (0.4 to 1.5 nA) shifts VREF by 0.5 to 1.5 mV at the hot end only.
     - Lesser
     - An nfet_01v8 kick, or a kick stacked with a device gated by cn.
     - The static bench's tc row at ff, whose runs include the kick.
     - The same run gave 23.1 ppm/°C at ff (18.2 to 35.0 over the corners), so the leakage shows in no row.
       An op at fs and 125 °C gave VA 0.229 mV above VB with the kick and 0.285 mV without it, so the kick's leakage does not set that offset (a probe that is not kept).
       The kick's drain current was not printed.
   * - A5
     - The settling margin (75 µs against the 100 µs limit in the scratch runs of the redesign) is thin, and a 1 µs step does not resolve the comparator's nodes.
     - Lesser
     - The bench keeps its step at 1 µs, because a 5 µs step read a dead state as settled.
     - The startup bench, and the same bench after extraction.
     - The same run gave 86.5 µs at worst (ss, 125 °C, second ramp).
       A run with a finer step was not made.
       open: the extracted run (``bg_ua:spec:startup``).
   * - A6
     - With C1 open in DC, a dead core with VG at VDD and a stuck-kick state are both valid ops, and DC and AC benches could print figures from either.
     - Lesser
     - Every DC and AC bench refuses a state that is not live (supply current, VREF floor, VA against VB) and starts from nodesets on every node, C1's included.
     - tests/life_check.tcl.
     - The life check refuses the dead state.
       A stuck-kick state has VREF near 0.9 of its final value, which the life check does not refuse, and no bench looks for it.
   * - A7
     - The smaller sinks and loads and the moderate-inversion pair bring VREF's 3 sigma to 0.36 to 0.43 % by hand, and the undegenerated tail mirror's 6 % sigma can cut the folding current to 0.1 of the branch current at +3 sigma.
     - Lesser
     - None for the spread, which the budget and the mismatch bench cover.
     - The hand sizing's spread budget and the mismatch bench.
     - The budget gives 0.404 % and the 40 samples of the same run 0.439 % sigma, under the 0.5 % limit.
       The tail mirror's effect on the folding current was not simulated.
   * - A8
     - The RX switch injects about 3 fC when the window closes, about 1 mV (0.15 %) at VREF for a few µs.
     - Lesser
     - None needed.
     - The startup bench's settling.
     - Not measured on its own.
   * - A9
     - RX adds 86 nV/√Hz at the input, more than the pair, and about 50 µV rms at VREF.
     - Lesser
     - None; the noise row is a stretch row that was already missed.
     - The noise bench.
     - The same run gave 112.9 to 206.9 µV rms against 111.8 to 195.3 µV on the first schematic.
       ngspice gives the kit's res_xhigh_po no thermal noise, so RX's share is not in those figures.
   * - A10
     - The inverter's crossover and the comparator's tail draw up to about 1 µA while C1 charges, and all currents scale with 1/R at the low resistor corner.
     - Lesser
     - None for the peaks, which no row judges.
     - The supply_current row, and supply_current_tc1 at the low resistor corner.
     - The same run gave 3.215 to 3.238 µA at typical resistors.
       open: the low resistor corner and tc1 (``bg_ua:spec:supply_current_tc1``).
   * - A11
     - The loop bench measures with RX in, at 1.8 V only, and not with the switch closed or the regulated option.
     - Lesser
     - None yet.
     - Loop runs with the switch closed and at 1.62 V.
     - Not run.
       open: the regulated option (``open:block:regulated``).
   * - A12
     - The kick MS has several fingers, and a drain-open fault on one finger leaves most of the kick, so the fault would not show.
     - Lesser
     - The startup_drain_open patch moves the drains of all eight fingers.
     - The startup_drain_open fault of signoff/bg_ua.toml.
     - fixed: the same run passed the fault, whose copy does not settle within 100 µs at ss and -40 °C while the healthy schematic settles there in 49.4 and 51.9 µs.
   * - A13
     - Found by the 40-sample run of case A2, not by the review.
       At tt and -40 °C, sample 8 (seed 8) releases with the core current 85 % high. VA and VB rise to 0.80 and 1.0 V, the tail is left with about 0.2 V, the sinks, biased from a copy of VG, outgrow the pair's current and pull the folding nodes and VG below VSS, and the loop holds that state with VREF at 1.24 V for the rest of the run.
     - Serious
     - Not fixed. A clamp that keeps VG above the level where the core current is about 1.5 times its final value, or sink bias that does not grow with the core current, would remove the second state.
     - The 40-sample start-up run.
     - open: ``tests:startup_mc_tt_m40``.
       The same deck started under ngspice's default behaviour and latched under the kit's compatibility mode (ngbehavior=hsa), which signoff uses, so the state sits near the edge of its basin.
