# stup_bias

stup_bias is the current reference of the start-up regulator. It is a beta multiplier in weak inversion after the start-up regulators thesis (sections 4.1 and 4.2), drawn in the SKY130 5 V devices, with a start-up circuit, cascodes and power-down switches. Every other cell of the regulator takes its bias current from it.

## Circuit

The NMOS pair works in weak inversion. The diode-connected device M2 has `reference_units` unit devices, and M1 has m = 4 times as many, with the resistor R in its source. A PMOS mirror forces equal currents in both branches, so the drop across R settles at the difference of the two gate-source voltages, a PTAT voltage near n VT ln(m). The current I_ref of the M2 branch is

    I_ref = n VT ln(m) / ((1 + e) R)

in the textbook form, where e is the number of bypass devices M3 of M1's size that share M1's source (thesis section 4.1.3). This form misses the kit's devices, because M1's source sits above the substrate that holds its body, so R is sized from an ngspice sweep of the actual core (see Sizing).

The cell is drawn without the bypass (e = 0). In the thesis's process M3 halves a long resistor, but res_xhigh_po makes R only two segments of about 43 um here, while M3 costs eight 10/4 um devices and a whole branch current. The sizing step sizes both choices and keeps the one with the lower supply current at ff_hot and 3.6 V, which is e = 0 by 24% (see Sizing).

Three cascodes keep the current off the supply. The reference branch of the PMOS mirror is cascoded by a wide PMOS whose gate is the mirror's own gate, so that the mirror's drain-source voltage is the difference of the two gate-source voltages, about 145 mV at the cold corners. The output that feeds the reference diode has the same cascode. M1's drain is cascoded by two wide NMOS devices whose gate is biased by one more PMOS copy into a long NMOS diode. The output that feeds the OTA tail is a plain long copy, because the tail node sits close to VDD at 1.8 V.

### Start-up

A beta multiplier also rests in a state with no current (thesis section 4.1.1). The start-up circuit removes that state with a node vstart that is high while the reference sleeps and low once it runs. The cell reaches that state in two ways, on a supply edge or ramp and on the release of power-down with the supply steady, and the start-up covers both.

| Part | Devices | Role |
| --- | --- | --- |
| kick | two nfet_g5v0d10v5 of 0.42/20 um in series, gates on vstart | pulls the PMOS mirror gate down while vstart is high |
| sense | one nfet_g5v0d10v5 of 10/1 um, gate on M2's gate | discharges vstart once M2 conducts |
| coupling capacitor | four pfet_g5v0d10v5 of 10/16 um, gates on vstart, the rest on pdb | lifts vstart when pdb rises, with the supply or on the release of power-down |
| clamp | two diode-connected nfet_g5v0d10v5 of 2/1 um in series | holds vstart at about two gate-source voltages |
| keeper | nfet_03v3_nvt of 0.42/0.9 um, gate on vss and source on M2's gate, behind an NMOS switch on pdb, into a PMOS mirror of 1/16 um devices onto vstart | pulls vstart up whenever M2's gate sits near 0 V |
| ready | a NOR gate of vstart and pd | high once the start-up has released and the cell is on |

The capacitor's other plate is pdb, the output of the pd inverter. While pd is low pdb follows the supply, and when pd falls pdb rises from 0 V to VDD, so both a supply edge and a release carry vstart up. The clamp stops it at about two NMOS gate-source voltages, so the kick's drive depends far less on the supply than a gate at VDD would. The kick pulls the mirror gate down, the mirror charges M2's gate, and once M2 conducts the sense device discharges vstart and the kick turns off. On the extracted cell the reference passes half its final current at most 4.0 us after a 1 ns edge and at most 4.1 us after a release, both at sf_hot and 1.8 V, where the clamp bleeds the start node fastest.

The keeper sets the DC state. The native device conducts with its gate and source both near 0 V, so a sleeping reference always has current pushed into M2's gate and mirrored onto vstart. Once the reference runs, M2's gate sits 0.45 to 0.8 V above ground and the native device is off with its gate below its source. The keeper then draws under 0.3 nA at every corner and supply (`make size`), and the start-up as a whole draws nothing else, because vstart rests at 0 V and the NOR gate's inputs sit at the rails. At the hot corners the keeper alone restarts a cell whose kick is missing, 21 to 57 us after the edge (see Results), but at tt and the cold corners its leakage is too small to lift vstart. The NMOS switch in series keeps the native device's drain below 3.3 V and cuts the keeper in power-down.

