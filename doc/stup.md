# stup

stup is the start-up regulator as a whole. It regulates vout at 1.5 V from a supply of 1.8 to 3.6 V with a quiescent current under 1.5 uA, after the new regulator of the start-up regulators thesis (chapter 6). A PMOS-input OTA compares a MOS-diode reference of 0.75 V with the output divided by two, and a push-pull stage drives the gate of a PMOS pass device. The bias comes from stup_bias, described in its own data sheet (doc/stup_bias.md).

This sheet covers the DC design and the loop. No cell but stup_bias is drawn yet, so every figure here comes from the schematic.

## Circuit

| Cell | Devices | Role |
| --- | --- | --- |
| stup_bias | beta multiplier with start-up | I_ref of 79 nA at tt, the diode and tail currents of I_ref / 2 and the PTAT sink at the tap |
| stup_divider | reference diode, R1 over R2, foot switch and its capacitor | Vref at 0.75 V and the tap vfb at half of vsense |
| stup_ota | input pair on its own well, NMOS loads, push-pull stage, supply-step protection, power-down switches | drives the pass gate and keeps the output down on supply steps |
| stup_pass | 9 pfet_g5v0d10v5 of 1/0.5 um in parallel | carries the load from vdd to vout |
| stup_mim | cap_mim_m3_1 capacitors | Miller capacitor, Q-reduction capacitor and the back-gate capacitor |

### Reference and divider

The reference is one nfet_g5v0d10v5 diode of 2.33/4 um fed with I_ref / 2 from the bias cell. Its width comes from a sweep at tt, 27 C, which puts Vref at 0.75 V. Vref falls with temperature, from 0.840 V at -40 C to 0.620 V at 125 C.

The divider is R1 over R2 in res_xhigh_po of 0.35 um, and the bias cell sinks its PTAT current I_P at the tap. The output is then

    Vout = Vref (1 + R1/R2) + I_P R1

The rising I_P R1 cancels the falling Vref when R1/R2 takes the value that makes Vout equal at -40 and 125 C. From Vref and I_P at -40, 27 and 125 C that value is 0.339, and the nearest ratio of whole units with at most 16 units of R2 is 1 to 3. R1 then follows from Vref/Vout = 0.5 at 27 C. Each unit is 4 pieces of 147.99 um, so R1 is 4.37 Mohm and R2 13.10 Mohm at tt, and the small-signal feedback factor R2/(R1 + R2) is 0.75. The piece length is corrected once with the whole block running, which brings Vref/Vout from 0.50020 to 0.50000.

The units are interleaved pieces of one size so that R1 and R2 can be drawn in common centroid. The three dividers of the design's table are compared on the kit's devices in doc/dividers.md. The thesis's two stacked MOS diodes leave the window at 125 C, and a resistor on top of a diode has a feedback factor of 0.068 and multiplies every offset by 14.8.

### OTA and push-pull stage

The input pair is eight pfet_g5v0d10v5 of 10/0.5 um on each side, biased with I_ref / 2 from the bias cell. The pair sits in weak inversion. Vref drives the side whose drain is the OTA output ota, and vfb drives the side whose drain is the diode-connected load mg. The loads are nfet_g5v0d10v5 of 2/8 um.

The push-pull stage copies both load currents with the ratio m = 6, against 4 in thesis figure 6.3. Six copies of the load on ota pull down a PMOS diode of 2/1 um, whose mirror pulls the pass gate up, and six copies of the load on mg pull the gate down. The gate therefore moves from 0 V to almost VDD, and it sits at 0 V when the pass device needs its whole drive.

At 1.8 V and the cold corners the tail would be left with no headroom if the pair's well sat on its sources (DR5). The pair's well is instead a node of its own, sunk to ground by two nfet_g5v0d10v5 of 0.42/20 um in series with their gates on mg. The sink draws the well a little below the sources, so the source-well junctions conduct the sink current, and the forward body bias lowers the pair's threshold. The sink copies the load current, so the well current follows the pair's own current and stays near 6% of it.

### Compensation

The loop is compensated after the Lau, Mok and Leung scheme (start-up regulators thesis, section 6.4).

| Part | Devices | Value at tt | Role |
| --- | --- | --- | --- |
| Miller capacitor Cc | two cap_mim_m3_1 of 19.8 x 19.8 um | 1.59 pF | from ota to vout, sets the dominant pole and UGF = beta gm1 / (2 pi Cc) |
| Q-reduction capacitor CQ | one cap_mim_m3_1 of 8.5 x 8.5 um | 150 fF | from the pass gate to mg, damps the complex pole pair of the gate and output nodes |
| back-gate resistor | two res_xhigh_po of 0.35 x 147.99 um | 2.18 Mohm | ties the well of the output mirror device M8 to vdd |
| back-gate capacitor C_PSRR | one cap_mim_m3_1 of 21.9 x 21.9 um | 0.97 pF | holds M8's well against supply ripple above 75 kHz |

M2, M4 and M6 form a feed-forward path from vfb to the pass gate, which puts a left-half-plane zero at gm4 / (2 pi Cc). Every loop formula uses the small-signal feedback factor R2/(R1 + R2) = 0.75. The complex pole pair of the gate and output nodes lies at sqrt(gm5 gm_out / ((Cg + CQ) CL)) / (2 pi). Without CQ it peaks so high at 100 pF and 100 uA that the supply gain reached +27 dB near 1.6 MHz in a trial at fs_cold and 1.8 V, with m = 4 and 2.5 pF of Miller capacitance. CQ damps it, but it also lowers the pair's frequency, which costs phase margin at 1 nF and 1 uA. The ratio m = 6 raises gm5 and with it the pair's frequency, for 80 nA more supply current than m = 4. Above the corner of the back-gate network, supply ripple reaches M8's source but not its well, so M8 drives the pass gate after the supply more strongly. In the same trial with 50 fF of CQ it took 2.2 dB off the supply gain.

The sizing step sets the parts in this order.

1. Cc from beta gm1 / (2 pi Cc) for a UGF of 20 kHz, with the least gm1 of the grid's corners from the device tables. That gives 2.06 pF from 345 nS at ss_cold.
2. Two corrections of Cc by the ratio of the least UGF of the grid to 20 kHz, with the middle CQ candidate. The loop benches gave 15.95 kHz with 2.05 pF and 19.39 kHz with 1.64 pF, and Cc ends at 1.59 pF.
3. CQ among the candidates of the specification file, each run over the whole grid with both benches. Among the candidates with PM of at least 30 degrees and a supply gain of at most -0.5 dB, the one with the greatest PM is kept. If none meets both, the step keeps the one that gives up the least of the room between each target and the sign-off limit behind it, 15 degrees of PM and 0 dB of supply gain, and the table says so.
4. C_PSRR for a corner of 75 kHz with the back-gate resistor as the kit's model gives it. The step fails unless the corner lies above the greatest UGF of the grid and below the frequency of the greatest supply gain.

| CQ | Least UGF | Least PM | Greatest supply gain | Runs voided |
| --- | --- | --- | --- | --- |
| 100 fF | 20.30 kHz | 34.53 degrees | +1.66 dB | 0 |
| 125 fF | 19.84 kHz | 30.51 degrees | +0.43 dB | 0 |
| 150 fF (kept) | 19.22 kHz | 28.05 degrees | -0.50 dB | 0 |

