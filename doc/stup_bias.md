# stup_bias

stup_bias is the current reference of the start-up regulator. It is a beta multiplier in weak inversion after the start-up regulators thesis (sections 4.1 and 4.2), drawn in the SKY130 5 V devices, with a start-up circuit, cascodes and power-down switches. Every other cell of the regulator takes its bias current from it.

## Circuit

The NMOS pair works in weak inversion. The diode-connected device M2 has `reference_units` unit devices, and M1 has m = 4 times as many, with the resistor R in its source. A PMOS mirror forces equal currents in both branches, so the drop across R settles at the difference of the two gate-source voltages, a PTAT voltage near n VT ln(m). The bypass device M3 has the size of M1 and shares its source (e = 1). It carries a third branch current through R, so R is half as long as without it. The current I_ref of the M2 branch is

    I_ref = n VT ln(m) / ((1 + e) R)

in the textbook form. This form misses the kit's devices, because M1's source sits above the substrate that holds its body, so R is sized from an ngspice sweep of the actual core (see Sizing).

Three cascodes keep the current off the supply. The reference branch of the PMOS mirror is cascoded by a wide PMOS whose gate is the mirror's own gate, so that the mirror's drain-source voltage is the difference of the two gate-source voltages, about 145 mV at the cold corners. The output that feeds the reference diode has the same cascode. M1's drain is cascoded by two wide NMOS devices whose gate is biased by one more PMOS copy into a long NMOS diode. Without this cascode the drain of M1 follows VDD, and the core's current moved 3% from 1.8 to 3.6 V at tt. The output that feeds the OTA tail is a plain long copy, because the tail node sits close to VDD at 1.8 V.

### Start-up

A beta multiplier also rests in a state with no current. The start-up circuit of thesis section 4.1.4 removes it. A chain of narrow PMOS devices (24 devices of 0.42/20 um in series, gates on pd) pulls the node vstart up whenever the bias sleeps. vstart turns on the kick device, which pulls the PMOS gates down and injects current into both branches. Once M2 conducts, four wide NMOS devices on M2's gate pull vstart down far harder than the chain can pull it up, and the kick device turns off. The chain draws about 40 nA at tt and 2.7 V. Its gate is driven by pd instead of a resistor to ground. This keeps the thesis's reason (no path from VDD into M2's gate through the chain's gate capacitance) and also switches the chain off in power-down.

### Power-down

With pd high, an inverter drives a PMOS switch that pulls the PMOS gates to VDD, and NMOS switches pull M2's gate and vstart to ground. Every branch is then off, the cascode bias decays through its diode, and the outputs float. Every switch has L = 1 um.

## Pins

| Pin | Direction | Current at tt, 27 C, 2.7 V | Use |
| --- | --- | --- | --- |
| vdd | supply | 389 nA | 1.8 to 3.6 V |
| vss | ground | | substrate |
| pd | input | none | high (vdd) switches the cell off |
| idiode | output, sources current | I_ref / 2, 37.2 nA, PTAT | reference diode of stup_divider, cascoded |
| itail | output, sources current | I_ref / 2, 39.8 nA, PTAT | tail of the OTA input pair |
| iptat | output, sinks current | 1.5 I_ref by device ratio, 111.9 nA, PTAT | correction current at the divider tap |

The currents come from an operating point of the schematic with every output held at 0.75 V, the deck of the `bias` bench at tt and 2.7 V. The supply current holds the three branches of the core, the two PMOS outputs, the cascode bias and the start-up chain. The sink current of iptat is drawn from the divider, not from vdd.

The push-pull stage of the OTA takes no current from this cell. It mirrors the OTA's NMOS loads with the ratio m = 4, as in thesis figure 6.3.

## Sizing

