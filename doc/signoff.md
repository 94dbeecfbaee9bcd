# Sign-off

Sign-off is the `signoff` command with the configuration `signoff/stup.toml`, which includes the locked limits `signoff/stup.limits.toml`. `make test` runs it whole after the tests. Only a last line of `SIGNOFF PASS` is signed off. While parts of the regulator are missing, the run ends `SIGNOFF OPEN`, and `signoff/pending` lists every row, cell, fault, view and study that is not met or not built yet.

## Run time

The first whole run took 73 s on the 8 cores of the development machine, with the command

    signoff run -j 8 signoff/stup.toml

It covered drc, lvs and pex of stup_bias, the bias and bias_startup rows at the six corners (36 simulations of the extracted cell), the rebuilt views and the three faults. The same run after the cascode on M1 was added took 81 to 83 s. With the second start-up, the bias rows now read settled transients, the bias_iref_mc row adds 360 mismatch runs and the start-up rows t_on and peak ride on bias_startup, and the whole run took 92 s. The DC rows of the whole block on its schematic add the dc bench at the six corners, both supplies and both loads, its 720 mismatch runs for vout_mc and the pd bench, and the whole run then took 302 s, 242 s of it in the spec rows. The loop and psrr benches over their grids, and the dc bench's time step held to 100 ns, brought the whole run to 474 s, 407 s of it in the spec rows, within a CI run of 13 min 55 s. With the three faults of the capacitor cell, which run on the schematic, the spec rows took 291 s and the six faults 63 s in the CI run on a clean clone, and the CI run took 10 min 40 s. The release benches add 372 runs of the extracted bias cell for the rows bias_t_on_release and bias_t_on_release_mc and 24 runs of the block's pd_release bench, and the spec rows then took 496 s and the six faults 76 s, within a CI run of 14 min 35 s. The ramp and startup benches add 24 runs each on the top schematic, the ramp bench with six starts and a slow sweep of the supply in every run, and startup_removed adds 24 more. In the CI run on a clean clone of the commit that recorded the bias cell's run-latch study, the spec rows took 582 s and the seven faults 74 s, within a CI run of 15 min 53 s. With the resistor chain guard, the fall of the supply in the ramp bench, the supply-step protection in stup_ota and the fault clamp_removed, which runs the ramp bench over its grid, the spec rows took 911 s and the eight faults 728 s on a machine of 2 cores, in the CI run on a clean clone of the commit before the one that recorded this figure. The CI run on a clean clone of commit 723eb21, held to two cores of the development machine with taskset, took 107 min in all. `make size` took 25 min, the tests 4 min, the spec rows 56 min and the eight faults 21 min. Of the spec rows, the 756 runs of the dc bench took 29 min and the 372 runs of the bias release bench 9 min, and of the faults clamp_removed, which runs the ramp bench over its grid, took 14 min. That is beyond the 60 min that CI may take on two cores. Three changes shorten it without leaving out a run of any row. The dc and pd benches hold ngspice's step to 200 ns instead of 100 ns, which gave the same printed vout in each of the dc bench's 756 runs and voided the same six, in about 60% of the time per run. The loop and supply-gain benches take their operating point in steps of 0.5 us instead of 0.3 us (see the block's data sheet, Benches), and `make size` tries three CQ candidates instead of five. The CI run on a clean clone of commit decb2b8, which made these changes, took 33 min on the 8 cores of the development machine, with `make size` in 5.5 min, the tests in 3 min, the spec rows in 670 s and the eight faults in 778 s, most of it in clamp_removed. Scaled from the two-core run of 723eb21 by the runs that the changes shorten, the same run would take about 85 min on two cores, still beyond 60 min, and that stands open. The runs of the later cells add to this figure, and each new cell should record the whole run's time here again.

## Faults

| Fault | Patch | Must fail |
| --- | --- | --- |
| bias_resistor_shorted_lvs | a met1 strap shorts the bias resistor in the layout | lvs |
| bias_resistor_shorted_iref | the same patch | the bias_iref row |
| bias_startup_removed | the start-up's kick chain is taken out of the bias netlist, and so out of the layout drawn from it | the bias_startup row |
| miller_quartered | the Miller capacitor shrinks to a quarter in the capacitor cell | the pm row |
| miller_eightfold | the Miller capacitor grows eightfold in the capacitor cell | the ugf row |
| back_gate_capacitor_removed | the back-gate capacitor is left out of the capacitor cell | the psrr row |
| startup_removed | the start-up's kick chain is taken out of the bias netlist that the top schematic uses | the vout_startup row |

Each patch lies in `tests/faults/`, and signoff applies it to a copy of the project and runs the named check there. For the three faults of the bias cell it first rebuilds the layout with `make layout`. The three faults of the capacitor cell and startup_removed change the committed schematic only, and their rows run on the schematic. With the kick chain removed, vout never enters the window at 16 of the 24 points of vout_startup, whose runs then give no value.