The `ready` output lets the OTA tail and the push-pull mirror stay off until the start-up has released. It is low in power-down.

### Power-down

With pd high, an inverter drives a PMOS switch that pulls the PMOS gates to VDD, and NMOS switches pull M2's gate and vstart to ground. The keeper's switch opens, and `ready` goes low. Every branch is then off, the cascode bias decays through its diode, and the outputs float. Every switch and logic device has L = 1 um. At ff_hot and 3.6 V the cell then draws 0.41 nA from vdd, and `ready` sits at 0 V (`tests/test_bias_ready.py`, which also checks that `ready` is low 100 ns after a 1 ns edge while the kick acts and high 40 us later, at ss_cold and ff_hot).

### Release from power-down

In power-down vstart is held at ground and every branch is off, so the zero-current state is where the cell stands when pd falls. The supply does not move, and a cell whose capacitor sits between vstart and vdd has only the keeper left to start it. In a run of the `bias_release` bench on the schematic of such a cell, the reference did not start within 100 us of the release at tt and at the three cold corners, and started after 71 to 93 us at ff_hot and sf_hot. The capacitor was moved to pdb, which carries the release's edge as well as the supply's. The options below were run on the schematic with the same bench (`signoff sim signoff/stup.toml bias_release --schematic` in a patched copy of the project).

| Option | Change | Start after a release, on the schematic | Outcome |
| --- | --- | --- | --- |
| capacitor on vdd | capacitor between vstart and vdd | none within 100 us at tt and the cold corners, 71 to 93 us at ff_hot and sf_hot | fails |
| wider keeper | native keeper 20 times wider, W = 8.4 um | none within 100 us at tt and the cold corners, 60 to 76 us at ff_hot and sf_hot | fails |
| added capacitor | four more capacitors from vstart to pdb beside those on vdd | none at 1.8 V, where the two halves divide the edge and vstart reaches only 0.74 V | fails |
| capacitor body on vdd | source and drain on pdb, nwell on vdd | none at 1.8 V, since the channel forms only once pdb passes a threshold and most of the edge is lost | fails |
| capacitor on pdb, drawn | gate on vstart, source, drain and nwell on pdb | 0.28 to 2.47 us at every corner, the longest at sf_hot and 1.8 V | meets 5 us |

A keeper whose current does not hang on leakage needs a bias of its own that would draw current in steady operation, while the capacitor on pdb draws nothing once pdb has settled. The drawn cell keeps the keeper for the slow ramp, on which no edge reaches vstart. Its figures on the extracted cell are in Results.

### Supply edges while the reference runs

The start node also rises on a fast supply edge while the reference runs, since pdb follows the supply. The kick then fires, `ready` falls, and every output overshoots for about a microsecond. In a probe of the schematic with the supply ramped to 1.8 V, held until 200 us and stepped to 3.6 V in 1 ns, `ready` stayed low for 826 ns at tt and 981 ns at fs_cold, and the outputs rose to 4.7 to 5.0 times their settled values at tt and 7.3 to 7.8 times at fs_cold. In the regulator the PTAT output then pulls the divider tap down and the loop drives the pass device on, and `ready` cannot hold the OTA off without also cutting the loop on every edge (design review rows R3-2 and R4-4).

A run latch was studied on the schematic and is not in the cell. A copy of I_ref / 2 charges a node vrun that says the reference runs, against a reset that acts only while the latch is idle and vstart is high, and the kick and `ready` both wait for the latch to be idle. A 10/10 um PMOS capacitor from the mirror gate to vdd lets the gate follow the edge. `doc/studies/stup_bias_run_latch.patch` holds the change to the cell's netlist.

