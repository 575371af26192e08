# CI budget

CI must end within 60 minutes on the 8-core machine. Each part has its own share: bg_ua 25 minutes, bg_ua-regulated 15, coign 10, and the build with the project's own tests 5. We record the wall and CPU time of each part at every landing that changes them, so that the cost on a 2-core machine can be read off as the CPU time over two.

## bg_ua benches on the schematic

Each bench was run alone with `signoff sim signoff/bg_ua.toml BENCH --schematic -j 1`, one corner a command and the five static corners side by side, on the schematic of the landing that brought the hand sizing and the two benches. CPU time is user time. ngspice runs one thread a run.

| Bench | Corner | Runs | Wall (s) | CPU (s) |
| --- | --- | --- | --- | --- |
| static | tt | 1 | 33.5 | 33.2 |
| static | ss | 1 | 25.9 | 25.8 |
| static | ff | 1 | 24.9 | 24.7 |
| static | sf | 1 | 33.8 | 33.6 |
| static | fs | 1 | 26.4 | 26.1 |
| mismatch | tt, 27 °C | 40 samples | 22.5 | 19.1 (3.3 more in the kernel) |
| tc1 | all five, side by side | 5 | 3.8 | 15.9 |
| startup | all five, side by side | 5 | 328 | 940 |
| noise | tt, ss, ff, sf, fs, two at a time | 1 each | 2.4 to 2.7 each | 2.4 to 2.7 each (0.3 more in the kernel) |

The rows above were taken on the first schematic. The startup bench of the current one runs with 1 µs steps (it used 4 µs) and prints more figures: `signoff sim signoff/bg_ua.toml startup --schematic`, all five corners side by side while other ngspice runs shared the machine, took 1,085 s of wall time and 3,714 s of CPU time.

The static bench spends its time in 34 operating points a corner, each after a reset that reloads the models. A form of the mismatch bench that reached every sample through a 1 ms transient op took about 38 s a sample, so it was dropped for CI (doc/bg_ua.md).

## Whole runs

| Part | Command | Wall (min) | CPU (min) |
| --- | --- | --- | --- |
| bg_ua sign-off | `signoff run signoff/bg_ua.toml`, with its static_dead_core and startup_drain_open faults | 30.9 | 84.2 |
| of which spec | static, startup, noise, tc1 and loop at five corners, mismatch with 40 samples | 28.1 | |
| of which faults | the static bench on a clean and a faulted copy, and the startup bench at ss and -40 °C on each | 2.7 | |
| CI from a fresh clone | `bash .ci/run` with CI=true and an empty HOME: installs, build, tests, both sign-offs and the VREF check | 26.1 | 89.2 |

`signoff run` reports the seconds of each check, and the whole run's wall and CPU time came from `time`. Both runs shared the 8-core machine with other ngspice runs of about 3 to 5 cores, so their wall times are high. In the CI run the bg_ua spec check took 1,157 s and its faults 205 s. The startup bench takes most of the spec check, with its five corners side by side. The static_dead_core fault builds two copies of the project and runs the guard's static bench at tt on each, and startup_drain_open does the same with the startup bench cut to ss and -40 °C. The figures of the first schematic were 8.0 minutes for the bg_ua sign-off and 11.0 minutes for CI.
