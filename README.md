# coign

coign is a Magic Tcl library of analog layout primitives for SKY130. Each generator paints one cell from nothing but the PDK's layers, writes it as NAME.mag and writes a matching SPICE subcircuit NAME.spice beside it, so that a layout can be driven from a script and checked against its own netlist. We prove the library with bg_ua, a microwatt current-mode bandgap reference with a five-output bias tree, built from coign primitives alone. Its specification is locked in signoff/bg_ua.limits.toml.

This release holds the library: the PNP array (`coign::pnp_array`), the guard ring (`coign::guardring`), the res_xhigh_po array (`coign::res_array`), the MOS device, pair and mirror (`coign::device`, `coign::pair`, `coign::mirror`) and the MIM capacitor (`coign::cap`), each signed off through its case cells, and `coign::check`, which signs off one cell from a script with signoff's DRC and LVS and coign's own layout rule check. bg_ua exists as a sized schematic with its static, mismatch, startup, noise, tc1 and loop benches, judged against the specification on the schematic, where it meets every binding row but the start-up row, which fails after a supply dip or a short interruption. Its layout and what is not built yet stand on the open list, signoff/pending, which `make test` prints.

## Set-up

A fresh machine needs two commands, from the project's root:

```
make        # builds every case cell and the bg_ua netlist from source into build/
make test   # runs coign's own tests, then signoff on every configuration
```

The project needs these tools on PATH: `signoff`, Magic, Netgen, ngspice and tclsh, with the sky130A PDK under `$PDK_ROOT`. It also needs tcllib (the Debian package tcllib), whose json package reads signoff's report.json in `coign::check` and benches/bg_ua/vref_check.tcl. The generators load without it. `.ci/run` installs the Debian packages the build uses and calls `make test`. The sign-off is the machine's `signoff` command. Its last line decides, and only SIGNOFF PASS is signed off.

## Using the library

coign is loaded into Magic after the PDK's magicrc:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc coign.tcl
coign::setup -out build/mine
coign::pnp_array q -device pnp_05v5 -ratio 1:8 -pattern centroid3x3 -dummies ring
coign::guardring -around {q} -type ptap
coign::check q
```

This writes build/mine/q.mag and build/mine/q.spice, then guard_q, which places q inside a ptap ring. `coign::check q` runs signoff's DRC and LVS on q and guard_q and the layout rule check on both, and raises an error if anything fails. doc/coign.md describes each primitive, its options and its ports.

## What is where

| Path | Holds |
| --- | --- |
| coign.tcl, coign/ | the library: PDK rules, cell core, SPICE writer, the PNP and guard ring generators, coign::check and the layout rule check |
| tests/cases/ | one script per signed-off case cell, and inputs of the project's own tests |
| tests/run.tcl, tests/run_case.tcl | the project's own tests, and the runner that builds one case in Magic |
| tests/rule_cases.tcl, tests/layout_check_all.tcl | the rule check's negative cases, and its runner from tclsh (`make rules`) |
| tests/faults/ | deliberate test-bug patches that signoff plants in a copy of the project |
| benches/coign/ | testbenches of the case cells, and the resistor and MOS mismatch studies |
| design/bg_ua/ | the bg_ua schematic (bg_ua.spice, hand-written), the hand-sizing script, the sizing it writes (sizing.tcl) and the parts generated from it (parts.spice) |
| benches/bg_ua/ | the benches of bg_ua (static, mismatch, startup, noise, tc_with_tc1.tcl for the TC with the resistors' tc1 and loop.tcl for the loop gain), the generator of their live-state nodesets (live_nodes.tcl), the guards that read the static and startup benches' logs for the planted faults (static_guard.tcl, startup_guard.tcl), the check of VREF against the hand formula (vref_check.tcl), and two start-up studies that CI does not run (startup_offset.tcl with a forced amplifier offset, startup_mc.tcl with mismatch samples) |
| signoff/ | sign-off configurations, the locked specification and the open list |
| doc/ | library description, the bg_ua design and its sizing, the studies, the CI budget and the design review |

## Sign-off

| Configuration | Kind | Cells | Checks that apply |
| --- | --- | --- | --- |
| signoff/coign.toml | cells | every case cell of tests/cases/ | lock, drc, lvs, pex, lef, original, logic (through each cell's bench), spec, faults |
| signoff/bg_ua.toml | analog | bg_ua (schematic only so far) | lock, spec (on the schematic until the layout exists), faults; `make signoff` then runs benches/bg_ua/vref_check.tcl on its run folder |

Each PNP array case has a bench that drives the same current into every PNP unit and prints the unit count that the EN group shows against E1 (`ratio`). The drawn count is 8, or 24 for q24, and the rows allow 5 % either side, so a unit that is missing or wired to the wrong group fails. The resistor, MOS and capacitor cases have benches of their own, which doc/coign.md describes.

Four planted faults show what DRC and LVS can't see. pnp_dummies_deleted and res_dummies_deleted make the arrays draw no dummies, guardring_side_removed leaves out one side of the ring, and mirror_not_mirrored draws a mirror without its mirrored right half. signoff applies each patch to a copy of the project, rebuilds the cases and runs `make rules`, which must fail on `dummies`, `ring` and `centroid`.

bg_ua's static_dead_core fault cuts branch B of the core below VB. On that copy the static bench must refuse to print any figure at any temperature, which `tclsh benches/bg_ua/static_guard.tcl` reports as `refused at every temperature`. The startup_drain_open fault moves the drains of the start-up's kick off VG, and on that copy the startup bench must not settle within 100 µs at ss and -40 °C, which `tclsh benches/bg_ua/startup_guard.tcl` reports. doc/bg_ua.md describes the schematic and its benches.
