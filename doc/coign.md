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
| centroid | the cell records `coign_centroid 1` | each group's centroid lies less than one 5 nm grid step, on each axis, from the centre of the matched units' bounding box |

The flood fill runs on a grid made of the rectangle edges themselves, so a gap of one grid step is found exactly. Free space also moves diagonally, because Magic does not join two tap shapes that touch only at a corner. A unit's centre is the centre of its emitter, the pdiff inside the base region that holds Magic's device point. A device whose emitter sits on a group net counts for that group, and a device that is neither a dummy nor on a group net is reported. Every failing item names the rule, the cell and a place in microns: the point where the leak crosses the ring, the empty lattice place of a missing dummy, or the centroid of the worst group.

The rule check so far knows the pnp_05v5 arrays and the rings. Each new generator that records dummies or a centroid brings its own device rule.

## Cases

| Case | Call |
| --- | --- |
| q | `coign::pnp_array q -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies ring` |
| q_bare | the same with `-dummies none` |
| q24 | `-ratio 1:24 -pattern centroid5x5 -dummies ring`, the array of bg_ua |
| q_small | q with `-size 0.68` |
| guard_q | `coign::guardring -around {q} -type ptap` |
| guard_q24_ntap | `coign::guardring -around {q24} -type ntap -name guard_q24_ntap` |

Each case is built by tests/run_case.tcl into build/cases/ and signed off in signoff/coign.toml. The project's own tests (tests/run.tcl) extract every case with Magic in a folder of their own and compare the device count, model and terminal nets with what the pattern asks, and they feed every kind of bad input to the generators. The ring cases keep the ratio bench of the array inside them, so the placed array is simulated through the ring cell's own ports.

The negative cases of the rule check are never cases of signoff/coign.toml, where they would fail the sign-off on purpose. tests/rule_cases.tcl builds them as edited copies of the good cells in build/tests/rule_cases/: a ring with a 5 nm gap, a ring with one side erased, q with one dummy erased, q with one dummy's emitter wired to EN, and q with its centre unit moved by one grid step. tests/layout_check.tcl expects each to fail its rule near the edit and the good cells to pass.