No candidate meets both targets with the supply-step protection and the bias cell's run latch in place. 125 fF keeps 30.5 degrees but passes 0 dB of supply gain, so 150 fF is kept, with 28.1 degrees and -0.50 dB. In the CI run on a clean clone of commit 723eb21 the list also held 75 fF, which gave +5.08 dB of supply gain, and 200 fF, which gave 24.28 degrees of PM with 2 runs voided. Neither can be kept beside 150 fF, and leaving them out saves 192 runs of each `make size`. With Cc quartered, PM falls to between 2.4 and 12.4 degrees at ten of the twelve points at 1 nF and 1 uA, the run at ff_hot and 3.6 V there is voided, and ss_cold at 3.6 V keeps at least 15 degrees. Elsewhere on the grid only the run at fs_cold, 1.8 V, 1 nF and 100 uA is voided.

### Pass device

The pass device is sized for 100 uA at 1.8 V with vout at least 1.2 V at sf_hot and sf_cold, with the gate at the level that the push-pull stage really reaches. A sweep of one device's width in the whole block finds the width at which vout crosses 1.2 V. The worst corner is sf_cold, which needs 5.03 um, and a margin of 1.6 gives nine units of 1 um, 1.79 times the width needed.

### Supply-step protection

Four parts of stup_ota keep the output under 2.0 V when the supply steps, and each draws at most a few nanoamperes while the loop regulates.

| Part | Acts | Idle current |
| --- | --- | --- |
| clamp of the OTA output | in dropout, so that the loop is at its working level when the supply steps | the replica branch and a follower of 0.07 to 1.9 nA |
| output discharge | while vout stands above its target and the loop drives the pass gate up hard | 1.6 to 4.8 nA in the comparator, under 10 pA in the output device |
| gate hold | while the bias cell's `ready` is low | none |
| edge lift | on a fast rising edge of vdd | none |

| Instance | Device | W/L (um) | Role | In power-down |
| --- | --- | --- | --- | --- |
| xmcc | nfet_g5v0d10v5 | 0.58/4 | copy of the reference diode's current, gate on vref | off with the bias |
| xmcm, xmcs_0 | pfet_g5v0d10v5 | 1/2 | mirror of that copy into the replica | off with the bias |
| xmcr | nfet_g5v0d10v5 | 2/8 | replica of one push-pull input device M5 | off |
| xmcl | nfet_03v3_nvt | 0.42/0.9 | level shift from the clamp node to the replica's gate | off, its drain switched off |
| xmck | nfet_g5v0d10v5 | 0.42/16 | sink of the level shift, gate on vref | off with the bias |
| xmcf | nfet_03v3_nvt | 0.42/0.9 | follower from the clamp node onto ota | off, its drain switched off |
| xmcv | nfet_g5v0d10v5 | 4/4 | capacitor from the clamp node to vss | no current |
| xmxc | pfet_g5v0d10v5 | 1/1 | switch from vdd to the natives' drain | open |
| xmdu | pfet_g5v0d10v5 | 0.42/20 | copy of the pull-up current, gate on pp | off |
| xmdd | nfet_g5v0d10v5 | 2/8 | one unit of the pull-down, gate on mg | off |
| xmdo | nfet_g5v0d10v5 | 0.42/4 | discharge from vout to vss | off |
| xmxd | nfet_g5v0d10v5 | 1/1 | holds the comparator's node at vss | closed |
| xmh | pfet_g5v0d10v5 | 1/1 | holds the pass gate at vdd while `ready` is low | on, beside xmxg |
| xmlc | pfet_g5v0d10v5 | 4/4 | capacitor from vdd to the lift's diode | no current |
| xmln | nfet_g5v0d10v5 | 0.42/1 | diode of the lift | off |
| xmlm_0, xmlm_1 | nfet_g5v0d10v5 | 0.42/1 | copies of the edge current into the PMOS diode | off |
| xmlp | pfet_g5v0d10v5 | 1/1 | PMOS diode of the lift | off |
| xmlo_0, xmlo_1 | pfet_g5v0d10v5 | 1/1 | source the edge current into the pass gate | off |
| xmlq_0, xmlq_1 | nfet_g5v0d10v5 | 0.42/1 | draw the edge current off mg | off |
| xmxl | nfet_g5v0d10v5 | 1/1 | holds the lift's diode at vss | closed |

**Clamp.** xmcc, a quarter of the reference diode, copies the diode's current, and the mirror xmcm, xmcs_0 feeds it into the replica xmcr, so the replica runs at about half the working current of one M5 unit. The native xmcl closes the replica's loop, setting the clamp node one native VGS above the replica's gate at the current of the sink xmck. The equal native xmcf from the same node holds the OTA output a little below the replica's VGS. In dropout M3 pulls ota down until the follower takes over, so the push-pull stage stays near its working level, and after a supply step vout lifts ota through Cc at once. Once the loop regulates, ota lies above the clamp level and the follower idles. Its idle current enters ota alone and moves vfb from vref by at most 7 mV, at sf_hot with 100 uA. The third cut of this clamp fed the replica with two copies and balanced the follower with a PMOS copy into mg. One copy and no balance keep the follower's idle current near a nanoampere and save about 110 nA of supply current at ff_hot, most of it in the push-pull stage, which copies every current of the first stage six times.

The natives' gate-drain capacitance ties the clamp node to vdd. Without xmcv a supply step lifts the node, the level shift lifts the replica's gate, and the replica then holds the clamp node at ground for about 20 us while xmck discharges its gate with a few nanoamperes. At fs_cold, 1 nF and 1 uA that raised the peak of the start below regulation from 1.72 to 2.22 V in probe runs.

**Output discharge.** xmdu copies a small part of the pull-up current of M8, and xmdd copies one sixth of the pull-down current of M6. While the loop regulates, the pull-down copy is the larger by ten times or more at every corner, and its drain node push sits near vss. When vout stands above its target, vfb rises above vref, mg falls and ota rises, pp falls, the pull-up copy wins, and push rises to turn on xmdo, which drains the output. At 1 uA and 1 nF only the load and the divider would otherwise discharge an overshoot, at about 1 mV per us.

**Gate hold.** xmh ties the pass gate to vdd while `ready` is low. `ready` is low in power-down and after every restart of the bias cell until each of its outputs lies within 1.5 times its settled value, and the bias cell's run latch keeps it high through supply edges of a running reference (the bias cell's data sheet, Run latch and ready). It rises 10.7 to 42.2 us after a 1 ns edge on the extracted bias cell, so the hold keeps the pass device off for that long after a start from zero or a release.

**Edge lift.** A rising edge of vdd drives C dV/dt through the capacitor xmlc into the diode xmln. The copies xmlm_0 and xmlm_1 draw twice that current from the diode xmlp, and xmlo_0 and xmlo_1 source twice that again into the pass gate. The gate's rise kicks mg through CQ, and M6 would then pull the gate back within tens of nanoseconds (R5-7 of the design review table), so xmlq_0 and xmlq_1 draw twice the edge current off mg at the same time. The lift has no bias, and its diode rests at vss between edges. In probe runs from regulation at 1.8 V with the hold left out, as it will be once `ready` stays high on a running edge, the lift lowered the peak after the step to 3.6 V from 1.929 to 1.650 V at ff_hot, 100 pF and 100 uA. At fs_cold it lowered the first peak from 1.958 to 1.852 V, and the bias cell's surge on the step then lifted the output to 1.914 V a few microseconds later.

### Power-down

