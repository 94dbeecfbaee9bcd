# stup_bias

stup_bias is the current reference of the start-up regulator. It is a beta multiplier in weak inversion after the start-up regulators thesis (sections 4.1 and 4.2), drawn in the SKY130 5 V devices, with a start-up circuit, cascodes and power-down switches. Every other cell of the regulator takes its bias current from it.

## Circuit

The NMOS pair works in weak inversion. The diode-connected device M2 has `reference_units` unit devices, and M1 has m = 4 times as many, with the resistor R in its source. A PMOS mirror forces equal currents in both branches, so the drop across R settles at the difference of the two gate-source voltages, a PTAT voltage near n VT ln(m). The current I_ref of the M2 branch is

    I_ref = n VT ln(m) / ((1 + e) R)

in the textbook form, where e is the number of bypass devices M3 of M1's size that share M1's source (thesis section 4.1.3). This form misses the kit's devices, because M1's source sits above the substrate that holds its body, so R is sized from an ngspice sweep of the actual core (see Sizing).

The cell is drawn without the bypass (e = 0). In the thesis's process M3 halves a long resistor, but res_xhigh_po makes R only two segments of about 43 um here, while M3 costs eight 10/4 um devices and a whole branch current. The sizing step sizes both choices and keeps the one with the lower supply current at ff_hot and 3.6 V, which is e = 0 by 24% (see Sizing).

Three cascodes keep the current off the supply. The reference branch of the PMOS mirror is cascoded by a wide PMOS whose gate is the mirror's own gate, so that the mirror's drain-source voltage is the difference of the two gate-source voltages, about 145 mV at the cold corners. The output that feeds the reference diode has the same cascode. M1's drain is cascoded by two wide NMOS devices whose gate is biased by one more PMOS copy into a long NMOS diode. The output that feeds the OTA tail is a plain long copy, because the tail node sits close to VDD at 1.8 V.

### Start-up

A beta multiplier also rests in a state with no current (thesis section 4.1.1). The start-up circuit removes that state with a node vstart that is high while the reference sleeps and low once it runs. The cell reaches that state in two ways, on a supply edge or ramp and on the release of power-down with the supply steady, and the start-up covers both. A run latch lets the kick act only while the reference current is absent, so a supply edge of a running reference neither kicks it nor lowers `ready`.

| Part | Devices | Role |
| --- | --- | --- |
| kick | two nfet_g5v0d10v5 of 0.42/12 um in series, gates on vstart, and one of 1/1 um, gate on vidle | pulls the PMOS mirror gate down while vstart is high and the run latch is idle |
| sense | one nfet_g5v0d10v5 of 10/1 um, gate on M2's gate | discharges vstart once M2 conducts |
| coupling capacitor | four pfet_g5v0d10v5 of 10/16 um, gates on vstart, the rest on pdb | lifts vstart when pdb rises, with the supply or on the release of power-down |
| clamp | two diode-connected nfet_g5v0d10v5 of 2/1 um in series | holds vstart at about two gate-source voltages |
| keeper | nfet_03v3_nvt of 0.42/0.9 um, gate on vss and source on M2's gate, behind an NMOS switch on pdb, into a PMOS mirror of 1/16 um devices onto vstart | pulls vstart up whenever M2's gate sits near 0 V |
| mirror capacitor | one pfet_g5v0d10v5 of 10/10 um, gate on the mirror gate, the rest on vdd | carries the mirror gate with a supply edge, so that a running reference keeps its current |
| run latch | a PMOS unit of the mirror behind a 1/1 um PMOS switch on vsurge, charging vrun, an nfet_g5v0d10v5 of 2/4 um on vrun, and an inverter of 1/2 and 2/1 um from vrun to vidle | vrun high says that the reference runs and has settled |
| latch reset | a 1/1 um NMOS on vq, where vq follows vstart through a 1/4 um PMOS while M2's gate is low and a 4/1 um NMOS grounds it once M2's gate rises, and a 1/1 um NMOS on vidle in series with a 0.42/20 um NMOS on vstart | empties vrun while vstart is high and the reference has no current, and keeps it empty while the latch is idle |
| settling comparator | a PMOS unit of the mirror with the output cascode of two 10/1 um devices, behind a 1/1 um switch on vrun, against an nfet_g5v0d10v5 of 13/4 um on the filtered PTAT gate under a 10/1 um cascode on the cascode bias | holds vsurge high, and so the latch idle, while the mirror carries more than about 1.25 times the current of the filtered gate |
| ready | a NOR gate of vidle and pd | high once the latch runs and the cell is on |