`make size` reads `specs/stup.toml` and writes `build/stup/sizes.json`. The unit devices and counts come from the specification file. The step sweeps the resistor length at tt, 27 C and 2.7 V in one ngspice run, interpolates the length for the target I_ref, and confirms it with a second run. It also prints the textbook formula's value, 1.62 times the simulated current with the slope factor n = 2.18 read from the characterisation tables, and the headroom of the PMOS mirror, the cascoded output, M1 and M1's cascode at the cold corners at 1.8 V against 4 VT.

| Item | Value |
| --- | --- |
| NMOS unit (M1, M2, M3, PTAT sink) | nfet_g5v0d10v5, W/L = 10/4 um |
| PMOS unit (mirror, outputs, cascode bias) | pfet_g5v0d10v5, W/L = 1/16 um |
| PMOS cascode | two pfet_g5v0d10v5 of W/L = 10/1 um for each mirror unit |
| M1 cascode | two nfet_g5v0d10v5, W/L = 10/1 um |
| cascode bias diode | nfet_g5v0d10v5, W/L = 1/16 um |
| M2, M1, M3 | 2, 8 and 8 units |
| R | two segments of res_xhigh_po_0p35, 21.27 um each, 313 kohm |
| target I_ref at tt | 77 nA |

The target lies above the thesis's 75 nA because the kit's resistor has a temperature coefficient that ngspice does not apply (see [resistor_tc.md](resistor_tc.md)). With the model card's coefficients, read for each corner's resistor corner, `make resistor-tc` gives 40.8 nA at ss_cold and 153.8 nA at ff_hot. Both lie inside the 40 to 160 nA row, with 2% to spare at ss_cold and 4% at ff_hot.

## Benches

| Bench | Figure | What it does |
| --- | --- | --- |
| `bias` | `iref_na` | DC operating point, outputs held at 0.75 V. iref_na is the sum of the two PMOS outputs, which together copy the reference branch 1:1. iptat_na is printed too. |
| `bias_startup` | `iref_na` | VDD ramps from zero over `tramp` with no initial condition on any node, and iref_na is read 200 us after the ramp. |

## Results

The rows below come from the whole sign-off run of `make test` on the extracted layout (`build/signoff/stup/spec/values.csv`). Each row runs at the six corners at VDD of 1.8 and 3.6 V, the start-up row also at ramps of 1 ns and 100 us.

| Row | Limit | Least | Greatest | Worst at |
| --- | --- | --- | --- | --- |
| bias_iref | 40 to 160 nA | 48.3 nA | 123.2 nA | ss_cold, 1.8 V |
| bias_startup | at least 40 nA | 48.3 nA | 123.2 nA | ss_cold, 1.8 V, 1 ns ramp |

| Corner | I_ref at 1.8 V (nA) | I_ref at 3.6 V (nA) | iptat at 1.8 V (nA) | iptat at 3.6 V (nA) |
| --- | --- | --- | --- | --- |
| tt | 76.1 | 77.9 | 112.1 | 111.8 |
| ss_cold | 48.3 | 50.2 | 69.7 | 69.9 |
| ff_hot | 121.6 | 123.2 | 181.3 | 180.5 |
| sf_cold | 48.8 | 50.7 | 70.6 | 70.7 |
| sf_hot | 89.5 | 90.9 | 133.4 | 132.9 |
| fs_cold | 48.9 | 50.8 | 71.0 | 71.1 |

The iptat columns come from `signoff sim signoff/stup.toml bias` on the same extracted netlist. iptat moves less than 0.5% from 1.8 to 3.6 V at every corner. I_ref moves about 2.5%, because the tail output is not cascoded.

The start-up row reads the same currents after both ramps at every corner, so the cell leaves no zero-current state. With the kick device removed (fault `bias_startup_removed`), 18 of the 24 start-up runs of the extracted cell end below 1 nA in the same run.

The layout measures 132.6 by 32.4 um (4298 um2). DRC in the kit's KLayout deck and in Magic's full rules, LVS and extraction pass in the same run.