With pd high, an inverter gives pdb low. Its pull-down is a 0.42/20 um device, so pdb falls slowly and the divider's foot switch, xmf, opens without kicking the foot below ground. A 4/4 um NMOS capacitor on the foot takes the rest of the switch's channel charge. The bias cell switches itself off, NMOS switches pull ota and mg to ground, and a PMOS switch pulls the pass gate to VDD. The protection's own switches open the natives' drain and hold the comparator's node and the lift's diode at vss, and `ready` is low, so the hold joins the gate switch. The switch at the foot of R2 opens, so that vout sees no load through the divider. Every switch has L = 1 um. The pass device holds VDD against vout with L = 0.5 um, which the power-down rule for such devices does not allow (see Limitations).

## Pins

| Pin | Direction | Use |
| --- | --- | --- |
| vdd | supply | 1.8 to 3.6 V |
| vss | ground | substrate |
| vout | output | 1.5 V, 1 to 100 uA into 0.1 to 1 nF |
| vsense | input | top of the divider, tied to vout outside the cell. A loop-gain probe goes between the two. |
| pd | input | high (vdd) switches the block off and leaves vout high-impedance |

## Sizing

`make size` sizes the bias cell first and then the block, from `specs/stup.toml`, and writes `build/stup/sizes.json` and the budget table. It sizes the reference diode, the divider, its piece length with the whole block and the pass device in that order. It then runs the block settled at the six corners, both supplies and both loads, the mismatch gains, the headroom and the body current, and compares its own predictions with ngspice. It then sizes the compensation (see Compensation). Last it runs the start-up bench at each corner at 1.8 V after a 1 ns ramp and prints the settling time after the bias cell's `ready` beside the slewing figure. It fails when the Vout window with mismatch leaves 1.2 to 1.8 V, when the tail has less than 4 VT at a headroom corner, when the well current reaches 10% of the pair's drain current, when I_DDq passes 1.5 uA, when the output discharge idles above 5 nA at ff_hot and 3.6 V with the card's resistor TC, when a small-signal run of the grid is voided, or when the back-gate corner leaves its band.

The mismatch budget injects 1 mV at the gate of each matched pair, or stretches each matched resistor by 1%, in the whole block at tt, and takes the change of Vout as its gain. Each pair's sigma comes from the Pelgrom constants in the specification file, and the budget is the root sum of squares. The same sources with their gains give the rise of Vref that the headroom runs add.

## Results

The figures come from the `make size` run that wrote the committed netlists and from `signoff sim signoff/stup.toml dc pd pd_release ramp startup loop psrr --schematic --samples 0 -j 5` on the schematic. The mismatch samples come from the whole sign-off run, `signoff run signoff/stup.toml`, on the same netlists.

| Figure | Condition | Value | Limit |
| --- | --- | --- | --- |
| Vout | tt, 2.7 V, 100 uA | 1.500 V | 1.2 to 1.8 V |
| Vout | six corners, 1.8 and 3.6 V, 1 and 100 uA | 1.396 (sf_hot) to 1.559 V (fs_cold) | 1.2 to 1.8 V |
| Vout, 30 mismatch samples | six corners, both supplies, both loads, 714 of 720 runs, 6 voided | 1.308 to 1.654 V | 1.2 to 1.8 V |
| Vout sigma from mismatch | budget at tt | 28.9 mV | |
| Vout window with 3 sigma | budget | 1.309 to 1.645 V | 1.2 to 1.8 V |
| I_DDq | tt, 2.7 V, 100 uA | 0.710 uA | 1.5 uA |
| I_DDq | ff_hot, 3.6 V, 1 uA | 1.118 uA | 1.5 uA |
| I_DDq with the card's resistor TC | ff_hot, 3.6 V | 1.404 uA | 1.5 uA |
| tail VSD with Vref raised by 3 sigma | ss_cold and sf_cold, 1.8 V | 179 and 230 mV | 4 VT, 80 mV |
| well current over drain current | ff_hot and sf_hot | 5.9% and 7.3% | 10% |
| line slope | tt, 1.8 to 3.6 V, 100 uA | 1.661 mV/V | |
| power-down current with vout held at 1.8 V | six corners, 1.8 and 3.6 V | 0.091 to 1.453 nA (sf_hot, 3.6 V) | 10 nA |
| UGF | six corners, 1.8 and 3.6 V, 100 pF and 1 nF, 1 and 100 uA | 19.22 (sf_hot, 1.8 V, 1 nF, 1 uA) to 44.8 kHz | at least 5 kHz |
| phase margin | the same grid | 28.1 (ff_hot, 3.6 V, 1 nF, 1 uA) to 101.0 degrees | at least 15 degrees |
| supply-to-output gain | the same grid, 1 Hz to 100 MHz, resistor flat | -21.3 to -0.50 dB (fs_cold, 3.6 V, 100 pF, 100 uA) | at most 0 dB |

The mismatch budget is dominated by the bias cell's PMOS mirror, whose error moves I_P and with it the drop I_P R1, at a gain of 11.4 mV per mV. The Monte Carlo of the sign-off run is somewhat wider than the budget. Its 30 samples give a sigma of 32.4 to 40.3 mV at each corner, supply and load, up to 1.4 times the budget's 28.9 mV.

The prediction beside each DC figure uses the device tables of `make char` for each device's ID, VGS, gm and region at tt, and Vref, I_P and the divider for Vout and I_DDq at each corner. Every DC figure lies within a factor of two of ngspice. Vout and I_DDq agree within 4%. The furthest is the input pair's VGS, predicted 1.23 times the simulated value, because the tables hold the pair with its body on its source while the block biases its well forward.

The loop's predictions at tt, 2.7 V, 500 pF and 50 uA and at the grid points of the least UGF, the least PM and the greatest supply gain are printed the same way. The UGF lies within 1.4 times of ngspice at all four. The PM at the point of the least PM and the frequency of the supply gain's peak at tt and at that point lie more than a factor of two off, and each stands in `signoff/pending` as a miss. At 1.8 V and 100 uA the pass device's current density lies outside the tables, so no PM or pair frequency is predicted there.

Two figures of the supply-step protection are predicted from the tables at the six corners. The clamp level is the voltage of ota in dropout, run at 1.8 V and 100 uA with the divider's sense input held at vss. Its prediction is the VGS of the replica xmcr at the current that xmcc copies from the reference diode, less VT ln of the tail current over the current of the sink xmck, since the follower carries the whole tail and the two equal natives share gate and body. The idle current of xmdo is read while the loop regulates, at each corner's supply with 100 uA and at ff_hot, 3.6 V and 1 uA with the card's resistor TC. Its prediction puts push at VT ln(1 / (1 - I_up / I_down)), the drain voltage at which the pull-down unit xmdd, in its linear region, carries the current of the pull-up copy xmdu, and reads xmdo's current at that gate voltage. The table comes from the `make size` run that wrote the committed netlists, and every figure lies within a factor of two of ngspice.