| Figure | Cell as drawn | With the run latch |
| --- | --- | --- |
| `ready` after a running 1.8 to 3.6 V edge | low for 826 ns (tt) and 981 ns (fs_cold) | never below 1.80 V at tt and fs_cold |
| greatest output peak after that edge, over its settled value | 4.97 (tt), 7.76 (fs_cold) | 2.16 (tt), 2.75 (fs_cold) |
| peak_ramp of the regulator, on the schematic | 2.127 to 3.013 V, one point voided | 2.120 to 2.921 V |
| supply current at ff_hot and 3.6 V | 433.84 nA | 433.95 nA |

The edge figures come from probe runs of both netlists at tt and fs_cold. The peak_ramp and supply figures come from the exploring runs of the study at the six corners, which also gave t_on at most 2.89 us after a supply ramp and 2.85 us after a release on the schematic, and a dead-start peak ratio of 22.9 against 18.1 at fs_cold and 3.6 V. The latch bounds the surge that the review found, but the regulator's peaks from dropout barely fall without the clamp of the OTA output, so the cell and its layout stay as drawn until the two are built together.

A second version adds to the latch a settling comparator, which lets `ready` rise only once the PTAT sink's filtered gate has caught up, and feeds the PTAT sink through a filter of four res_xhigh_po pieces of 115 um and a 10/10 um NMOS capacitor, about 2.4 us. `ready` then rises only when every output lies within 0.67 to 1.5 times its settled value, and the PTAT output stays under 1.85 times its settled value after a supply edge and after a release. The cell was drawn, 248.8 x 42.4 um, and passed DRC in KLayout and Magic, LVS and pex (`signoff run signoff/stup.toml --only drc,lvs,pex` in a copy of the project with the change applied). `doc/studies/stup_bias_latch.patch` holds the change to the template, the sizes, the layout generator, the benches, the rows and the tests. It is not in the cell, because in the whole block it moves six loop and supply-gain runs of `make size`'s grid at the cold corners onto a wrong root of res_xhigh_po, and `make size` then stops (design review row R6-2).

| Figure | Schematic | Extracted cell |
| --- | --- | --- |
| PTAT output's peak over its settled value, supply edge and release (at most 1.85) | 1.23 and 1.22 | 1.16 and 1.17, fs_cold, 3.6 V |
| `ready`'s last rise after every output settled within the band, least | 3.16 us | 6.48 us, ff_hot |
| t_on after a supply edge and after a release (at most 5 us) | 2.41 and 2.33 us | 3.76 and 3.53 us, sf_hot, 1.8 V |
| bias_peak (stretch, at most 3) | 27.8 | 27.0, fs_cold, 3.6 V |
| `ready` after a restart | 8 to 21 us | 12 to 39 us |
| supply current at ff_hot, 3.6 V | 433.8 nA | |

The runs were `signoff sim signoff/stup.toml bias_startup bias_release --schematic --samples 0 -j 1` and `signoff sim signoff/stup.toml bias bias_startup bias_release --samples 0 -j 1` in that copy. The mismatch rows of the release ran at sf_hot, 1.8 V and ff_hot, 3.6 V only, with 3.92 us of t_on at most and 5.95 us of margin at least.

## Pins

| Pin | Direction | Current at tt, 27 C, 2.7 V | Use |
| --- | --- | --- | --- |
| vdd | supply | 275.4 nA | 1.8 to 3.6 V |
| vss | ground | | substrate |
| pd | input | none | high (vdd) switches the cell off |
| idiode | output, sources current | I_ref / 2, PTAT | reference diode of stup_divider, cascoded |
| itail | output, sources current | I_ref / 2, PTAT | tail of the OTA input pair |
| iptat | output, sinks current | 1.5 I_ref by device ratio, PTAT | correction current at the divider tap |
| ready | output, logic | none | high once the start-up has released, low in power-down |

The supply current comes from `make size` at tt with every output held at 0.75 V. It holds the two branches of the core, the two PMOS outputs, the cascode bias and the keeper. The sink current of iptat is drawn from the divider, not from vdd.

The push-pull stage of the OTA takes no current from this cell. It mirrors the OTA's NMOS loads with the ratio m = 6, where thesis figure 6.3 has 4.

## Sizing

`make size` reads `specs/stup.toml` and writes `build/stup/sizes.json`. The unit devices and counts come from the specification file. For each bypass choice in the list `e`, the step sweeps the resistor length at tt, 27 C and 2.7 V in one ngspice run, interpolates the length for the target I_ref and confirms it with a second run. It then runs the cell at ff_hot and 3.6 V and keeps the choice with the lower supply current.