The capacitor's other plate is pdb, the output of the pd inverter. While pd is low pdb follows the supply, and when pd falls pdb rises from 0 V to VDD, so both a supply edge and a release carry vstart up. The clamp stops it at about two NMOS gate-source voltages, so the kick's drive depends far less on the supply than a gate at VDD would. The kick pulls the mirror gate down, the mirror charges M2's gate, and once M2 conducts the sense device discharges vstart and the kick turns off. On the extracted cell the reference passes half its final current at most 3.76 us after a 1 ns edge and at most 3.53 us after a release, both at sf_hot and 1.8 V, where the clamp bleeds the start node fastest.

The keeper sets the DC state. The native device conducts with its gate and source both near 0 V, so a sleeping reference always has current pushed into M2's gate and mirrored onto vstart. Once the reference runs, M2's gate sits 0.45 to 0.8 V above ground and the native device is off with its gate below its source. The keeper then draws under 0.3 nA at every corner and supply (`make size`). At the hot corners the keeper alone restarts a cell whose kick is missing, 21 to 57 us after the edge (see Results), but at tt and the cold corners its leakage is too small to lift vstart. The NMOS switch in series keeps the native device's drain below 3.3 V and cuts the keeper in power-down.

### Run latch and ready

The latch starts empty after a supply from zero, after an interruption of the supply and on every release of power-down. With vrun low, vidle is high, so the kick may act and `ready` is low. The reset keeps vrun empty while vstart is high and M2's gate is low, which covers the first microsecond of any restart, when the mirror gate already conducts but M2 has not yet followed. An interruption empties vrun as well, since vrun discharges into the nwell of its source device when vdd falls.

The comparator decides when the latch may fill. Its PMOS copy follows the mirror gate at once, while its NMOS sink follows the filtered PTAT gate, which lags M2's gate by the filter's time constant. During the start-up surge and for several time constants after it the copy is the stronger, vsurge sits at vdd and the switch in front of vrun stays open. Once the filtered gate has come close to M2's gate, the sink of 1.3 NMOS units takes over, vsurge falls and a copy of I_ref / 2 fills vrun within about a microsecond. vidle then falls, the kick is disabled and `ready` rises. In a probe of the schematic the sink carried 1.24 to 1.27 times the copy's current at every corner and at 1.8 and 3.6 V, so at the moment the latch fills the mirror's outputs lie within about 1.25 times the filtered output's current, and iptat has reached about 0.8 of its settled value. The copy is cascoded like the diode output, so that the ratio does not move with the supply.

Once vrun is high, the switch on vrun cuts the comparator, so the latch draws no current at rest. On a supply edge of a running reference, vstart rises with pdb, but M2's gate is high and the latch is full, so neither reset acts, the kick stays disabled and `ready` stays high. The mirror capacitor carries the mirror gate with the edge, so that the reference keeps its current through it, although the outputs still overshoot for a short time (see Supply edges while the reference runs).

### Filtered PTAT sink

