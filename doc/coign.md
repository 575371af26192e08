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

## Cases

| Case | Call |
| --- | --- |
| q | `coign::pnp_array q -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies ring` |
| q_bare | the same with `-dummies none` |
| q24 | `-ratio 1:24 -pattern centroid5x5 -dummies ring`, the array of bg_ua |
| q_small | q with `-size 0.68` |

Each case is built by tests/run_case.tcl into build/cases/ and signed off in signoff/coign.toml. The project's own tests (tests/run.tcl) extract every case with Magic in a folder of their own and compare the device count, model and terminal nets with what the pattern asks, and they feed every kind of bad input to the generators.