| Bypass | R | I_ref at tt | Supply at tt, 2.7 V | Supply at ff_hot, 3.6 V |
| --- | --- | --- | --- | --- |
| e = 0, drawn | 2 x 43.13 um, 636 kohm | 79.0 nA | 275.4 nA | 433.8 nA |
| e = 1 | 2 x 20.83 um | 79.0 nA | 360.7 nA | 568.9 nA |

The step also prints the textbook formula's value, 1.55 times the simulated current with the slope factor n = 2.18 read from the characterisation tables, the headroom of the PMOS mirror, the cascoded output, M1 and M1's cascode at the cold corners at 1.8 V against 4 VT (least margin 42 mV, M1 at ss_cold), and the supply current at every corner. The supply current must stay within `supply_max` (500 nA) and the keeper's within `startup_supply_max` (5 nA) at every corner and supply, or the step fails. Each figure is read 60 us after a 1 us ramp from zero, like the `bias` bench.

| Corner | I_ref at 1.8 V | Supply at 1.8 V | I_ref at 3.6 V | Supply at 3.6 V | Share of the 1.5 uA I_DDq limit at 3.6 V |
| --- | --- | --- | --- | --- | --- |
| tt | 77.6 nA | 272.4 nA | 80.4 nA | 278.4 nA | 18.6% |
| ss_cold | 50.2 nA | 176.7 nA | 52.9 nA | 182.6 nA | 12.2% |
| ff_hot | 121.9 nA | 427.5 nA | 124.9 nA | 433.8 nA | 28.9% |
| sf_cold | 50.5 nA | 178.0 nA | 53.1 nA | 183.7 nA | 12.2% |
| sf_hot | 89.5 nA | 314.3 nA | 91.8 nA | 319.5 nA | 21.3% |
| fs_cold | 50.7 nA | 177.8 nA | 53.3 nA | 183.8 nA | 12.3% |

With the model card's resistor TC at ff_hot and 3.6 V, the same step gives I_ref = 156.7 nA and a supply current of 544.9 nA, 36.3% of the limit. The first cell drew 626 nA at ff_hot and 3.6 V with the resistor flat, so the supply current there is 31% lower.

| Item | Value |
| --- | --- |
| NMOS unit (M1, M2, PTAT sink) | nfet_g5v0d10v5, W/L = 10/4 um |
| PMOS unit (mirror, outputs, cascode bias) | pfet_g5v0d10v5, W/L = 2/16 um |
| keeper mirror | three pfet_g5v0d10v5 of W/L = 1/16 um |
| PMOS cascode | two pfet_g5v0d10v5 of W/L = 10/1 um for each mirror unit |
| M1 cascode | two nfet_g5v0d10v5, W/L = 10/1 um |
| cascode bias diode | nfet_g5v0d10v5, W/L = 1/16 um |
| M2, M1 | 2 and 8 units |
| R | two segments of res_xhigh_po_0p35, 43.13 um each, 636 kohm |
| target I_ref at tt | 79 nA |

The target lies near the row's 80 nA nominal and above the thesis's 75 nA. The kit's resistor has a temperature coefficient that ngspice does not apply (see [resistor_tc.md](resistor_tc.md)), and mismatch spreads I_ref by a standard deviation of about 6% at the cold corners, so the target balances both ends of the 40 to 160 nA row. With the model card's coefficients, read for each corner's resistor corner, `make resistor-tc` gives 42.4 nA at ss_cold and 156.7 nA at ff_hot, with 6% and 2% to spare. The PMOS unit is 2/16 um rather than 1/16 um because its larger area lowered the spread at ss_cold and 1.8 V from 2.90 to 2.67 nA in 30 samples on the schematic. The same study runs the start-up bench with the stand-in resistor at ss_cold, tt and ff_hot.

## Benches