| Figure | Condition | Predicted | ngspice | Ratio |
| --- | --- | --- | --- | --- |
| clamp level | tt, 1.8 V | 0.651 V | 0.647 V | 1.007 |
| clamp level | ss_cold, 1.8 V | 0.772 V | 0.758 V | 1.018 |
| clamp level | ff_hot, 1.8 V | 0.484 V | 0.507 V | 0.956 |
| clamp level | sf_cold, 1.8 V | 0.730 V | 0.728 V | 1.002 |
| clamp level | sf_hot, 1.8 V | 0.448 V | 0.462 V | 0.970 |
| clamp level | fs_cold, 1.8 V | 0.787 V | 0.772 V | 1.020 |
| discharge idle | tt, 2.7 V | 6.95e-16 A | 7.76e-16 A | 0.896 |
| discharge idle | ss_cold, 1.8 V | 6.12e-20 A | 7.43e-20 A | 0.823 |
| discharge idle | ff_hot, 3.6 V | 1.40e-12 A | 1.50e-12 A | 0.933 |
| discharge idle | sf_cold, 1.8 V | 7.55e-18 A | 9.50e-18 A | 0.795 |
| discharge idle | sf_hot, 1.8 V | 3.97e-12 A | 4.19e-12 A | 0.946 |
| discharge idle | fs_cold, 3.6 V | 7.46e-21 A | 8.77e-21 A | 0.851 |
| discharge idle with the card's resistor TC | ff_hot, 3.6 V, 1 uA | 1.40e-12 A | 1.51e-12 A | 0.924 |

### Release from power-down

This section and the next describe the block before the supply-step protection, and With the run latch and the chain holds gives the block as drawn. The rows vout_pd_release and peak_pd_release run on the schematic at the six corners, at 1.8 and 3.6 V and at 1 and 100 uA, in `signoff sim signoff/stup.toml bias_release pd_release -j 8`. After the first release, from a discharged output, the block enters the window at every point, 2.9 us (fs_cold, 3.6 V) to 34.1 us (sf_hot, 1.8 V) after pd falls, and peaks at no more than 1.567 V. The second release, after 20 us of power-down, overshoots at 1 uA.

| Row | Limit | Range over 24 points | Worst at | Points outside |
| --- | --- | --- | --- | --- |
| vout_pd_release | 1.2 to 1.8 V | 1.405 to 2.490 V | fs_cold, 3.6 V, 1 uA | 5, all at 3.6 V and 1 uA |
| peak_pd_release | at most 2.0 V | 1.405 to 2.667 V | fs_cold, 3.6 V, 1 uA | 5, all at 3.6 V and 1 uA |

With the resistor chain guard in the bench every run of these rows was voided then, and the figures above are those that the runs print in their logs, unchanged from the runs before the guard (`signoff sim signoff/stup.toml ramp startup pd_release pd --schematic --samples 0 -j 2`). On the power-down edge at 500 us pdb falls in a few nanoseconds, the foot switch dumps its channel charge into the divider's foot, and the mirror gate's 1/1 um discharge kicks the bias resistor's top through M1's gate capacitance. At tt, 1.8 V and 1 uA the foot falls to -0.40 V and the resistor's top to -0.36 V, held there by junctions, beyond the guard's 0.1 V below vss. In probes of that run a 0.42/20 um pull-down in the OTA's power-down inverter and a 0.42/20 um discharge of M2's gate held both nodes within 0.08 V of vss. With the two devices in the cells the supply-gain run at tt, 1.8 V, 100 pF and 100 uA in `make size` found its operating point on a wrong root of res_xhigh_po, with vfb at -0.72 V, and voided, so the cells stay as drawn until the operating points of the small-signal benches hold on such a change.

At 1.8 V and 1 uA the output rises to within 4 mV of the supply at tt and the three cold corners, which the limits do not catch only because the supply is 1.8 V. At 100 uA the load discharges the overshoot within the read time. In the waveforms at fs_cold, 3.6 V and 1 uA, the bias cell's start-up surge after the release drives iptat, which sinks current at the divider tap, far above its final value. The tap falls to about 0.02 V while vref overshoots to 1.02 V, the OTA pulls the pass gate down, and vout rises to 2.67 V, from which 1 uA discharges 1 nF at only 1 mV per us. The OTA tail and the push-pull mirror run while the kick acts. Holding them off until the bias cell's `ready` output is high, as the edge paths of DR11 call for, is the intended remedy and is not built yet. Smaller kicks were tried in the bias cell. With two of the four coupling capacitors and four sense devices the peak at fs_cold, 3.6 V and 1 uA fell to 2.17 V, still above the row, while the reference took up to 8.7 us to start after a release, beyond bias_t_on_release. Both rows stand in `signoff/pending` with these figures.

### Supply ramp and start-up

The rows peak_ramp, vout_after_ramp, vout_after_ramp_low, ramp_least, vout_startup and startup_t_settle run on the schematic at the six corners over their grids, in `signoff sim signoff/stup.toml ramp startup pd_release pd --schematic --samples 0 -j 2`. ramp_least and startup_t_settle are the project's own rows and print as stretch rows, since the locked pending list takes no new sign-off row. The figures from here to With the protection drawn come from the block before the supply-step protection was drawn into stup_ota.

Every run of the ramp bench was then voided by the resistor chain guard (see Benches). The 1 us interruption pulls the supply to 0 V in 1 ns, the PMOS mirror gate follows it to -0.41 V, and the cascode's drain capacitance kicks M1's drain and then the bias resistor's top to -0.20 V at tt, 100 pF and 100 uA, where the source junctions hold it. In a probe of that start a 1 pF capacitor from M1's drain to vss held the resistor's top at -0.02 V. At sf_cold, 100 pF and 1 uA the start below regulation also lands on a wrong root of res_xhigh_po and ends at 4.37 V. The guard voids a run on either, so the rows print no figure, and the table gives the figures that the same runs printed in their logs.

| Row | Limit | Range in the run logs | Worst at | Points outside |
| --- | --- | --- | --- | --- |
| peak_ramp | at most 2.0 V | 2.165 to 3.013 V, and 4.406 V on the wrong root | fs_cold, 1 nF, 1 uA, below regulation | 24 of 24 |
| vout_after_ramp | at most 1.8 V | 1.408 to 2.809 V, and 4.373 V on the wrong root | fs_cold, 1 nF, 1 uA | 6, all at 1 nF and 1 uA |
| vout_after_ramp_low | at least 1.2 V | 1.334 to 1.553 V | tt, 100 pF, 1 uA | none |
| ramp_least | at least 1.2 V | 0.004 to 1.458 V | fs_cold and sf_cold, 100 pF, 100 uA, after the fall | 12, all at 100 uA |
| vout_startup | 1.2 to 1.8 V | 1.405 to 1.627 V | fs_cold, 3.6 V, 1 ns, 1 uA | none |
| startup_t_settle | at most 50 us | 0 to 28.8 us | sf_hot, 1.8 V, 1 ns | none |

| Start | Highest peak over the corners | At |
| --- | --- | --- |
| from 0 V | 1.738 V | fs_cold, 1 nF, 1 uA |
| from 0.6 V | 1.630 V | fs_cold, 1 nF, 1 uA |
| from 1.35 V | 2.957 V | fs_cold, 1 nF, 1 uA |
| 50 mV below regulation | 3.013 V | fs_cold, 1 nF, 1 uA |
| from 1.8 V, regulating | 2.022 V | fs_cold, 1 nF, 100 uA |
| 1 us interruption | 2.154 V | fs_cold, 1 nF, 100 uA |
| fall to 1.8 V and rise back | 2.019 V | fs_cold, 1 nF, 100 uA |