The PTAT output takes its gate from vbnf, which is M2's gate vbn seen through four res_xhigh_po_0p35 segments of 115 um in series and an nfet_g5v0d10v5 capacitor of 10/10 um. With the gates of the output and of the comparator's sink the filter node carries about 0.7 pF against 3.4 Mohm, a time constant of about 2.4 us. The start-up surge of M2's gate lasts a few microseconds, so the filter averages it, and iptat stays under 1.85 times its settled value after every restart (see Results). No DC current flows through the filter, so the settled iptat is the same as without it. An NMOS switch on pd grounds vbnf in power-down. The segments form a resistor chain of their own beside the reference resistor, and the block's transient guard watches its nodes like every other chain.

### Power-down

With pd high, an inverter drives a PMOS switch that pulls the PMOS gates to VDD, and NMOS switches pull M2's gate (through a 0.42/20 um device, see Supply interruptions), the filtered gate, vstart and vrun to ground, while a PMOS switch on pdb lifts vsurge to VDD. The keeper's switch opens, and `ready` goes low. Every branch is then off, the cascode bias decays through its diode, and the outputs float. Every switch and logic device has L = 1 um. At ff_hot and 3.6 V the cell then draws 0.54 nA from vdd, and `ready` sits at 0 V (`tests/test_bias_ready.py`, which also checks at ss_cold and ff_hot that `ready` is low 100 ns after a 1 ns edge while the kick acts and high 40 us later, and that it falls on a 1 us interruption of 3.6 V and rises again, and at tt and fs_cold that it stays high through a 1.8 to 3.6 V edge of a running supply).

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

The start node also rises on a fast supply edge while the reference runs, since pdb follows the supply. Without the run latch the kick then fired, `ready` fell and every output overshot for about a microsecond. In a probe of the schematic with the supply ramped to 1.8 V, held until 200 us and stepped to 3.6 V in 1 ns, `ready` stayed low for 826 ns at tt and 981 ns at fs_cold, and the outputs rose to 4.7 to 5.0 times their settled values at tt and 7.3 to 7.8 times at fs_cold. In the regulator the PTAT output then pulled the divider tap down and the loop drove the pass device on, and `ready` could not hold the OTA off without also cutting the loop on every edge (design review rows R3-2 and R4-4).

With the latch and the filter the same probe gives the figures below.

| Figure | Without the latch | With the latch and the filter |
| --- | --- | --- |
| `ready` after a running 1.8 to 3.6 V edge | low for 826 ns (tt) and 981 ns (fs_cold) | never below 1.7 V at tt and fs_cold |
| greatest PMOS output after that edge, from 50 ns on, over its settled value | 4.97 (tt), 7.76 (fs_cold), with iptat | 2.16 (tt), 2.64 (fs_cold) |
| greatest iptat after that edge, from 50 ns on, over its settled value | | 1.32 (tt), 1.39 (fs_cold) |

`tests/test_bias_ready.py` checks the `ready` figure at both corners. Although the kick stays off, the PMOS outputs still reach about twice their settled values after the edge, and the filter holds iptat to under 1.4 times.

### Supply interruptions