| Bench | Figure | What it does |
| --- | --- | --- |
| `bias` | `iref_na` | VDD ramps from zero over 1 us, and the figures are read 60 us later with the outputs held at 0.75 V. iref_na is the sum of the two PMOS outputs, which together copy the reference branch 1:1. iptat_na, supply_na and ready_v are printed too. |
| `bias_startup` | `iref_na`, `t_on_us`, `peak_ratio` | VDD ramps from zero over `tramp` with every node at 0 V, and iref_na is read 200 us after the ramp. t_on_us is the time after the end of the ramp at which I_ref last rises through half its final value, zero when it does so during the ramp. peak_ratio is the greatest of the three outputs' peaks over their final values, read from 50 ns after the end of the ramp. |
| `bias_release` | `iref_na`, `t_on_us` | VDD ramps from zero over 1 us with pd high. pd falls in 1 ns at 200 us, rises again at 300 us for 20 us and falls again, and iref_na is read 100 us after the second release. t_on_us is the later of the two times from a release until I_ref last rises through half its level before the next event. A release after which the cell stays below 5 nA makes the measure fail. |

The `bias` bench reads a settled transient instead of an operating point. The body of res_xhigh_po has a voltage coefficient that turns its resistance negative at kilovolts, and an operating point of this cell settled on such a root in 1 or 2 of 360 mismatch samples, whether it started from a nodeset near the reference's own state, with more Newton steps, without gmin stepping or with a shunt of 1e12 or 1e14 ohm on every node. A transient that starts with every node at 0 V never visits that root. A cell that never wakes makes the measure of t_on_us fail, which voids the run.

## Results

The rows below come from the whole sign-off run of `make test` in CI on a clean clone, on the extracted layout (`build/signoff/stup/spec/values.csv`). bias_iref and bias_t_on_release run at the six corners at VDD of 1.8 and 3.6 V, bias_iref_mc and bias_t_on_release_mc at the same points in 30 mismatch samples each, and the supply start-up rows also at ramps of 1 ns and 100 us. Every run ended without an ngspice error.

| Row | Limit | Least | Greatest | Worst at |
| --- | --- | --- | --- | --- |
| bias_iref | 40 to 160 nA | 50.2 nA | 125.6 nA | ss_cold vdd=1.8 |
| bias_iref_mc | 40 to 160 nA in every sample | 46.7 nA | 135.8 nA | ss_cold vdd=1.8 sample 13 |
| bias_startup | at least 40 nA | 50.2 nA | 125.5 nA | ss_cold tramp=100u vdd=1.8 |
| bias_t_on | at most 5 us | 0.00 us | 4.03 us | sf_hot tramp=1n vdd=1.8 |
| bias_t_on_release | at most 5 us | 0.43 us | 4.08 us | sf_hot vdd=1.8 |
| bias_t_on_release_mc | at most 5 us in every sample | 0.42 us | 4.55 us | sf_hot vdd=1.8 sample 1 |
| bias_peak (stretch) | at most 3 | 1.00 | 17.54 | fs_cold tramp=1n vdd=3.6, missed at 7 of 24 points |

| Corner | I_ref at 1.8 V (nA) | I_ref at 3.6 V (nA) | 30 samples at 1.8 V (nA) | 30 samples at 3.6 V (nA) |
| --- | --- | --- | --- | --- |
| tt | 77.6 | 80.4 | 73.2 to 86.3 | 75.9 to 89.2 |
| ss_cold | 50.2 | 52.9 | 46.7 to 57.7 | 49.2 to 60.6 |
| ff_hot | 122.6 | 125.6 | 117.0 to 132.7 | 119.9 to 135.8 |
| sf_cold | 50.5 | 53.1 | 47.0 to 58.0 | 49.4 to 60.8 |
| sf_hot | 90.1 | 92.5 | 85.8 to 98.2 | 88.1 to 100.8 |
| fs_cold | 50.7 | 53.4 | 47.1 to 58.3 | 49.6 to 61.2 |

| Corner | t_on, 1 ns to 1.8 V (us) | t_on, 1 ns to 3.6 V (us) | t_on after a release at 1.8 V (us) | t_on after a release at 3.6 V (us) | Peak over final, 1 ns to 1.8 V | Peak over final, 1 ns to 3.6 V |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.71 | 0.53 | 2.09 | 0.79 | 2.66 | 5.27 |
| ss_cold | 1.74 | 0.44 | 2.18 | 0.62 | 4.87 | 13.36 |
| ff_hot | 2.74 | 0.82 | 2.71 | 1.33 | 1.06 | 1.81 |
| sf_cold | 1.24 | 0.47 | 1.54 | 0.68 | 5.90 | 11.45 |
| sf_hot | 4.03 | 1.36 | 4.08 | 2.00 | 1.00 | 1.70 |
| fs_cold | 1.58 | 0.30 | 2.04 | 0.43 | 5.03 | 17.54 |