From 0 V the pass gate starts at 0 V, but the bias and the loop are off together, and the output stays within the window at every corner. From dropout the loop holds the gate near 0 V and the OTA output near 0 V. After the step the gate rises by only about a tenth of the supply step, and vout follows the step until the OTA output, lifted through Cc by vout itself, turns the push-pull stage on. At 1 uA only the load and the divider discharge the output after an overshoot, so it is still above 1.8 V 100 us after the step at 1 nF. When the supply falls from 3.6 to 1.8 V in 1 us the pass gate stays near its level at 3.6 V, the pass device turns off and 100 uA drains the output, to 0.004 V at fs_cold and sf_cold with 100 pF, before the loop pulls the gate down again. The large-signal boost of the push-pull stage that answers this belongs to a later issue.

The block starts from zero without a boost. The bias cell's `ready` rises 4.4 to 7.2 us after a 1 ns ramp to 1.8 V, and vout settles 14.1 to 28.8 us after the ramp. While vout rises, M3 holds the OTA output near 0 V, so the Miller capacitor is not slewed by the tail, and the slewing figure Cc x 1.2 V / I_tail (30 to 74 us) lies more than a factor of two above ngspice at five corners. `make size` prints the two side by side.

A first cut of the protection (the clamp, a 1 pF capacitor from the gate to vdd, the tail and mg held on `ready`, and a boost of twelve reference copies) lowered the peak at tt, 100 pF and 100 uA below regulation from 2.61 to 1.87 V in probe runs, but its review found the loop unstable and the output falling to 0.56 V after a supply step while running. Its findings are rows R3-1 to R3-8 of the design review table, and none of it is in the block.

A third cut replaces the clamp's follower by a native one. A replica of one push-pull input device (nfet_g5v0d10v5 of 2/8 um) carries a copy of the reference diode's current, and a native nfet_03v3_nvt of 0.42/0.9 um from vdd to that replica sets the gate of an equal native follower from vdd to the OTA output. A sink of 0.42/16 um on vref draws the replica's native down to a few nanoamperes, so the follower holds the OTA output a little below the replica's VGS and idles at a few nanoamperes once the loop regulates. The native needs only about 0.2 V of gate drive above the replica, so in a probe run at fs_cold in dropout at 1.5 V the follower's gate sat at 1.08 V. A PMOS switch in the natives' drain opens in power-down, and a PMOS copy of the reference current into mg balances the follower's idle current. `doc/studies/stup_ota_clamp.patch` holds that change against the OTA netlist before the protection was drawn. The runs were `signoff sim signoff/stup.toml ramp startup pd_release --schematic -j 8` at the six corners in copies of the project with the patches applied, and `signoff sim signoff/stup.toml dc --schematic --corner ff_hot --samples 0` for the supply current. The earlier run without the balance current and the switch was `signoff sim signoff/stup.toml dc loop psrr pd pd_release --schematic -j 8` in the same way.

| Figure | Block as sized | Clamp | Clamp and the run latch |
| --- | --- | --- | --- |
| peak_ramp, points outside | 23 of 24, and 1 voided | 4 of 24 | 1 of 24 |
| peak_ramp, highest | 3.013 V | 2.183 V, fs_cold, 1 nF, 1 uA | 3.668 V, fs_cold, 1 nF, 1 uA, after the 1 us interruption |
| vout_pd_release and peak_pd_release | 5 and 5 points outside | met, 1.760 and 1.883 V at most | met, 1.762 and 1.886 V at most |
| vout_startup, least | 1.405 V | 1.402 V | 1.405 V |
| startup_t_settle, longest | 28.8 us | 76.9 us | 75.2 us |
| ramp_least, least | 0.983 V | 0.891 V | 0.000 V, fs_cold, 1 nF, 100 uA |
| I_DDq at ff_hot, 3.6 V and 1 uA | 1.062 uA | 1.226 uA | not run |

The clamp alone brings the dropout starts under 2.0 V at every corner but fs_cold, where the bias cell's surge on the supply step (the bias cell's data sheet, Supply edges while the reference runs) still lifts the output to 2.18 V. With the run latch as well, the dropout starts stay at or under 1.994 V, but at fs_cold and 1 nF the 1 us interruption leaves the output at the rail with 1 uA, and the start from below regulation leaves it near ground with 100 uA, so the two parts do not yet work together. An earlier run of the clamp and the latch without the balance current and the power-down switch met peak_ramp at 23 points with the 24th voided (1.985 V at most), but drew 2.92 uA in power-down at sf_hot and 3.6 V and moved vfb from vref by more than 10 mV at 28 of 48 loop points, which voids those runs.

The clamp costs start-up time. Without it the Miller capacitor lifts the OTA output from 0 V while vout rises, and vout passes most of the way to the window before the push-pull stage turns on. With the OTA output held near its working level, vout climbs at the tail's slew rate over Cc from the start, so a start-up boost (DR14) is needed after all. The clamp's idle and balance currents enter the first stage and are copied six times into each side of the push-pull stage, so the block's supply current grows by about twelve times their sum. With the card's resistor TC, `make size` stops on 1.539 uA at ff_hot and 3.6 V with the clamp in place, above the 1.5 uA of the iddq row. The findings are rows R5-1 to R5-7 of the design review table.

#### With the protection drawn

The four parts of Supply-step protection are in the cell. The ramp bench ran at the six corners in the sign-off run of `.ci/run`, which voided all 24 points, because in the 1 us interruption the bias cell's resistor node rs falls to about -0.2 V while the supply is at 0 V, below the guard's bound of vss less 0.1 V. The cells as they stood before the protection do the same at tt, 100 pF and 1 uA, so the void comes from the bias cell and the guard, not from the protection. The other seven runs of each point stand on their own root, and their figures read from the runs' logs are these.

| Figure | Range over 24 points | Worst at |
| --- | --- | --- |
| highest peak of the six starts but the interruption | 1.415 to 1.772 V | fs_cold, 100 pF, 1 uA, the fall and rise |
| peak after the interruption, voided | 1.402 to 1.559 V | fs_cold, 1 nF, 1 uA |
| vout 100 us after each step, greatest | 1.562 V | fs_cold, 1 nF, 1 uA |
| vout 100 us after each step, least | 1.150 V | sf_cold, 100 pF, 100 uA, 100 us after the fall to 1.8 V |
| least vout from the step or the fall on | 0.001 V | sf_cold, 100 pF, 100 uA |

| Start | Highest peak | At |
| --- | --- | --- |
| from 0 V | 1.531 V | fs_cold, 100 pF, 1 uA |
| from 0.6 V | 1.530 V | fs_cold, 100 pF, 1 uA |
| from 1.35 V | 1.607 V | fs_cold, 100 pF, 1 uA |
| 50 mV below regulation | 1.730 V | fs_cold, 100 pF, 1 uA |
| from 1.8 V, regulating | 1.761 V | fs_cold, 1 nF, 1 uA |
| fall to 1.8 V and rise | 1.772 V | fs_cold, 100 pF, 1 uA |

Every start stays under the design aim of 1.95 V, against 3.013 V without protection. The least levels after a step from a running supply come from the gate hold. `ready` falls on the step, the pass device turns off for 1.5 to 2 us, and 100 uA drains 100 pF. After the fall to 1.8 V the gate stays high and the push-pull stage pulls it down at its quiescent current, so 100 us later vout is still 0.05 V under the window at sf_cold, 100 pF and 100 uA. That is the large-signal boost of the push-pull stage that the fall calls for, which is not built.