When the supply drops to 0 V within a nanosecond, the PMOS gates' capacitance carries the mirror gate below ground, and it stays there for about a microsecond, since no device can lift it while the supply is off. The pair cascode then conducts backwards and pulls M1's drain down with the mirror gate, and M1, whose gate still holds about 0.4 V, pulls the resistor's top with them. On the schematic as first built, the resistor's top fell to -0.14 V at tt and to -0.28 V at the cold corners during the 1 us interruption of the block's ramp bench, and on the power-down edge the fast discharge of M2's gate kicked it through M1's gate capacitance to as low as -0.36 V. The block's transient benches void a run in which a node of a resistor chain leaves the rails by more than 0.1 V (the block's data sheet, Benches), because on this kit such a node is more often a wrong root than the circuit.

Two parts keep the chain near that bound. Twenty-four 10/10 um NMOS capacitors hold the resistor's top, and M2's gate discharges through a 0.42/20 um device in power-down. The capacitors stand in depletion at the node's working level of 0.05 to 0.2 V and reach their full oxide capacitance only when the node is driven below ground. They also slow the core's recovery from its start-up surge, since the surge charges the resistor's top to about 0.6 V. In the extracted cell at sf_cold, 3.6 V and a 1 ns edge, I_ref falls to 37.8 nA after the surge with the 24 capacitors, against 49.1 nA without them, and half its final value is 26.5 nA.

The choices below were run on the schematic with `signoff sim signoff/stup.toml ramp pd_release --schematic --samples 0` in copies of the project with each change, and some also with the bias_startup and bias_release benches. The ramp and pd_release columns count the runs of the block's 24 that the chain guard voids. From the second row on, every change also holds the slow discharge of M2's gate, a 0.42/20 um pull-down in the OTA's power-down inverter and a 4/4 um capacitor on the divider's foot (the block's data sheet, Supply-step protection). The extracted figures come from the extracted netlist of the bias_startup run at sf_cold, 3.6 V and 1 ns, with capacitors taken out or added by hand.

| Change | ramp | pd_release | Bias start-up |
| --- | --- | --- | --- |
| cell with the run latch alone | 24 | 24 | met |
| the three other parts, no capacitor | 24 | 16 | |
| 2 capacitors on the resistor's top | 24 | 14 | |
| 3 capacitors on M1's drain, without the foot capacitor | 24 | 18 | |
| 3 on M1's drain and 4 on the resistor's top | 16 | 6 | |
| the same and the mirror capacitor on pdb instead of vdd | 16 | 6 | |
| 3 on M1's drain, 12 on the resistor's top, the mirror capacitor on pdb | 0 | 2 | bias_t_on_release 5.05 us at sf_hot, 1.8 V, on the schematic |
| 12 on the resistor's top | 16 | 0 | |
| 3 on M1's drain and 16 on the resistor's top | 0 | 0 | met on the schematic, bias_t_on 8.37 us on the extracted cell, where I_ref falls to 24.7 nA after the surge |
| 16 on the resistor's top | 8 | 0 | I_ref falls to 41.8 nA on the extracted cell |
| 24 on the resistor's top, drawn | 0 | see Results | I_ref falls to 37.8 nA on the extracted cell |

The mirror capacitor on pdb carries the mirror gate down less when the supply falls, but on a release of power-down pdb's rise lifts the mirror gate against the kick. A capacitor on M1's drain stalls the core after the surge, since the drain cannot follow the cascode. A 1/1 um PMOS from pdb to the mirror gate, gated by vdd, voided two ramp runs at fs_cold with an ngspice overflow and was dropped as well. The outcome for the block is in the block's data sheet, Supply-step protection.

## Pins

| Pin | Direction | Current at tt, 27 C, 2.7 V | Use |
| --- | --- | --- | --- |
| vdd | supply | 275.5 nA | 1.8 to 3.6 V |
| vss | ground | | substrate |
| pd | input | none | high (vdd) switches the cell off |
| idiode | output, sources current | I_ref / 2, PTAT | reference diode of stup_divider, cascoded |
| itail | output, sources current | I_ref / 2, PTAT | tail of the OTA input pair |
| iptat | output, sinks current | 1.5 I_ref by device ratio, PTAT | correction current at the divider tap |
| ready | output, logic | none | rises after a restart once every output has settled, stays high through supply edges of a running reference, low in power-down |

The supply current comes from `make size` at tt with every output held at 0.75 V. It holds the two branches of the core, the two PMOS outputs, the cascode bias and the keeper. The run latch and its comparator draw nothing once `ready` is high. The sink current of iptat is drawn from the divider, not from vdd.

A restart is a supply from zero, an interruption of the supply or a release of power-down. After a restart `ready` rises once every output lies within a factor of 1.5 of its settled value, that is between 0.67 and 1.5 times it, and stays there. It is the signal on which the regulator holds its pass gate at vdd, so it does not fall on a supply edge of a running reference.

The push-pull stage of the OTA takes no current from this cell. It mirrors the OTA's NMOS loads with the ratio m = 6, where thesis figure 6.3 has 4.

## Sizing

`make size` reads `specs/stup.toml` and writes `build/stup/sizes.json`. The unit devices and counts come from the specification file. For each bypass choice in the list `e`, the step sweeps the resistor length at tt, 27 C and 2.7 V in one ngspice run, interpolates the length for the target I_ref and confirms it with a second run. It then runs the cell at ff_hot and 3.6 V and keeps the choice with the lower supply current.

| Bypass | R | I_ref at tt | Supply at tt, 2.7 V | Supply at ff_hot, 3.6 V |
| --- | --- | --- | --- | --- |
| e = 0, drawn | 2 x 43.13 um, 636 kohm | 79.0 nA | 275.5 nA | 433.8 nA |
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
| start-up kick | two nfet_g5v0d10v5 of W/L = 0.42/12 um and an enable of 1/1 um |
| run latch | PMOS unit source, 2/4 um NMOS capacitor, inverter of 1/2 and 2/1 um, reset of 1/1, 1/4, 4/1 and 0.42/20 um |
| settling comparator | PMOS unit with two 10/1 um cascodes, against an nfet_g5v0d10v5 of 13/4 um under a 10/1 um cascode |
| mirror capacitor | pfet_g5v0d10v5, W/L = 10/10 um |
| resistor top capacitor | 24 nfet_g5v0d10v5 of W/L = 10/10 um |
| M2 gate discharge | nfet_g5v0d10v5, W/L = 0.42/20 um |
| PTAT gate filter | four segments of res_xhigh_po_0p35, 115 um each, and an nfet_g5v0d10v5 capacitor of 10/10 um |
| switches and logic | W/L = 1/1 um |
| R | two segments of res_xhigh_po_0p35, 43.13 um each, 636 kohm |
| target I_ref at tt | 79 nA |

The target lies near the row's 80 nA nominal and above the thesis's 75 nA. The kit's resistor has a temperature coefficient that ngspice does not apply (see [resistor_tc.md](resistor_tc.md)), and mismatch spreads I_ref by a standard deviation of about 6% at the cold corners, so the target balances both ends of the 40 to 160 nA row. With the model card's coefficients, read for each corner's resistor corner, `make resistor-tc` gives 42.4 nA at ss_cold and 156.7 nA at ff_hot, with 6% and 2% to spare. The PMOS unit is 2/16 um rather than 1/16 um because its larger area lowered the spread at ss_cold and 1.8 V from 2.90 to 2.67 nA in 30 samples on the schematic. The same study runs the start-up bench with the stand-in resistor at ss_cold, tt and ff_hot.

## Benches

| Bench | Figure | What it does |
| --- | --- | --- |
| `bias` | `iref_na` | VDD ramps from zero over 1 us, and the figures are read 60 us later with the outputs held at 0.75 V. iref_na is the sum of the two PMOS outputs, which together copy the reference branch 1:1. iptat_na, supply_na and ready_v are printed too. |
| `bias_startup` | `iref_na`, `t_on_us`, `peak_ratio`, `iptat_peak_ratio`, `ready_margin_us` | VDD ramps from zero over `tramp` with every node at 0 V, and iref_na is read 200 us after the ramp. t_on_us is the time after the end of the ramp at which I_ref last rises through half its final value, zero when it does so during the ramp. peak_ratio is the greatest of the three outputs' peaks over their final values, read from 50 ns after the end of the ramp, and iptat_peak_ratio is that of iptat alone. ready_margin_us is the time at which `ready` last rises through half the supply, less the last time at which any output lay outside the settled band of its final value (see Pins). A `ready` that never rises makes the measure fail. |
| `bias_release` | `iref_na`, `t_on_us`, `iptat_peak_ratio`, `ready_margin_us` | VDD ramps from zero over 1 us with pd high. pd falls in 1 ns at 200 us, rises again at 300 us for 20 us and falls again, and iref_na is read 100 us after the second release. t_on_us is the later of the two times from a release until I_ref last rises through half its level before the next event. A release after which the cell stays below 5 nA makes the measure fail. iptat_peak_ratio and ready_margin_us are read as in `bias_startup` between each release and the next event, the peak from 50 ns after the release, against the levels at that event, and the greater ratio and the lesser margin are printed. |

The release bench holds ngspice's internal step to 100 ns, which takes a third of the run time of the 20 ns print step that it used before and keeps the 372 release runs of the sign-off within its time. The two forms were run side by side on the extracted cell of one sign-off run.

| Point | Figure | 20 ns step | 100 ns step |
| --- | --- | --- | --- |
| sf_hot, 1.8 V | t_on_us | 3.523 | 3.527 |
| sf_hot, 1.8 V | ready_margin_us | 9.401 | 9.395 |
| fs_cold, 3.6 V | iptat_peak_ratio | 1.0988 | 1.0987 |
| fs_cold, 3.6 V | ready_margin_us | 18.68 | 18.78 |
| ff_hot, 3.6 V | t_on_us | 1.132 | 1.144 |
| ff_hot, 3.6 V | ready_margin_us | 5.807 | 5.782 |

The `bias` bench reads a settled transient instead of an operating point. The body of res_xhigh_po has a voltage coefficient that turns its resistance negative at kilovolts, and an operating point of this cell settled on such a root in 1 or 2 of 360 mismatch samples, whether it started from a nodeset near the reference's own state, with more Newton steps, without gmin stepping or with a shunt of 1e12 or 1e14 ohm on every node. A transient that starts with every node at 0 V never visits that root. A cell that never wakes makes the measure of t_on_us fail, which voids the run.

## Results

The rows below come from `signoff sim signoff/stup.toml bias bias_startup bias_release --samples 0 -j 3` on the extracted layout. bias_iref and the release rows run at the six corners at VDD of 1.8 and 3.6 V, and the supply start-up rows also at ramps of 1 ns and 100 us. Every run ended without an ngspice error.

| Row | Limit | Least | Greatest | Worst at |
| --- | --- | --- | --- | --- |
| bias_iref | 40 to 160 nA | 50.2 nA | 125.7 nA | ss_cold vdd=1.8 |
| bias_startup | at least 40 nA | 50.2 nA | 125.7 nA | ss_cold tramp=100u vdd=1.8 |
| bias_t_on | at most 5 us | 0.00 us | 3.50 us | sf_hot tramp=1n vdd=1.8 |
| bias_t_on_release | at most 5 us | 0.44 us | 3.52 us | sf_hot vdd=1.8 |
| bias_iptat_peak | at most 1.85 | 1.00 | 1.10 | fs_cold tramp=1n vdd=3.6 |
| bias_iptat_peak_release | at most 1.85 | 1.01 | 1.10 | fs_cold vdd=3.6 |
| bias_ready_margin | at least 0 us | 5.66 us | 27.78 us | ff_hot tramp=1n vdd=3.6 |
| bias_ready_margin_release | at least 0 us | 5.82 us | 27.73 us | ff_hot vdd=3.6 |
| bias_peak (stretch) | at most 3 | 1.01 | 27.36 | fs_cold tramp=1n vdd=3.6, missed at 9 of 24 points |

The mismatch rows come from the whole sign-off run, `signoff run signoff/stup.toml`, on the development machine, with 30 samples at each of the six corners and both supplies, 360 runs a row. It ran the release bench before its internal step was held to 100 ns, which moves these figures by about 1% (see Benches).

| Row | Limit | Least | Greatest |
| --- | --- | --- | --- |
| bias_iref_mc | 40 to 160 nA in every sample | 41.2 nA (ss_cold vdd=1.8 sample 28) | 135.1 nA (ff_hot vdd=3.6 sample 16) |
| bias_t_on_release_mc | at most 5 us in every sample | 0.43 us | 3.91 us (sf_hot vdd=1.8 sample 15) |
| bias_ready_margin_release_mc | at least 0 us in every sample | 5.15 us (ff_hot vdd=3.6 sample 11) | 45.2 us |

| Corner | I_ref at 1.8 V (nA) | I_ref at 3.6 V (nA) | t_on, 1 ns to 1.8 V (us) | t_on, 1 ns to 3.6 V (us) | t_on after a release at 1.8 V (us) | t_on after a release at 3.6 V (us) | Peak over final, 1 ns to 1.8 V | Peak over final, 1 ns to 3.6 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 77.6 | 80.4 | 1.76 | 0.51 | 2.42 | 0.79 | 4.14 | 8.15 |
| ss_cold | 50.2 | 52.9 | 1.83 | 0.43 | 2.67 | 0.62 | 7.32 | 21.06 |
| ff_hot | 122.7 | 125.7 | 2.39 | 0.76 | 2.49 | 1.13 | 1.79 | 3.17 |
| sf_cold | 50.5 | 53.0 | 1.28 | 0.46 | 1.78 | 0.67 | 8.48 | 17.89 |
| sf_hot | 90.3 | 92.7 | 3.50 | 1.19 | 3.52 | 1.68 | 1.65 | 2.96 |
| fs_cold | 50.7 | 53.4 | 1.68 | 0.30 | 2.59 | 0.44 | 7.69 | 27.36 |
| Corner | `ready` after a 1 ns edge to 1.8 V (us) | to 3.6 V (us) | ready_margin_us, 1.8 V | ready_margin_us, 3.6 V | iptat peak, 1 ns to 3.6 V | iptat peak after a release at 3.6 V |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 22.2 | 20.3 | 13.20 | 14.38 | 1.05 | 1.06 |
| ss_cold | 34.5 | 32.0 | 20.33 | 23.80 | 1.09 | 1.09 |
| ff_hot | 13.8 | 10.7 | 6.21 | 5.66 | 1.05 | 1.04 |
| sf_cold | 36.0 | 42.2 | 21.32 | 27.78 | 1.09 | 1.09 |
| sf_hot | 19.1 | 15.4 | 9.45 | 9.15 | 1.03 | 1.02 |
| fs_cold | 34.3 | 25.4 | 20.42 | 17.66 | 1.10 | 1.10 |

`ready` rises 10.7 to 42.2 us after a 1 ns edge on the extracted cell, against 6.9 to 24.3 us on the schematic. The margin is the comparator's own delay. Near its decision the sink leads the copy by a few nA, so vsurge falls from vdd over several microseconds (about 8 us at sf_cold and 3.6 V in a probe of the schematic), and on the extracted cell it also carries the drain diffusions and wiring of the cascode and the switches.

The same rows on the schematic come from `signoff sim signoff/stup.toml bias_startup bias_release --schematic --samples 0 -j 2`.

| Row | Limit | Least | Greatest | Worst at |
| --- | --- | --- | --- | --- |
| bias_startup | at least 40 nA | 50.2 nA | 124.9 nA | ss_cold tramp=1n vdd=1.8 |
| bias_t_on | at most 5 us | 0.00 us | 2.40 us | sf_hot tramp=1n vdd=1.8 |
| bias_t_on_release | at most 5 us | 0.27 us | 2.28 us | sf_hot vdd=1.8 |
| bias_iptat_peak | at most 1.85 | 1.00 | 1.10 | fs_cold tramp=1n vdd=3.6 |
| bias_iptat_peak_release | at most 1.85 | 1.00 | 1.10 | fs_cold vdd=3.6 |
| bias_ready_margin | at least 0 us | 2.62 us | 11.47 us | ff_hot tramp=1n vdd=3.6 |
| bias_ready_margin_release | at least 0 us | 2.66 us | 10.81 us | ff_hot vdd=3.6 |
| bias_peak (stretch) | at most 3 | 1.01 | 28.22 | fs_cold tramp=1n vdd=3.6, missed at 10 of 24 points |

From 1.8 to 3.6 V, iptat moves at most 0.93% (ss_cold) and I_ref up to 5.2%, because the tail output is not cascoded. The first cell's iptat moved under 0.5%: its bypass device, whose drain sits at VDD, cancelled most of the core's own supply dependence, and in a probe on the schematic the bypass brought it back to 0.1 to 0.4%. The larger figure stands as a miss against the line regulation (DR8).

The peak after a 1 ns edge stays within 3 times the final value only at the hot corners. At the cold corners the clamp sits at about 2.1 V, so at 3.6 V the kick's gate is driven about 0.5 V harder than the coupling capacitor can lift it at 1.8 V, and the mirror gate falls well below its working level for about a microsecond. With kick devices of 0.42/15 um the extracted cell took 5.10 us to start at sf_hot and 1.8 V, and 4.49 us with the mirror capacitor halved, because that capacitor loads the gate that the kick pulls down. The kick devices are therefore 0.42/12 um. In the cell before the resistor capacitors that brought t_on to 3.76 us there and raised the peak at fs_cold and 3.6 V from 21.4 to 27.0 times the final value, and the cell as drawn gives 3.50 us and 27.4 times. iptat stays within 1.10 times its final value at every corner, because the filter averages the surge. The row is a stretch row and stands in `signoff/pending`. `ready` is low while the kick acts and until the outputs have settled, so the regulator can hold its pass gate through the surge.

With the kick chain removed (fault `bias_startup_removed`), the cell stays without current at tt and at every cold corner, and the fault run fails bias_startup. On the schematic with the same patch, the keeper alone starts the cell 21 to 57 us after a 1 ns edge at ff_hot and sf_hot.

## Start-up over supply ramps

`make startup-ramps` runs the `bias_startup` bench on the schematic at ss_cold and ff_hot with ramps of 1 ns to 100 ms, outside CI, and writes [startup_ramps.md](startup_ramps.md). The turn-on level is the supply at which I_ref passes half its final value. The table below and that file were made from the cell before the run latch and the filter were added, and have not been made again since.

| Ramp | ss_cold, 1.8 V: turn-on level | ss_cold: turn-on time from zero | ff_hot, 3.6 V: turn-on level | ff_hot: turn-on time from zero |
| --- | --- | --- | --- | --- |
| 1 ns | 1.80 V | 1.11 us | 3.60 V | 0.53 us |
| 1 us | 1.80 V | 1.96 us | 3.60 V | 1.02 us |
| 100 us | 1.30 V | 72.5 us | 1.22 V | 34 us |
| 10 ms | 1.22 V | 6.77 ms | 0.97 V | 2.69 ms |
| 100 ms | 1.22 V | 67.7 ms | 0.97 V | 26.9 ms |

The cell turned on at every ramp. On slow ramps it wakes once the supply reaches about one NMOS and one PMOS threshold, and from then on it follows the supply.

## Layout

The layout measures 498.7 by 42.0 um (20932 um2, the figure of `signoff run signoff/stup.toml --only drc,lvs,pex`), against 248.8 by 42.4 um before the 24 resistor capacitors. They stand in the NMOS row beside the filter capacitor, so the cell is long and low, and folding them into a second row or a MIM capacitor would shorten it. The native keeper sits on its own diffusion with the kit's native and low-threshold marks. The filter's four segments lie one a row above the reference resistor, both of its ends on the left beside the resistor's pin, where their pins rise past the NMOS row. The coupling capacitors stand beside the NMOS guard ring in an nwell of their own, which its own n-tap ring ties to pdb. It keeps at least the kit's 2.0 um between high-voltage nwells from the PMOS row's nwell. DRC in the kit's KLayout deck and in Magic's full rules, LVS and extraction pass in the same sign-off run.