In 30 mismatch samples at each corner and supply the reference started after both releases every time. The longest times were 4.55 us at sf_hot and 1.8 V and 3.01 us at ff_hot and 1.8 V, and at every other point the spread stayed within 0.2 us of the nominal figure. The capacitor now follows the supply through the pd inverter, and the start after a 1 ns supply edge is slower than with the capacitor on vdd at every corner, by up to 0.68 us at sf_hot and 3.6 V.

From 1.8 to 3.6 V, iptat moves at most 0.93% (ss_cold) and I_ref up to 5.2%, because the tail output is not cascoded. The first cell's iptat moved under 0.5%: its bypass device, whose drain sits at VDD, cancelled most of the core's own supply dependence, and in a probe on the schematic the bypass brought it back to 0.1 to 0.4%. The larger figure stands as a miss against the line regulation (DR8).

The peak after a 1 ns edge stays within 3 times the final value only at the hot corners and at tt, 1.8 V. At the cold corners the clamp sits at about 2.1 V, so at 3.6 V the kick's gate is driven about 0.5 V harder than the coupling capacitor can lift it at 1.8 V, and the mirror gate falls well below its working level for about a microsecond. In a probe on the schematic of the cell with its capacitor on vdd, with ten kick devices in series the peak stayed within 2, but the reference turned on 7 to 13 us after the edge at 1.8 V. With three devices the extracted cell took 7.0 us at sf_hot and 1.8 V, so the hot corners need the present strength to meet t_on. A probe that kicked M2's gate instead of the mirror gate, with the PTAT sink moved onto M1's resistor, kept the PMOS outputs within 1.1 times their final value but took 4 to 22 us to turn on, because M1's own current then has to pull the mirror gate down. The row is a stretch row and stands in `signoff/pending` with these figures. The `ready` output is low while the kick acts, so the OTA tail and the push-pull mirror can ignore it.

With the kick chain removed (fault `bias_startup_removed`), the cell stays without current at tt and at every cold corner, and the fault run fails bias_startup. On the schematic with the same patch, the keeper alone starts the cell 21 to 57 us after a 1 ns edge at ff_hot and sf_hot.

## Start-up over supply ramps

`make startup-ramps` runs the `bias_startup` bench on the schematic at ss_cold and ff_hot with ramps of 1 ns to 100 ms, outside CI, and writes [startup_ramps.md](startup_ramps.md). The turn-on level is the supply at which I_ref passes half its final value.

| Ramp | ss_cold, 1.8 V: turn-on level | ss_cold: turn-on time from zero | ff_hot, 3.6 V: turn-on level | ff_hot: turn-on time from zero |
| --- | --- | --- | --- | --- |
| 1 ns | 1.80 V | 1.11 us | 3.60 V | 0.53 us |
| 1 us | 1.80 V | 1.96 us | 3.60 V | 1.02 us |
| 100 us | 1.30 V | 72.5 us | 1.22 V | 34 us |
| 10 ms | 1.22 V | 6.77 ms | 0.97 V | 2.69 ms |
| 100 ms | 1.22 V | 67.7 ms | 0.97 V | 26.9 ms |

The cell turned on at every ramp. On slow ramps it wakes once the supply reaches about one NMOS and one PMOS threshold, and from then on it follows the supply.

## Layout

The layout measures 185.8 by 34.9 um (6490 um2). The native keeper sits on its own diffusion with the kit's native and low-threshold marks. The coupling capacitors stand beside the NMOS guard ring in an nwell of their own, which its own n-tap ring ties to pdb. It keeps at least the kit's 2.0 um between high-voltage nwells from the PMOS row's nwell. DRC in the kit's KLayout deck and in Magic's full rules, LVS and extraction pass in the same sign-off run.