`make size` ran the start-up bench at 1.8 V after a 1 ns ramp with 1 nF and 100 uA at each corner, and the block now settles 34.4 us (ff_hot) to 107.0 us (sf_cold) after the ramp, against 14.1 to 28.8 us without protection. The clamp holds the OTA output at its working level while vout rises, so Cc is slewed by the tail from the start, as the third cut showed.

The Q-reduction capacitor doubled from 150 to about 300 fF (12.02 x 12.02 um) was run from 0 V at ff_hot and sf_hot, as DR12 asks, with `signoff sim signoff/stup.toml ramp --schematic --corner ff_hot` and `--corner sf_hot` in a copy of the project with the capacitor cell changed. These runs are voided by the guard in the same way, and their logs give the start from 0 V a peak of 1.479 to 1.485 V at ff_hot and 1.400 to 1.406 V at sf_hot, the settled level, against 1.479 to 1.481 V and 1.401 to 1.403 V with CQ as drawn. The highest peak over all starts rose from 1.672 to 1.682 V at ff_hot and from 1.500 to 1.675 V at sf_hot, both at 100 pF.

#### Release from power-down with the protection

The sign-off run of `.ci/run` voided all 24 points of pd_release, because the bias cell's resistor node and the divider's foot fall more than 0.1 V below vss on a release, which the cells before the protection do as well at tt, 1.8 V and 1 uA. Read from the runs' logs, vout 100 us after the second release lies within 1.284 V (sf_cold, 1.8 V, 100 uA) to 1.556 V, and the peak after either release is at most 1.684 V (fs_cold, 3.6 V, 1 uA), against 2.667 V without protection. The hold keeps the pass device off while `ready` is low after each release.

#### With the run latch and the chain holds

The bias cell now holds the run latch, the settling comparator and the filtered PTAT sink, and four further parts keep the resistor chains inside the chain guard's bound. They are 24 NMOS capacitors of 10/10 um on the bias resistor's top and a 0.42/20 um discharge of M2's gate (the bias cell's data sheet, Supply interruptions), a 0.42/20 um pull-down in the OTA's power-down inverter, and a 4/4 um NMOS capacitor on the divider's foot. No ramp or pd_release run is voided any more. The figures come from `signoff sim signoff/stup.toml dc pd pd_release ramp startup loop psrr --schematic --samples 0 -j 5` at the six corners.

| Row | Limit | Range over the grid | Worst at | Points outside |
| --- | --- | --- | --- | --- |
| peak_ramp | at most 2.0 V | 1.508 to 2.048 V | fs_cold, 100 pF, 1 uA, 50 mV below regulation | 2 of 24, both at fs_cold and 100 pF |
| vout_after_ramp | at most 1.8 V | 1.398 to 1.565 V | fs_cold, 1 nF, 1 uA | none |
| vout_after_ramp_low | at least 1.2 V | 0.942 to 1.499 V | sf_cold, 1 nF, 100 uA, from 0 V | 7 of 24 |
| ramp_least (stretch) | at least 1.2 V | 0.001 to 1.428 V | fs_cold, 1 nF, 1 uA | 17 of 24 |
| vout_pd_release | 1.2 to 1.8 V | 0.914 to 1.558 V | sf_cold, 1.8 V, 100 uA | 5 of 24, all at 100 uA |
| peak_pd_release | at most 2.0 V | 1.396 to 1.559 V | fs_cold, 3.6 V, 1 uA | none |
| vout_startup | 1.2 to 1.8 V | 0.885 to 1.558 V | sf_cold, 1.8 V, 100 uA, 1 ns | 10 of 48, all at the cold corners after 1 ns |
| startup_t_settle (stretch) | at most 50 us | 0 to 125.8 us | sf_cold, 1.8 V, 100 uA, 1 ns | 14 of 24 |

| Start | Highest peak | At |
| --- | --- | --- |
| from 0 V | 1.501 V | tt, 1 nF, 1 uA |
| from 0.6 V | 1.501 V | tt, 1 nF, 1 uA |
| from 1.35 V | 1.865 V | fs_cold, 100 pF, 1 uA |
| 50 mV below regulation | 2.048 V | fs_cold, 100 pF, 1 uA |
| from 1.8 V, regulating | 1.851 V | fs_cold, 100 pF, 100 uA |
| 1 us interruption | 1.559 V | fs_cold, 1 nF, 1 uA |
| fall to 1.8 V and rise | 1.699 V | fs_cold, 1 nF, 1 uA |

The latch keeps `ready` high through a step of a running supply, so the gate hold no longer acts on the starts from dropout and from regulation. That removes the output's collapse after a running step (R6-4), but the start 50 mV below regulation at fs_cold and 100 pF now rises above 2.0 V, where with the cell before the latch the hold turned the pass device off and the start peaked at 1.730 V. In dropout the loop holds the pass gate at 5 mV. After the step to 3.6 V in 1 ns the gate reaches 0.97 V in 20 ns, 1.66 V in 50 ns and 2.50 V in 100 ns, carried by the edge lift and the push-pull stage, while the fully open pass device charges 100 pF from 1.51 V through 1.94 V at 50 ns to 2.048 V at 200 ns. The peak is set within the first 100 ns by how fast the gate passes the pass device's threshold, about 2.6 V below the new supply. At 1 nF the same start peaks at 1.842 V (fs_cold, 1 uA). The figures come from a probe of that run's deck at 0.999 to 5 us after the step.

Four stronger lifts were run over the ramp bench's grid, each in a copy of the project with the lift's sizes changed in the specification file and `make size` run again, and with `signoff sim signoff/stup.toml ramp --schematic -j 3`. The mg sinks are xmlq_0 and its copies.

| Lift | CQ kept by `make size` | Highest peak over the grid | Runs voided by an ngspice error |
| --- | --- | --- | --- |
| as drawn, 4/4 um capacitor, two mg sinks | 150 fF | 2.048 V | none |
| 8/4 um capacitor, two mg sinks | 200 fF | 2.049 V | none |
| 4/4 um capacitor, four mg sinks | 150 fF | 1.947 V | 1, ff_hot, 1 nF, 1 uA |
| 8/4 um capacitor, three mg sinks | 150 fF | 1.798 V | 4 |
| 8/4 um capacitor, four mg sinks | 150 fF | 1.723 V | 1, sf_cold, 1 nF, 1 uA |

With the 8/4 um capacitor and two mg sinks the start peaked at 1.902 V with CQ at 150 fF, but `make size` voided that candidate's runs at ss_cold, 3.6 V, 1 nF and 1 uA, where the transient operating point reached a wrong root of the divider with vout at 4.28 V, so it kept 200 fF, whose larger kick on mg undoes the gain. The mg sinks are the stronger lever. In the other three the grid met peak_ramp with margin, but at one to four points the operating point of a start failed Newton's method, and ngspice's dynamic gmin stepping overflowed the exponent in the body of a res_xhigh_po piece of the bias resistor. ngspice reports that as an error before it falls back to another method, and any error voids a sign-off run. Going to source stepping at once avoided the error but put the start 50 mV below regulation at fs_cold into another state, with peaks near 1.31 V instead of 1.72 V, so that is no fix. The cells keep the lift as drawn until the starts take their operating points in a way that holds on such a change (R6-5, R6-7).

The slow starts come from `ready`. After a start from zero or a release the latch waits until every bias output has settled, 10.7 to 42.2 us on the extracted bias cell, and only then does the hold let the pass gate go. At the cold corners the tail then slews Cc for about 75 us more, so vout is still under the window 100 us after a 1 ns ramp, and with 100 uA 100 us after a release. The start-up boost of DR14 and the large-signal boost of the push-pull stage belong to a later issue.

