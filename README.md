# coign

coign is a Magic Tcl library of analog layout primitives for SKY130. Each generator paints one cell from nothing but the PDK's layers, writes it as NAME.mag and writes a matching SPICE subcircuit NAME.spice beside it, so that a layout can be driven from a script and checked against its own netlist. We prove the library with bg_ua, a microwatt current-mode bandgap reference with a five-output bias tree, built from coign primitives alone. Its specification is locked in signoff/bg_ua.limits.toml.

This release holds the library core, the PNP array of the bandgap core (`coign::pnp_array`) and the guard ring (`coign::guardring`), signed off as the library's first cases, and `coign::check`, which signs off one cell from a script with signoff's DRC and LVS and coign's own layout rule check. The rest of the library and bg_ua itself stand on the open list, signoff/pending, which `make test` prints.

## Set-up

A fresh machine needs two commands, from the project's root:

```
make        # builds every layout and netlist from source into build/
make test   # runs coign's own tests, then signoff on every configuration
```

The project needs these tools on PATH: `signoff`, Magic, Netgen, ngspice and tclsh, with the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages the build uses and calls `make test`. The sign-off is the machine's `signoff` command. Its last line decides, and only SIGNOFF PASS is signed off.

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
| benches/coign/ | testbenches of the case cells |
| signoff/ | sign-off configurations, the locked specification and the open list |
| doc/ | library description and the design review |

## Sign-off

| Configuration | Kind | Cells | Checks that apply |
| --- | --- | --- | --- |
| signoff/coign.toml | cells | q, q_bare, q24, q_small, guard_q, guard_q24_ntap | lock, drc, lvs, pex, lef, original, logic (through each cell's bench), spec, faults |

Each case cell has a bench that drives the same current into every PNP unit and prints the unit count that the EN group shows against E1 (`ratio`). The drawn count is 8, or 24 for q24, and the rows allow 5 % either side, so a unit that is missing or wired to the wrong group fails.

Two planted faults show what DRC and LVS can't see. pnp_dummies_deleted makes pnp_array draw no dummies, and guardring_side_removed leaves out one side of the ring. signoff applies each patch to a copy of the project, rebuilds the cases and runs `make rules`, which must fail on `dummies` and on `ring`.
