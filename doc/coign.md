# The coign library

coign draws analog cells for sky130A in Magic. Every generator checks all of its options first and refuses bad input with a Tcl error that names the option and the values it allows. Only then does it paint. A finished cell is written as NAME.mag and NAME.spice together, or not at all. The SPICE subcircuit is written by the generator from what it drew, one instance a line, and never carries m= (a repeated device is a repeated instance).

Coordinates are microns on the 5 nm grid. `coign::setup` switches Magic to internal units and snaps to them, because Magic saves a cell on the 10 nm lambda grid otherwise and a 5 nm coordinate reads back at twice its size.

## Core commands

| Command | Does |
| --- | --- |
| `coign::setup ?-out DIR? ?-kit sky130A?` | sets the folder that cells are written to (default: the current folder) and checks the kit |
| `coign::lef NAME` | writes NAME.lef beside a written cell with Magic's `lef write` |
| `coign::rect`, `coign::ring`, `coign::contact` | paint a box, a closed ring, or a contact area (licon, mcon, via1 and up) |
| `coign::pin NAME LAYER BOX` | labels a port on metal, numbered by its place in the .subckt line |
| `coign::intent KEY VALUE` | records the cell's intent as a Magic property `coign_KEY` |

A contact is painted as an area, and Magic lays the cuts when it writes GDS. coign keeps metal 0.1 µm beyond every via area, which clears the one-sided enclosure rules.

## coign::pnp_array

```
coign::pnp_array NAME -device pnp_05v5 -ratio 1:N -pattern P ?-dummies ring|none? ?-size 3.40|0.68?
```

| Option | Values | Default |
| --- | --- | --- |
| -device | pnp_05v5 | pnp_05v5 |
| -ratio | 1:8 with centroid3x3, 1:24 with centroid5x5 | required |
| -pattern | centroid3x3, centroid5x5 | required |
| -dummies | ring (a ring of dummy units around the matched ones), none | ring |
| -size | emitter side in µm: 3.40 gives sky130_fd_pr__pnp_05v5_W3p40L3p40, 0.68 gives W0p68L0p68 | 3.40 |

| Port | Is |
| --- | --- |
| E1 | emitter of the single centre unit (Q1 of the bandgap core) |
| EN | emitters of the N units around it (Q2) |
| B | bases of all matched units |
| C | collector, the substrate tap grid (VSS). Every dummy has emitter, base and collector on C |