At fs_cold and 1 uA, with 100 pF and with 1 nF, the operating point of the start at 1.8 V came out with the bias cell in its zero-current state and vout at 0.008 and 0.001 V, so that start began from zero instead of from regulation. Its ramp_least figure is that state's, and the start's own check does not catch it, since no node lies beyond the rails.

#### Supply current of the protection

The clamp's currents enter the first stage and return six times in each side of the push-pull stage, so the protection's budget is set there. Each option below was run in a probe of the drawn block, the supply current in the dc bench's settled run at ff_hot, 3.6 V and 1 uA, flat and with the card's resistor TC, and the loop and supply-gain benches at the grid's worst points for PM and supply gain.

| Option | I_DDq | I_DDq with the TC | Supply gain, sf_cold, 3.6 V, 100 pF, 100 uA | PM, ff_hot, 3.6 V, 1 nF, 1 uA | PM, sf_cold, 1.8 V, 1 nF, 1 uA |
| --- | --- | --- | --- | --- | --- |
| push-pull ratio 6, as drawn | 1.118 uA | 1.405 uA | -0.88 dB | 29.6 degrees | 39.9 degrees |
| push-pull ratio 4 | 0.984 uA | 1.236 uA | +0.68 dB | 27.4 degrees | 36.5 degrees |
| PTAT sink of two units and a divider 1.5 times longer | 1.040 uA | 1.306 uA | -0.88 dB | 27.5 degrees | 37.5 degrees |
| cascode bias branch at half its current | 1.093 uA | 1.371 uA | -0.87 dB | 29.6 degrees | 39.9 degrees |

The ratio of 6 is kept. It meets the budget with the TC, 95 nA under the row, and ratio 4 would pass 0 dB of supply gain at sf_cold. The shorter PTAT sink saves 99 nA with the TC for 2.1 degrees of PM at 1 nF and 1 uA and 1.5 times the divider's area. Halving the cascode bias branch of the bias cell saves 34 nA at no cost in the loop. Both stay in reserve, and the second is a change to the bias cell. The runs kept the capacitors as sized for ratio 6.


## Benches

| Bench | Prints | Conditions |
| --- | --- | --- |
| dc | `vout`, `iddq_ua` | CL of 100 pF, IL an ideal sink, VDD ramped from 0 V over 10 us, read at 299 us |
| pd | `ipd_na` | pd high, vout held at 1.8 V, read at 299 us |
| pd_release | `vout_end`, `vout_peak` | CL of 1 nF, IL through 1.5 V / IL, VDD and pd ramped together from 0 V over 10 us. pd falls at 200 us, rises at 500 us for 20 us and falls again. vout_end is read 100 us after the second release, and vout_peak is the highest vout after either release. |
| loop | `ugf_khz`, `pm_deg` | Tian probe between vout and vsense, AC from 1 Hz to 100 MHz |
| psrr | `psrr_db`, `psrr_peak_khz` | AC source on vdd from 1 Hz to 100 MHz, the highest gain to vout and its frequency |
| ramp | `vout_peak`, `vout_least`, `end_least`, `end_greatest`, `regulation` and each start's `peak_` | VDD through 50 ohm, IL through 1.5 V / IL. Six starts ending in a step to 3.6 V in 1 ns and one fall to 1.8 V and back, with vout read 100 us after each step |
| startup | `vout_end`, `t_settle_us` | VDD through 50 ohm ramped from 0 V over tramp with pd low, CL of 1 nF, IL through 1.5 V / IL. vout_end is read 100 us after the ramp |

No operating-point analysis finds the block's own root. With the kit's res_xhigh_po, plain, source-stepped and gmin-stepped operating points land on roots far from the circuit's, so both benches run a transient from every node at 0 V and read the block settled. The dc bench voids a run whose vout still moves more than 1 mV over the last 60 us. `iddq_ua` is the supply current less IL, and the sink draws IL in full above 1 V of vout and less below, so that the output can rise from 0 V. The ramp lasts 10 us, because with 1 us a Newton step in 2 of 720 mismatch samples put kilovolts across a divider piece, where the body resistance of res_xhigh_po turns negative, and those runs settled at 4.17 V.

The pd bench adds the current that the held vout delivers into the block to the supply current, since the divider and every device on vout would otherwise hide there.

The pd_release bench holds the greatest load capacitor of the grid, which the output charges and discharges slowest. The load resistor draws nothing while vout is at 0 V, so the block starts unaided. vout_peak rests on the time at which vout rises through 1.2 V after the first release, and a block that never enters the window makes that measure fail instead of printing a low peak. The supply ramps with pd high rather than stepping, because after a sharper edge the kit's res_xhigh_po can hold a divider piece on a wrong root (see the dc bench above).

The ramp bench runs its starts one after another in one deck, each from its own operating point with the supply waveform's corners set by `alterparam`. The first start rises from 0 V. The next two begin at the DC operating point with the supply at 0.6 and 1.35 V. A slow rise of the supply from 1.2 to 2.4 V over 600 us then finds the regulation point, the supply at which vout comes within 10 mV of its final value, and the fourth start begins at the operating point 50 mV below it, with the block in dropout. The fifth begins at the operating point at 1.8 V, where the block regulates. The sixth ramps the supply over 10 us, holds it until 300 us and interrupts it for 1 us. The seventh ramps and holds the supply in the same way, lets it fall to 1.8 V in 1 us, holds it there for 200 us and raises it back to 3.6 V in 1 us. `vout_peak` is the highest vout over the seven starts. `vout_least` is the least vout from the step on in the starts below regulation and at 1.8 V, and from the fall on in the seventh. `end_least` and `end_greatest` are the least and greatest vout 100 us after each step, which for the seventh start means 100 us after the fall and 100 us after the rise. An operating point with vout, vfb, vref, ota, mg or the gate more than 0.1 V beyond the rails is a wrong root of res_xhigh_po, and the start's check measure then fails, which voids the run.

Every transient run of the block, in the dc, pd, pd_release, ramp and startup benches, ends in a guard of the resistor chains, which are the bias resistor, the divider and the back-gate resistor. The kit's res_xhigh_po has a second root at kilovolts, and ngspice can reach it within one time step. The guard voids a run in which any node of a chain, including the two inner ends of each piece's body, lies more than 0.1 V below vss or above the run's highest supply. It also voids a run in which a piece's voltage and current have opposite signs, which it reads from the drop across the piece's first head resistor. The bound is the highest supply of the run and not the supply at that instant, since during the interruption vout and the divider sit above vdd through the pass device's drain-well diode. `basalt.netlist` finds the pieces in the cells' netlists, so a resistor added to any cell is guarded without a change to the benches.

The startup bench starts from every node at 0 V. `t_settle_us` is the time after the end of the ramp from which vout stays inside 1.2 to 1.8 V until the end of the run, 150 us after the ramp, and zero when vout entered during the ramp and stayed. An output that never enters the window, or that is outside it at the end of the run, makes the measure fail instead of printing a figure. Both benches use gear integration, since trapezoidal integration rings at nanoampere currents.

The loop and psrr benches need an operating point, which the kit's res_xhigh_po makes hard to find. Newton's method, gmin stepping and source stepping each landed on roots far from the circuit's own in earlier runs, and nodesets at the typical levels held only until a cell changed (design review rows R6-1 and R6-2). Each bench therefore takes its operating point from ngspice's transient operating point (`optran`), with the first iteration, gmin stepping and source stepping left out. The supply steps on with every node at 0 V, the block starts up as on the startup bench, and the state after 300 us in steps of at most 0.5 us is the point about which the sweep is linearised. With steps of 1 us a few runs of each CQ candidate still reached a wrong root in the transient. With 0.3 us the kept candidate reached none, and 0.5 us gave the same figures within 0.02 degrees and 0.01 dB over the grid in a third less time (R6-2). A sweep whose vout lies outside 1 to 2 V, or whose OTA inputs are more than 10 mV apart, voids the run. The loop bench holds two copies of the block, one for the voltage and one for the current injection of the Tian probe, and runs one sweep, so that both ratios share one operating point. The loop gain is (Tv Ti - 1) / (Tv + Ti + 2) from the two ratios. The UGF is the first downward crossing of unity, and a loop gain that never falls through one voids the run.

## Faults

Three planted faults give each loop and supply-gain verdict over the grid a case that must fail. Each is a patch in `tests/faults/` that changes the committed capacitor cell. The sign-off run applies it to a copy of the project and runs the named row there on the schematic, and the fault is caught when that row fails.

| Fault | Change | Must fail | Failing points of the grid |
| --- | --- | --- | --- |
| miller_quartered | both Miller units shrink from 20 to 9.9 um a side, a quarter of Cc | pm | 12 of 48, every corner and supply at 1 nF and 1 uA |
| miller_eightfold | sixteen Miller units of 20 um a side instead of two, eight times Cc | ugf | 47 of 48 |
| back_gate_capacitor_removed | C_PSRR is left out, so M8's well follows vdd at every frequency | psrr | 4 of 48, at 100 pF and 100 uA, at the cold corners |

The patches follow the capacitors as sized with the supply-step protection. The counts and figures below were measured with the capacitors sized before it, from `signoff sim` over the whole grid at the six corners (`--at vdd=1.8,3.6 --at cload=100p,1n --at iload=1u,100u`), run in a copy of the project after `patch -p1 < tests/faults/NAME.patch`. The point at which each row fails by most is shown alone by these commands in the same copies.

    signoff sim signoff/stup.toml loop --schematic --corner ff_hot --at vdd=3.6 --at cload=1n --at iload=1u
    signoff sim signoff/stup.toml loop --schematic --corner sf_hot --at vdd=1.8 --at cload=100p --at iload=100u
    signoff sim signoff/stup.toml psrr --schematic --corner sf_cold --at vdd=3.6 --at cload=100p --at iload=100u

| Fault | Point | Figure with the fault | Figure as sized | Limit |
| --- | --- | --- | --- | --- |
| miller_quartered | ff_hot, 3.6 V, 1 nF, 1 uA | PM 5.77 degrees, UGF 37.0 kHz | PM 32.50 degrees | PM at least 15 degrees |
| miller_eightfold | sf_hot, 1.8 V, 100 pF, 100 uA | UGF 2.64 kHz | UGF 20.45 kHz | UGF at least 5 kHz |
| back_gate_capacitor_removed | sf_cold, 3.6 V, 100 pF, 100 uA | +1.21 dB at 1.26 MHz | -0.91 dB at 1.41 MHz | at most 0 dB |

In the whole sign-off run on the development machine, `signoff run signoff/stup.toml`, with the capacitors sized with the protection and the run latch, miller_quartered failed pm with 2.29 degrees at fs_cold, 3.6 V, 1 nF and 1 uA (12 of 48 points outside), and back_gate_capacitor_removed failed psrr with +2.14 dB at fs_cold, 3.6 V, 100 pF and 100 uA (4 outside). miller_eightfold failed ugf only because all 48 runs were voided. With eight times Cc the tail slews the OTA output for longer than the 300 us of the transient operating point, so the operating-point check voids every run and no UGF is read (`miss:fault:miller_eightfold_voided`). Two more faults stand in `signoff/pending` uncaught, because their rows fail without them too. clamp_removed takes the clamp's native follower out of stup_ota and must fail peak_ramp, which misses at two points at fs_cold without it (R6-5). startup_removed must fail vout_startup, which the slow start-up misses at ten points at the cold corners (R6-6).

A quartered tail current was tried first as the UGF fault. Cutting the tail device's width to a quarter only halved the UGF, whose least value fell to 9.58 kHz at sf_hot, still above the row, and two of its runs at 1.8 V, 100 pF and 100 uA, at sf_cold and fs_cold, were voided. Four times Cc gave a least UGF of 5.27 kHz, since the sized loop has 4.09 times the row's 5 kHz at its least point, and so the fault takes eight times Cc.

## Limitations

- The loop's predicted PM takes the complex pole pair as two real poles at its frequency, since the analysis gives its Q only as proportional to gm4 / CQ. Where the pair comes near the UGF, at 1 nF and 1 uA, the prediction is far too high (90.0 against 32.5 degrees at ff_hot and 3.6 V). The zero and the pair's frequency are not read from ngspice.
- The phase margin is taken at the first unity crossing only.
- The predicted level of the discharge's node push takes a channel at a few millivolts to carry its saturation current times 1 - exp(-VDS / VT). The kit's model gives about 1.5 VT per e-fold of current there, and the tables put the pull-up copy up to 1.5 times low, so at ff_hot, 3.6 V and 1 uA the dc bench gives 4.90 mV against 1.83 mV predicted. The block's tests keep this case as the expected failure `miss:prediction:discharge_push`. xmdo's current moves only e-fold per n VT of push, so its idle current is still predicted at 0.80 to 0.95 times ngspice.
- The load-step bench is not built yet. A load step from 1 to 100 uA with an edge of 100 ns to 1 us pulls vout far below 1.2 V with 100 pF, and below 1.2 V with 1 nF at sf_cold, before the push-pull stage moves the pass gate.
- The supply-step protection is drawn on the schematic only, apart from the bias cell. The start 50 mV below regulation peaks at 2.048 V at fs_cold and 100 pF, since with the run latch the gate hold no longer acts on a running step (R6-5).
- The gate hold waits for the bias cell's `ready`, 10.7 to 42.2 us after a start or a release, and the push-pull stage has no large-signal boost. At the cold corners the output is still under the window 100 us after a 1 ns ramp and, with 100 uA, after a release, start-up settles in up to 125.8 us against the 50 us of startup_t_settle, and after the supply falls to 1.8 V the output drains to 0.001 to 0.114 V with 100 pF and 100 uA (R6-6).
- No candidate of CQ meets both the PM target of 30 degrees and the supply-gain target of -0.5 dB with the protection in place. The grid keeps 28.1 degrees and -0.50 dB, inside the rows but with less margin than before.
- The ramp bench's check of a start's operating point does not catch a bias cell in its zero-current state, which happened at fs_cold and 1 uA in the start at 1.8 V (R6-7).
- The nine pass devices have L = 0.5 um and hold VDD against vout in power-down. Their leakage is inside the 1.45 nA measured at sf_hot, but they break the rule that such devices have L of 1 um or more, listed as `miss:design:pass_length_in_power_down`.
- ngspice keeps res_xhigh_po flat over temperature. The I_DDq figure with the card's TC comes from a stand-in resistor (doc/resistor_tc.md). With the card's TC the supply gain exceeds 0 dB at ss_cold, sf_cold and fs_cold at 3.6 V with 100 pF and 100 uA.