Each unit is painted by coign. The emitter is a square of pdiff with its contacts up to a metal1 pad. The base is an n-well with the PNP marker (Magic's nbase) holding a closed nsubdiff ring, and the collector is a psubdiff grid that runs through every channel between units and around the array. Magic takes a unit as the kit's fixed device only when the emitter area is exactly that device's (11.55 to 11.57 µm² for W3p40L3p40), so the emitter side is fixed by -size.

| Dimension (3.40 µm unit) | µm |
| --- | --- |
| emitter side | 3.40 |
| emitter to base ring | 0.40 |
| base ring width | 0.41 |
| n-well beyond the base ring | 0.20 |
| channel between n-wells | 1.40 |
| unit pitch | 6.82 |

The matched units fill the centre of the grid with the single E1 unit in the middle, so both groups have their centroid on the array's centre. With a ring of dummies, the 1:8 array is 5 by 5 units:

```
d  d  d  d  d
d  N  N  N  d
d  N  1  N  d
d  N  N  N  d
d  d  d  d  d
```

The bases of the matched units are joined by metal1 straps across the channels. Each dummy is covered by one metal1 plate that also contacts the collector grid around it. Each emitter pad takes a via1 to a metal2 stub. E1 stubs run up and EN stubs run down into the channel next to them, where one metal2 track a group runs out to the left edge. There each group has a vertical metal3 bus, which carries its port. Stubs of the two groups never cross, because each channel holds the E1 track of the row below it and the EN track of the row above it.

The cell records `coign_pattern`, `coign_ratio`, `coign_dummies`, `coign_centroid` (1, the cell claims a common centroid), `coign_device`, `coign_size` and `coign_groups` as properties for the layout rule check.

## coign::res_array

```
coign::res_array NAME -w W -segments {NAME COUNT ...} ?-l L? ?-interdigitate? ?-dummies N? ?-device res_xhigh_po?
```

| Option | Values | Default |
| --- | --- | --- |
| -device | res_xhigh_po | res_xhigh_po |
| -w | segment width in µm: 0.35, 0.69, 1.41, 2.85 or 5.73, the kit's fixed models sky130_fd_pr__res_xhigh_po_0p35 and so on | required |
| -l | segment length in µm, 0.51 or more, on the 5 nm grid | 10 |
| -segments | resistor names (a letter, then letters and digits) with their segment counts, each 1 or more | required |
| -interdigitate | place the segments so that every resistor's centroid is the array centre | blocks in the given order |
| -dummies | dummy segments at each end of the row | 0 |

| Port | Is |
| --- | --- |
| NAME_a, NAME_b | the two ends of each named resistor, on metal2, in the order of -segments |
| SUB | the substrate tap frame, and the third terminal of every segment |

Every segment is a vertical strip of 2 kΩ/sq poly. Magic calls the body layer xpolyres (also uhrpoly) and the heads xpolycontact (xpc); its layer named xhrpoly is the 300 Ω/sq body of res_high_po and is not used here. Each head is 2.16 µm of xpc at the full segment width, carrying li, an mcon area and a metal1 pad. Magic extracts the length as the drawn body plus 0.16 µm, so coign draws the body 0.16 µm shorter than -l, and the extracted l equals -l. The body must be at least 0.35 µm long as well as wide (P+ poly.1a in Magic's rules), so the shortest segment is 0.51 µm, a little above the 0.50 µm that the kit's own device generator starts from. The segments stand in one row at a pitch of W + 0.40 µm, inside a frame of psubdiff tap 0.41 µm wide that keeps 0.50 µm from the poly (the kit asks for 0.48 µm from a precision resistor to diffusion).

Each resistor's segments are joined in series in column order. The link after a resistor's first segment is at the top, the next at the bottom, and so on, so the chain snakes up and down the row and its two ends leave on the side that the count gives: NAME_a always at the bottom, NAME_b at the bottom for an even count and at the top for an odd one. Every active head takes a via1 to a metal2 stub. A link is a metal3 track between the stubs of two columns, with via2 at both ends. Tracks of one side share a row when they do not overlap, and rows are 0.70 µm apart beyond the heads. An end runs on in metal2 past all tracks, where it carries its port.

Dummies have both heads strapped in metal1 straight to the frame, so both ends and the body's substrate terminal are one net (SUB). The .spice has one instance a segment (`XR_R0_0 R0_a R0_n1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10`) and one a dummy (`XD_0 SUB SUB SUB ...`).

### Interdigitation

With -interdigitate the columns are numbered by their distance from the array centre, and every resistor takes its columns in mirrored pairs, +p and −p, so its centroid lies on the centre column exactly. A resistor of odd count can't do that with pairs alone. One resistor of odd count takes the centre column. Any other resistors of odd count are paired, and each pair takes a triple of places: one gets a, b and −(a+b), and the other gets the mirror −a, −b and a+b, again with the centroid on the centre. When the number of odd resistors is even, the centre column holds a filler dummy. When a triple needs a place beyond the row, the row grows and the places that no resistor needs hold filler dummies. The remaining pairs are handed out from the centre outwards, each to the resistor that has the smallest share of its pairs so far, so that each resistor is spread along the row.

A resistor of one segment must sit on the centre column. Two such resistors are refused, and so is one with an even number of odd-count resistors in all, because the centre would then belong to two.

For example, `coign::res_array ex -w 0.35 -segments {R0 4 R1 8 R2 3} -interdigitate -dummies 1` gives 17 columns (D is a dummy):

    D R1 R1 R0 R1 R2 R1 R0 R2 R0 R1 R2 R1 R0 R1 R1 D

R2 holds the centre and the places 3 to either side, R0 the places 1 and 5, and R1 the rest. The request's call `coign::res_array r -device res_xhigh_po -w 0.35 -segments {R0 4 R1 20 R2 18} -interdigitate -dummies 2` has only even counts, so its 42 active columns sit half a pitch either side of the centre with no filler. bg_ua's first sizing (R0 4, R1a 32, R1b 32, R2 17 and three degeneration resistors of 7, at 1.41 by 96 µm) has four resistors of odd count, so it gets one filler dummy in the centre column and 107 columns between its end dummies.

Without -interdigitate the resistors stand in blocks in the order given, and the cell makes no centroid claim.

The cell records `coign_pattern` (interdigitated or blocks), `coign_centroid`, `coign_device`, `coign_w`, `coign_l`, `coign_segments`, `coign_groups` (the resistor names), `coign_dummies` (the count at each end) and `coign_substrate` (SUB).

### Resistance

signoff simulates the kit's scalable model of the combined model set, so the hand value of one segment at 27 °C is

R = 2000 Ω · (L − 0.0592) / W' + 2 · 188.2 Ω·µm / (W' + 1.41)

with W' = W − 0.056 − 0.0672 · max(0.69 − W, 0) in µm. One 0.35 by 10 µm segment is 73.55 kΩ, so R0 of r (four segments) is 294.19 kΩ. The body has a first-order temperature coefficient of −2.47e-3 /K at 25 °C in this model, but ngspice does not apply it, because the kit writes the body as an expression of its own voltage, so a segment is flat over temperature in simulation. The benches of the array cases put 1 V across every resistor and report R0 in kΩ and each other resistor against R0. tests/res.tcl also simulates R0 of r from Magic's extraction in ngspice at tt and 27 °C and compares it with this hand value.

## MOS rows: coign::device, coign::pair and coign::mirror

```
coign::device NAME -device D -w W -l L ?-fingers F? ?-stack N? ?-well NET?
coign::pair NAME -device D -w W -l L -fingers F ?-stack N? -style abba|ab ?-dummies N?
coign::mirror NAME -device D -l L ?-w W? ?-stack N? -ratios {r1 r2 ...} ?-dummies N?
```

| Option | Values | Default |
| --- | --- | --- |
| -device | nfet_01v8, pfet_01v8, pfet_01v8_lvt | required |
| -w | finger width in µm for a device or pair; unit width for a mirror, whose fingers are each half of it | required, 1 for a mirror |
| -l | gate length of the device in µm, split over the -stack gates | required |
| -fingers | fingers of the device, or of each side of a pair | 1 for a device |
| -stack | gates in series in every finger, each -l/N long | 1 |
| -well | (device, PMOS only) the name of the n-well's port | B |
| -style | abba (common centroid) or ab (alternating, centroids a finger apart) | required |
| -ratios | one whole number a mirror output, in units of the reference | required |
| -dummies | dummy fingers at each end of the row | 0 |

Each gate must have a model: 0.15 to 20.2 µm long (0.35 µm for pfet_01v8_lvt) and 0.42 µm wide or more. A longer device is a -stack of legal gates, so the SPICE writer repeats the series instances (`XM0_0 D G n_M0_1 B ...` and `XM0_1 n_M0_1 G S B ...`). A finger is at most 20 µm wide, because the tap frame sits beyond the routing and the middle of a wider finger would be more than 15 µm from its nearest tap (LU.3).

| Cell | Ports |
| --- | --- |
| device | D, G, S, B (or the -well net) |
| pair | DA, DB, GA, GB, S (the common source), B |
| mirror | REF (the reference's drain and every gate), OUT1 to OUTn, S, B |

All three are one row of vertical fingers on a diffusion strip of the finger width. Neighbouring fingers share the diffusion between them where they share a net, so a device's fingers alternate source and drain, and the two sides of a pair meet at their common source. Where two neighbours share no net the diffusion is broken by a 0.40 µm gap. Each diffusion region between gates is 0.40 µm wide with one column of licon, li and mcon and a 0.36 µm metal1 strap. The gates of one finger in series are 0.27 µm apart with no contact between them. Every gate has a poly head below the diffusion with its licon, li, mcon and metal1 pad.

Routing runs on horizontal metal2 tracks, 0.40 µm wide at a 0.80 µm pitch: one track a source or drain net above the row, reached by the metal1 straps, and one track a gate net below it, reached by metal1 stubs from the gate pads, with a via1 where a strap meets its own track. A net with tracks on both sides (REF of a mirror) is joined by a metal3 link at the left end. Ports sit on their tracks. Every cell is closed by a tap frame 0.41 µm wide around the row and its tracks: psubdiff for nfet_01v8, nsubdiff inside an n-well that reaches 0.18 µm beyond the frame for a PMOS. The bulk tracks run onto the frame, and the bulk port is labelled on it. A PMOS cell records `coign_well` and an NMOS cell `coign_substrate`, so a ptap ring joins the substrate of an NMOS cell and leaves a PMOS cell's well as a port of its own.

Dummies stand at both ends of a pair or mirror row, each in its own diffusion island, with gate, source, drain and bulk on B. A dummy of several gates in series has a contacted region between its gates, so that every gate of it is on the rail.

### Pair styles

With -style abba the fingers follow A B B A A B B A and so on, which needs an even -fingers. The row reads the same from both ends and shares every diffusion region, and both sides have their centroid on the row's centre. With -style ab the fingers alternate A B A B. Every other boundary then has no net in common, so the diffusion is broken there, and the two centroids stay a finger apart. An ab pair makes no centroid claim. The request's pair `coign::pair ota_in -device pfet_01v8 -w 4 -l 2 -fingers 4 -style abba` is one island of eight fingers:

    DA A S B DB B S A DA A S B DB B S A DA

### Mirror placement

Every unit of a mirror, the reference and each unit of every output, is two fingers of half the unit width. The first fingers of all units make the left half of the row, and the right half is the left half reversed, so each unit's two fingers stand at mirrored places and every output's centroid is the row's centre, whatever its ratio. The right half is drawn as the mirror image of the left, diffusion breaks included, so that the places stay mirrored to the grid step. In the left half the units of one output stand together, so that they share their drains. An output of odd count then ends on its drain, and the next output needs a break, so coign puts one odd output at the outer end and the others towards the centre, where the last one meets its own mirror image. For the request's `coign::mirror bias -device nfet_01v8 -l 4 -ratios {1 1 2 2 4} -dummies 1` the left half, from the outer end, is

    REF OUT5 OUT5 OUT5 OUT5 OUT3 OUT3 OUT4 OUT4 OUT1 OUT2

and the row is a dummy, those eleven fingers, the same eleven in reverse order, and a dummy.

The cells record `coign_device`, `coign_w`, `coign_l` (each gate's length), `coign_stack` and, for pairs and mirrors, `coign_pattern`, `coign_centroid`, `coign_groups` (the drain nets DA DB, or REF and the outputs), `coign_common` (S and B) and `coign_dummies`.

## coign::cap

```
coign::cap NAME -c FARADS
coign::cap NAME -w W -l L
```

coign::cap draws one sky130_fd_pr__cap_mim_m3_1, the MIM capacitor between a metal3 bottom plate and the mimcap top plate. It is sized either by its value or by its plate, never both.

| Option | Values | Default |
| --- | --- | --- |
| -c | capacitance in farads, plain (1e-12) or with a SPICE scale (1p, 1pF, 470f), from 9.245 fF to 1.818 pF. The plate is the square that holds it | either -c or -w with -l |
| -w | plate width in µm along x, 2.00 to 30.00, on the 5 nm grid | |
| -l | plate length in µm along y, the same range | |

| Port | Is |
| --- | --- |
| TOP | the top plate, on metal4 |
| BOT | the bottom plate, on metal3 |

The plate limits are those of the kit's own cap_mim_m3_1 generator in sky130A.tcl (2 to 30 µm a side). coign refuses a call with both forms or neither, one of -w and -l alone, a value that is not a number (Inf and NaN included), zero or negative, a side off the grid, and a plate or value outside those limits. It writes nothing in that case.

### Geometry

The plate is one rectangle of mimcap, W by L, with its lower left corner at the origin. The metal3 bottom plate reaches 0.20 µm beyond it on three sides (capm.3 asks for 0.14 µm) and 1.00 µm on the left, where BOT is labelled. The top plate is contacted by a strip of mimcc 0.80 µm wide along its right edge, 0.20 µm inside the plate, and a metal4 strip 0.10 µm wider than the contact on every side carries TOP. Magic lays the via3 cuts in the mimcc area when it writes GDS.

We contact the top plate along one edge only, where the kit's generator covers the whole plate by default. Magic's tech file keeps the MIM layers out of plane order, so in extraction the top plate never shields metal4 from metal3. Every µm² of mimcc or metal4 over the bottom plate then counts as about 84 aF of wiring between TOP and BOT, on top of the device itself. Full coverage would add 43 fF to the 1 pF case (4.3 %), and the strip adds 3.8 fF. Note that the strip leaves more of the top plate in series with the device, and the kit models no resistance for it.

When the cell is placed, other metal3 must keep 1.34 µm from the plate (capm.11 in Magic's rules) and 1.2 µm from the bottom plate (capm.2b_a in the KLayout deck), unless it joins the bottom plate.

The .spice has one instance in the form that Magic extracts, with the top plate first and w along x:

```
.subckt c1p TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends
```

The cell records `coign_device` (cap_mim_m3_1), `coign_w`, `coign_l` and `coign_c`, the hand value of the drawn plate in farads.

### Capacitance

The combined model set that signoff simulates (sky130A/libs.tech/combined) defines the device in continuous/models_capacitors.spice, with its parameters in continuous/parameters_cap_nom.spice. Both tt and ss use the nominal cap parameters, so the hand value is

C = Ca · (W + dW) · (L + dW), with Ca = 2.0 fF/µm² and dW = 0.15 µm.

As area and perimeter terms this is 2.0 fF/µm² of area, 0.15 fF/µm of perimeter and a constant 0.045 fF. The kit's Magic generator and its older rescap tables quote 0.19 fF/µm of perimeter, which the combined model does not use. At 1 pF the two differ by 0.35 %.

With -c, the side is √(C / Ca) − dW rounded to the 5 nm grid, which puts the plate within about 0.02 % of the asked value at 1 pF. For example, `coign::cap c1p -c 1p` gives a 22.21 µm square of 999.94 fF.

| Case | Call | Plate (µm) | By hand (fF) | Bench (fF) |
| --- | --- | --- | --- | --- |
| c1p | `coign::cap c1p -c 1p` | 22.21 × 22.21 | 999.94 | 1004.95 |
| c_wl | `coign::cap c_wl -w 10 -l 20` | 10 × 20 | 409.05 | 413.57 |

The benches put 1 V AC at 1 MHz across TOP and BOT of the extracted cell and report C = |I| / (2π f V) as c_pf. Their figure includes Magic's wiring capacitance between the plates, which is why it lies 0.5 to 1.1 % above the hand value. The spec rows allow 5 % either side of the hand value. tests/cap.tcl also simulates c1p from Magic's LVS extraction, which holds the device alone, and compares it with the hand value.

## coign::guardring

```
coign::guardring -around {CELLS} -type ptap|ntap ?-name NAME? ?-net NET?
```

A guard ring is drawn in a cell of its own that places the cells it guards. Each cell named in -around must already be written in the out folder (NAME.mag and NAME.spice). They are placed left to right on a common bottom edge, 1.27 µm apart, each instance carrying the name of its cell. The ring is one closed loop of tap, 0.41 µm wide, with licon, li, mcon and metal1 along the whole loop, around the bounding box of the placed cells.

| Option | Values | Default |
| --- | --- | --- |
| -around | the written cells that the ring goes around, each once | required |
| -type | ptap (psubdiff on the substrate), ntap (nsubdiff in an n-well of its own) | required |
| -name | name of the new cell | guard_ followed by the cell names, joined by _ |
| -net | name of the ring's port | VSS for ptap, VDD for ntap |

The spacing from the cells' bounding box is the widest rule that can meet the ring there. A ptap ring keeps 0.28 µm (metal1 next to a wide plate). An ntap ring keeps n-well spacing (1.27 µm) between its well and the box, and its well reaches 0.215 µm beyond the tap on both sides, so that the well is at its minimum width of 0.84 µm. The licon cuts of each side stop short of the corners, where cuts from two sides would come closer than licon spacing.

The ring net is the new cell's first port. Every port of a placed cell is labelled again in the new cell as CELL_PORT, on a patch of the pin's own metal, so a parent can reach it. A ptap ring is the substrate, so a placed cell's substrate port (its `coign_substrate` intent, C for a PNP array) joins the ring net and gets no label of its own. The .spice holds the subcircuits of the placed cells ahead of the new one:

```
.subckt guard_q VSS q_E1 q_EN q_B
Xq q_E1 q_EN q_B VSS q
.ends
```

The cell records `coign_kind guardring` and `coign_rings`, a list with one entry a ring (`type ptap net VSS around q`), which the layout rule check and coign::check read. The request's own call `coign::guardring -around {q ota_in} -type ptap` gives the cell guard_q_ota_in, and `coign::check q` then judges that ring as well, because it checks every ring recorded around the cell.

The ring refuses an empty -around list, a cell that is not written in the out folder, a cell named twice, an unknown type, a -name equal to a guarded cell and a -net that clashes with a relabelled port, and writes nothing.

## Checking a cell

```
coign::check NAME ?-folder DIR?
```

coign::check signs off one written cell from a script. It finds the ring cells in the folder whose `coign_rings` names the cell, writes a configuration for the cell and those rings under build/check/NAME/ (kind cells, kit sky130, row = false, the folder as mag_path), and runs `signoff run` on it with `--only drc,lvs` from the project root. The DRC and LVS are the sign-off's own; coign::check only reads build/signoff/coign_check_NAME/report.json. Then it runs the layout rule check on the cell and on each ring cell it found. With the cases built, `coign::check q -folder build/cases` judges q and guard_q.

The result is a dict:

| Key | Holds |
| --- | --- |
| drc | status and items of signoff's drc check |
| lvs | status and items of signoff's lvs check |
| rules | status and items of the layout rule check |
| cells | the cell, then the ring cells judged with it |

Only a status of pass passes. Any failing part raises a Tcl error that names every failing item, and the dict goes with it in the error code (`COIGN CHECK parts`). A missing signoff, a missing or garbled report.json, a report without the drc or lvs check, or a check that names no item of a judged cell is an error as well, never a pass.

## The layout rule check

RC extraction can't see an open guard ring, a missing dummy or a lopsided array, so coign has its own check for them. `coign::layout_check NAME ?-folder DIR?` flattens and extracts the cell in a separate Magic process and reads three things: the intent properties of the cell as written, the flattened geometry, and the extracted device list. It never asks the generator, so a cell edited after it was drawn is judged as it stands. It also runs from plain tclsh, which is how the planted layout faults use it (`make rules`).

| Rule | Applies when | Passes when |
| --- | --- | --- |
| ring | the cell records `coign_rings` | the tap of the ring's type, outside the boxes of the guarded instances, blocks a flood fill from outside from reaching any of those boxes |
| dummies | the cell records `coign_dummies` | a ring of dummies asks for (N+2)² − N² of them around a centroidNxN array, and each lattice place of that ring holds a device with every terminal on one net |
| dummies (res_xhigh_po) | the cell records `coign_device res_xhigh_po` and `coign_dummies N` | the first N and the last N segments of the row, by body centre, are dummies: both ends and the substrate terminal on one net. A segment that is neither a dummy nor on the series chain of one named resistor fails |
| dummies (MOS rows) | the cell records a MOS `coign_device` and `coign_dummies N` | the first and the last N × `coign_stack` gates of the row are dummies, with gate, both diffusions and bulk on one net |
| centroid | the cell records `coign_centroid 1` | each group's centroid lies less than one 5 nm grid step, on each axis, from the centre of the matched units' bounding box |

The flood fill runs on a grid made of the rectangle edges themselves, so a gap of one grid step is found exactly. Free space also moves diagonally, because Magic does not join two tap shapes that touch only at a corner. A unit's centre is the centre of its emitter, the pdiff inside the base region that holds Magic's device point. A device whose emitter sits on a group net counts for that group, and a device that is neither a dummy nor on a group net is reported. Every failing item names the rule, the cell and a place in microns: the point where the leak crosses the ring, the empty lattice place of a missing dummy, or the centroid of the worst group.

For a resistor array, a segment's centre is the centre of its body (xpolyres) under Magic's device point, and a segment belongs to the resistor whose NAME_a or NAME_b port its series chain reaches. The same centroid rule then applies to each resistor.

For a MOS row, a gate's centre is the centre of its gate region (Magic's nmos, pmos or pmoslvt) under the device point. A gate belongs to the group whose drain net its series chain reaches, where the chain runs through every diffusion net that is not common (`coign_common`), so the gates of a stacked finger all count for its drain.

The rule check knows the pnp_05v5 arrays, the res_xhigh_po arrays, the MOS rows and the rings. Each new generator that records dummies or a centroid brings its own device rule.

## Cases

| Case | Call |
| --- | --- |
| q | `coign::pnp_array q -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies ring` |
| q_bare | the same with `-dummies none` |
| q24 | `-ratio 1:24 -pattern centroid5x5 -dummies ring`, the array of bg_ua |
| q_small | q with `-size 0.68` |
| guard_q | `coign::guardring -around {q} -type ptap` |
| guard_q24_ntap | `coign::guardring -around {q24} -type ntap -name guard_q24_ntap` |
| r | `coign::res_array r -device res_xhigh_po -w 0.35 -segments {R0 4 R1 20 R2 18} -interdigitate -dummies 2`, the request's line |
| r_bg | `-w 1.41 -l 96 -segments {R0 4 R1a 32 R1b 32 R2 17 RD1 7 RD2 7 RD3 7} -interdigitate -dummies 2`, bg_ua's first sizing |
| r_blocks | `-w 0.69 -l 5 -segments {R0 4 R1 8 R2 3} -dummies 1`, no interdigitation |
| r_bare | the request's line without dummies |
| guard_r | `coign::guardring -around {r} -type ptap` |
| r_wide | `-w 2.85 -l 20 -segments {A 2 B 2} -interdigitate -dummies 1` |
| r_short | `-w 5.73 -l 0.51 -segments {A 1}`, the shortest segment |
| n4 | `coign::device n4 -device nfet_01v8 -w 2 -l 0.5 -fingers 4` |
| mp3 | `coign::device mp3 -device pfet_01v8_lvt -w 20 -l 40 -stack 2 -fingers 2 -well VW`, a device in a well of its own |
| ota_in | `coign::pair ota_in -device pfet_01v8 -w 4 -l 2 -fingers 4 -style abba`, the request's pair |
| pair_ab | `coign::pair pair_ab -device nfet_01v8 -w 1 -l 1 -fingers 3 -style ab -dummies 1` |
| pair_lvt | `coign::pair pair_lvt -device pfet_01v8_lvt -w 20 -l 50 -stack 5 -fingers 4 -style abba -dummies 1`, 4,000 µm² a side as bg_ua's input pair |
| bias | `coign::mirror bias -device nfet_01v8 -l 4 -ratios {1 1 2 2 4} -dummies 1`, the request's mirror |
| bias_unit500 | `-device nfet_01v8 -w 20 -l 25 -stack 2 -ratios {1 1 2 2 4} -dummies 1`, 500 µm² units as bg_ua's bias tree |
| sink | `-device nfet_01v8 -w 20 -l 80 -stack 4 -ratios {1 1} -dummies 1`, 1,600 µm² units as the folding sinks |
| mp_lvt | `-device pfet_01v8_lvt -w 40 -l 40 -stack 2 -ratios {1 1} -dummies 1`, 1,600 µm² units as MP1 to MP3 |
| guard_q_ota_in | `coign::guardring -around {q ota_in} -type ptap`, the request's ring |
| c1p | `coign::cap c1p -c 1p`, a 1 pF MIM capacitor |
| c_wl | `coign::cap c_wl -w 10 -l 20` |

Each case is built by tests/run_case.tcl into build/cases/ and signed off in signoff/coign.toml. The project's own tests (tests/run.tcl) extract every case with Magic in a folder of their own and compare the device count, model and terminal nets with what the pattern asks, and they feed every kind of bad input to the generators. The ring cases keep the ratio bench of the array inside them, so the placed array is simulated through the ring cell's own ports.

The negative cases of the rule check are never cases of signoff/coign.toml, where they would fail the sign-off on purpose. tests/rule_cases.tcl builds them as edited copies of the good cells in build/tests/rule_cases/: a ring with a 5 nm gap, a ring with one side erased, q with one dummy erased, q with one dummy's emitter wired to EN, q with its centre unit moved by one grid step, r with its leftmost dummy erased, r with its rightmost dummy's top head cut off from the frame, r with one R0 body moved right by 20 nm, which puts R0's centroid 5 nm off centre, ota_in with one inner gate of A moved right by 20 nm (DA 5 nm off), and bias with its leftmost dummy gate turned into plain diffusion. r with one R0 body moved by 15 nm (3.75 nm off) must pass. tests/layout_check.tcl expects each to fail its rule near the edit and the good cells to pass.
