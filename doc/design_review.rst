Design review
=============

The table carries the findings of the plan's design reviews under their identifiers, and the cases of the second review of the plan under R2-1 to R2-4, the reviews of the first and second cuts of the supply-edge protection under R3-1 to R3-8 and R4-1 to R4-5, the findings of the third cut's runs on the schematic under R5-1 to R5-7, and those of building the protection into the cells under R6-1 to R6-7. Each row gives the failing case in brief, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row names the part that will cover it, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 26 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - high
     - A resistor on top of a diode gives a small-signal feedback factor near 0.07, not 0.5, so a Miller capacitor sized with 0.5 puts the UGF near 2.6 kHz, under the 5 kHz row, and a quartered Miller capacitor no longer fails pm.
     - Resistive divider with R1/R2 = 0.3 and a PTAT current sunk at the tap, small-signal factor 0.77, used by every loop formula.
     - The divider stup_divider is built with R1/R2 = 1/3, a factor of 0.75. ``tests/test_small_signal.py`` holds an AC run of the divider against R2/(R1 + R2) of the sizing within 10%, and the Tian UGF at tt, 2.7 V, 500 pF and 50 uA against beta gm1 / (2 pi Cc) within 25%, with gm1 from the device tables and Cc from an AC run of its cell. ``make size`` sizes Cc from beta gm1 and runs the grid with Cc quartered, which takes PM below 15 degrees at every corner at 1 nF and 1 uA (5.8 to 8.3 degrees). The fault ``miller_quartered`` quarters Cc in the capacitor cell and fails pm in the sign-off run on the schematic.
     - loop and fault done on the schematic, layout open
   * - DR2
     - high
     - With the compensated diode divider the output moves 13 to 18 mV per mV of offset, and 30 samples leave the 1.2 to 1.8 V window at sf_cold and at fs, 125 C.
     - The resistive divider has an offset gain of 1.3, and the window budget counts every matched pair at its real gain.
     - ``make size`` injects 1 mV at every matched pair and prints the gain, 1.350 for the input pair against 1 + R1/R2 = 1.333, and a window of 1.309 to 1.645 V with 3 sigma. ``tests/test_block.py`` holds the injected gain within 25% of 1 + R1/R2. The vout_mc row runs 30 samples at the six corners, both supplies and both loads on the schematic, 1.308 to 1.654 V in 714 of 720 runs, with 6 runs at sf_cold voided by the slow cold start of R6-6.
     - schematic done, layout open
   * - DR3
     - high
     - A Tian probe cannot be cut into a net inside the flat extracted netlist.
     - The cell gets the sense pin vsense at the top of the divider, and the probe sits between vout and vsense.
     - ``tests/test_small_signal.py`` runs the loop bench on the schematic at tt with the probe between vout and vsense, and again with it between the divider tap and the OTA input, and holds them within 1% in UGF and 1 degree in PM. The same file checks the bench's Tian combination against a two-pole loop worked by hand.
     - schematic done, layout open
   * - DR4
     - high
     - ngspice keeps res_xhigh_po flat over temperature, so bias_iref can pass in simulation and fail on silicon at ff_hot.
     - The reference current is centred at 79 nA at tt, so that bias_iref holds with the resistor flat and with the model card's TC. The limitation lies in the models and stays listed as a miss.
     - ``make resistor-tc`` writes ``doc/resistor_tc.md``: the segment reads the same at -40, 27 and 125 C, and the bias bench with a stand-in resistor that carries the card's TC for the corner's resistor corner stays inside 40 to 160 nA at ss_cold (42.4 nA) and ff_hot (156.7 nA). ``make char`` gives the segment and the card's figures at all three resistor corners. ``make size`` runs the whole block with the same stand-in at ff_hot, 3.6 V, 1.335 uA against the 1.5 uA limit. The loop bench gets the same stand-in run with the loop sizing.
     - bias and I_DDq done, loop open
   * - DR5
     - high
     - At ss_cold and 1.8 V the OTA's input pair leaves its tail with no headroom.
     - The pair's well is a node of its own, sunk to ground by a long NMOS copy of the load current, so that the source-well junctions carry a small forward current and lower the pair's threshold.
     - ``make size`` fails below 4 VT and prints the tail VSD at 1.8 V with Vref raised by 3 sigma, 178 mV at ss_cold and 224 mV at sf_cold, and the well current, 5.6% of the drain current at ff_hot and 6.7% at sf_hot. ``tests/test_block.py`` runs both cases again. The bias cell's own mirror and output are checked in the same step.
     - schematic done, layout open
   * - DR6
     - medium
     - R sized from n VT ln(m) / R misses the kit's devices by a large factor.
     - R comes from an ngspice sweep of the actual core at tt, and the sizing holds its prediction within 10% of ngspice. The formula's value is printed beside, 1.55 times the simulated current.
     - ``tests/test_sizing.py`` runs the committed core at tt and reproduces the sized current within 5%, and checks the sized resistor against the model card's expressions within 1%. The block's sizing reads the bias sizes, and ``make size`` prints each device's ID, VGS, gm and region, Vout and I_DDq beside ngspice, all within a factor of two.
     - done
   * - DR7
     - medium
     - Monte Carlo at tt only, a ramp row that followed the corner's supply, and no fast PMOS with high resistance on the ramp.
     - Monte Carlo at all six corners, ramp to 3.6 V everywhere, fs_cold with high-resistance passives, fixed in the locked limits.
     - The lock check of every sign-off run. The crossing study (``make crossings``) is not built yet.
     - limits done, study open
   * - DR8
     - medium
     - An uncascoded bias copy moves 5 to 10% from 1.8 to 3.6 V, which gives about 6 mV/V of line regulation against the 3.22 mV/V stretch row.
     - The reference branch of the mirror, the copy that feeds the reference diode and the drain of the m-times device M1 are cascoded. Without the last one the core moved 3% from 1.8 to 3.6 V at tt. The PTAT sink sits at the divider tap, whose voltage does not follow VDD.
     - The bias bench on the extracted cell prints iptat_na at 1.8 and 3.6 V at every corner. With the bypass device of the first cell it moved less than 0.5% at each. Without it, iptat moves up to 0.93% (ss_cold), about 2.7 mV/V of line regulation through the 0.525 V drop I_P R1, listed as ``miss:design:iptat_supply``. ``make size`` predicts 1.583 mV/V for the block at tt and ngspice gives 1.694 mV/V. ``tests/test_block.py`` holds the slope from the dc bench at 1.8 and 3.6 V within 25% of the prediction. The line bench of the line_reg row is not built yet.
     - bias open, block DC done, line bench open
   * - DR9
     - medium
     - With the start-up device removed, a dead bias still leaves Vout inside the window at 1.8 V.
     - vout_startup ramps to 3.6 V as well, over 100 us.
     - The fault ``bias_startup_removed`` takes the kick chain out and fails bias_startup on the extracted bias cell. The fault on vout_startup comes with the top cell.
     - bias done, top open
   * - DR10
     - low
     - A short device leaks up to 2.5 nA per um at 3.6 V and 125 C, and ``mult=`` on a kit device multiplies only its mismatch.
     - Devices that hold VDD in power-down have L of 1 um or more, and multiples are repeated instances.
     - ``tests/test_netlist.py`` finds no ``m=`` or ``mult=`` on any instance of the committed netlists and benches. ``tests/test_block.py`` runs the pd bench at ff_hot, 0.53 nA at 3.6 V in the sign-off run, and lists every device with more than 1 V across it and L under 1 um. The nine pass devices of 0.5 um are the only ones and stand as ``miss:design:pass_length_in_power_down``.
     - netlists done, pd done, pass length open
   * - DR11
     - high
     - The first bias cell woke 3 to 6 us after a 1 ns edge to 3.6 V, and its tail output then peaked at 4.87 uA at tt against about 40 nA settled, which the push-pull mirror would copy onto the pass gate.
     - A new start-up. A MOS capacitor lifts the start node with the supply, two NMOS diodes clamp it at about two gate-source voltages, and it drives a kick of two 0.42/20 um devices in series. A native keeper holds the start node high whenever the reference sleeps. The ``ready`` output stays low until the start-up has released, for the OTA tail and the push-pull mirror.
     - ``bias_startup`` prints ``t_on_us`` and ``peak_ratio``. The rows bias_t_on (at most 5 us) and bias_peak (at most 3 times the final value, a stretch row) run on the extracted cell at the six corners, both supplies and both ramps. t_on is met everywhere. The extracted cell turns on within 4.1 us everywhere. The peak after a 1 ns edge still exceeds 3 at tt, 3.6 V and at the cold corners, up to 17.5 at fs_cold, 3.6 V, and stands as ``miss:spec:bias_peak``. ``make startup-ramps`` runs ramps of 1 ns to 100 ms at ss_cold and ff_hot.
     - turn-on done, peak open
   * - DR12
     - high
     - At ff_hot, on a 1 ns edge from 0 V with the bias asleep, CQ kicks the push-pull mirror's gate node mg up and M6 pulls the pass gate down, and a plain gate coupling ratio of 0.5 lets the output cross 2.0 V.
     - mg held at ground until the bias is ready, and a pass gate that follows the edge with a capacitive ratio to vdd of at least 0.8.
     - The ramp bench's start from 0 V peaks at 1.738 V at most over the six corners on the schematic without either, since the bias and the loop are off together. The gate rises by about a tenth of a supply step. The first cut's 1 pF capacitor from the gate to vdd gave a ratio near 0.8 but made the loop unstable (R3-1), so neither part is built. With the protection in stup_ota the start from 0 V peaks at the settled level, 1.479 to 1.481 V at ff_hot and 1.401 to 1.403 V at sf_hot in the run logs of the CI sign-off run, and with CQ doubled to about 300 fF at 1.479 to 1.485 V and 1.400 to 1.406 V (the block's data sheet, With the protection drawn). Every ramp run is voided by the chain guard (R6-1).
     - run recorded, row voided
   * - DR13
     - high
     - From dropout the OTA output sits near 0 V, and a gate lift of bounded time only moves the peak later, because the Miller capacitor ties the OTA output to vout.
     - A clamp holds the OTA output about 0.1 V below a replica of the push-pull input device's VGS.
     - The ramp bench starts from the operating points at 1.35 V and 50 mV below the corner's regulation point. Without the clamp those starts peaked at 1.786 to 3.013 V on the schematic. The clamp is now in stup_ota, and in the run logs of the CI sign-off run the two starts peak at 1.730 V at most (fs_cold, 100 pF, 1 uA), but every run of the bench is voided by the chain guard (R6-1), so peak_ramp prints no figure. The fault ``clamp_removed`` is planted and cannot show as caught while the row is voided.
     - clamp built on the schematic, row voided, layout open
   * - DR14
     - medium
     - Holding the Miller capacitor out during start-up lets vout peak at 2.4 to 2.5 V when grounded, or shuts the pass device off at reconnection when floating.
     - A boost of extra tail current while vout is low, off once vout is in the window.
     - The startup bench runs both supplies and both ramps at 100 uA at the six corners. Without a boost the block settles within 28.8 us (sf_hot, 1.8 V, 1 ns), under the 50 us of the row startup_t_settle, because M3 holds the OTA output near 0 V while vout rises and the loop never slews Cc from the tail. The first cut's boost made start-up slower (R3-7), so none is built. With the third cut's clamp the block settles within 76.9 us instead, so a boost belongs with any clamp (R5-6).
     - met on the schematic without a boost
   * - DR15
     - medium
     - The first bias cell drew 389 nA at tt and 626 nA at ff_hot and 3.6 V, because the bypass branch cost a whole reference current and the start-up chain about 40 nA.
     - The sizing step sizes both bypass choices and keeps the one with the lower supply current at ff_hot, which is no bypass (e = 0). The start-up draws only the native keeper's current once the reference runs.
     - ``make size`` prints the supply current at the six corners and both supplies, and at ff_hot with the card's TC, and fails above ``supply_max`` (500 nA) or a start-up current above ``startup_supply_max`` (5 nA). It gives 275.4 nA at tt and 433.8 nA at ff_hot, 3.6 V (28.9% of the I_DDq limit), 544.9 nA with the TC, and at most 0.26 nA of start-up current. ``tests/test_sizing.py`` checks the ff_hot figure against a second simulation that sums the branches. With the push-pull ratio of 6 the whole block draws 0.679 uA at tt and 1.062 uA at ff_hot, 3.6 V, and 1.335 uA with the card's TC, in ``make size``. The iddq row runs on the schematic.
     - bias done, block on the schematic done
   * - DR16
     - high
     - Released from power-down with the supply at 3.6 V, the block did not start within 5 ms at fs_cold and took about 4 ms at tt, and released again with vout at 0.4 V it did not start within 500 us. The bias start-up reacted only to supply edges, and the native keeper's leakage could not lift the start node at tt and the cold corners.
     - The coupling capacitor's plate moves from vdd to pdb, so the falling edge of pd lifts the start node as the supply edge does. A wider keeper, capacitors on both vdd and pdb and a capacitor with its body on vdd were tried and failed (the bias cell's data sheet).
     - The ``bias_release`` bench releases the cell twice, and the rows bias_t_on_release and bias_t_on_release_mc (at most 5 us, 30 mismatch samples) run on the extracted cell at the six corners and both supplies, longest 4.08 us nominal and 4.55 us in a sample, at sf_hot and 1.8 V. The ``pd_release`` bench runs vout_pd_release and peak_pd_release on the top schematic. The block starts after both releases at every point, but the second release overshoots at 3.6 V and 1 uA, up to 2.67 V at fs_cold, and both rows stand in ``signoff/pending`` until the OTA waits for ``ready`` (DR11).
     - start done, overshoot open
   * - DR17
     - medium
     - The project's grid summary read the sign-off's values, held each point against the limits and gave the ugf, pm and psrr rows a verdict of its own, a second judge beside the sign-off.
     - The summary and its verdict are gone, and only the sign-off decides whether a row is met. Each of the three rows over the CL x IL x corner grid has a planted fault that must fail it.
     - The faults ``miller_quartered`` (pm), ``miller_eightfold`` (ugf) and ``back_gate_capacitor_removed`` (psrr) run in every sign-off run. The Faults section of the regulator's data sheet names the grid point at which each fails by most, with its command and figure.
     - done on the schematic
   * - DR18
     - high
     - Two failures of the third cut with the run latch sat on a wrong root of res_xhigh_po. On the return from the 1 us interruption at fs_cold, 1 nF and 1 uA the divider node beside the foot switch jumped to kilovolts and left vout at 3.668 V, and the start below regulation at fs_cold, 1 nF and 100 uA held the bias resistor's node at 10.4 kV. The ramp bench's guard watched only six nodes.
     - Every transient run of the block ends in a guard of the resistor chains (DR20), and the benches keep transient settings that stay on the circuit's own root.
     - The guard's tests in ``tests/test_chain_guard.py``, among them a node at 2.3 kV. With the clamp, the run latch and the chain holds of R6-1 in the cells, no run of the ramp or pd_release bench is voided at the six corners on the schematic, and the interruption at fs_cold, 1 nF and 1 uA ends at 1.557 V (the block's data sheet, With the run latch and the chain holds).
     - done on the schematic
   * - DR19
     - high
     - A running step from regulation at 1.8 V to 3.6 V at fs_cold or ff_hot with 100 pF and 100 uA leaves the gate behind at about 0.07 of the supply, and vout passes 2.0 V within 30 to 80 ns by hand. The block peaked at 2.022 V there at fs_cold, 1 nF and 100 uA without protection, and the third cut's study at 1.999 V with it, so no margin is left for extraction and mismatch.
     - An edge lift that needs no bias and adds little gate capacitance, a small capacitor from vdd into a current mirror that sources into the pass gate, and a design aim of 1.95 V on the schematic. The lift is built in stup_ota with a MOS capacitor of 4/4 um, and a sink of the same edge current off mg keeps CQ from kicking M6 on (R5-7).
     - The start from regulation peaks at 1.761 V at most in the run logs of the CI sign-off run. In probe runs with the gate hold left out, the lift lowered that start's peak from 1.929 to 1.650 V at ff_hot, 100 pF and 100 uA, and the first peak from 1.958 to 1.852 V at fs_cold.
     - built on the schematic, row voided
   * - DR20
     - high
     - During the 1 us interruption vout and vsense sit 0.2 to 0.6 V above vdd through the pass device's drain-well diode, so a guard bounded by the instantaneous supply voids every interruption whatever the circuit does.
     - The guard bounds every chain node by vss less 0.1 V and by the run's highest supply plus 0.1 V, and voids a run in which a piece's voltage and current have opposite signs, which finds a wrong root near ground too.
     - ``tests/test_chain_guard.py``: a node at 2.3 kV is voided, one 0.09 V above the highest supply is kept and one 0.11 V above is voided, a node above the supply while the supply ramps is kept, a piece with opposite signs is voided, and a missing node fails. The dc, pd, pd_release, ramp and startup benches carry the guard in every run.
     - done on the schematic
   * - DR21
     - high
     - On the second release at 3.6 V, 100 pF and 1 uA the bias kick lifts every copy for about 0.5 us after ``ready`` rises. The loop's target Vref (1 + R1/R2) + I_P R1 passes 2.0 V once I_P exceeds about 1.85 times its final value, so M6 pulls the gate down inside the kick and vout passes 2.0 V, 2.667 V at fs_cold in the block's runs.
     - A gate hold from the first nanosecond of any restart until every bias copy is within 1.5 times its settled value, and a PTAT sink fed through a filtered mirror gate of about 2 us.
     - The gate hold on ``ready`` is in stup_ota, and the bias cell holds the run latch, the filtered PTAT sink and a ``ready`` that waits until every copy is within 1.5 times its settled value. The cell passes DRC, LVS and pex, and on the extracted cell the PTAT peak is 1.10 times its settled value at most. On the schematic the releases peak at 1.559 V at most and peak_pd_release is met at every point.
     - done, bias cell on its layout, block on the schematic
   * - R2-1
     - high
     - From dropout at 1.35 V the gate is near 0 V, so a step of VDD to 3.6 V leaves VSG at 1.35 V whatever the coupling, and the output passes 2.0 V in under 2 us. The ramp row starts only from 0 V.
     - The ramp bench of the top cell also starts from intermediate levels and after interruptions, prints the highest peak over all of them, and the pass gate gets a pull-up that works from dropout.
     - The ramp bench runs five starts at each of the 24 points of peak_ramp on the schematic. The starts from dropout peak above 2.0 V at every corner, up to 3.013 V at fs_cold, 1 nF and 1 uA, and stand as ``miss:review:ramp_from_dropout`` until the clamp of DR13 is built.
     - bench done, protection open
   * - R2-2
     - medium
     - vout_startup has no time limit, and a loop slewing a 2.5 pF Miller capacitor from a 40 nA tail needs about 95 us to reach 1.5 V.
     - The start-up bench reads vout at a stated time after the ramp, and the sizing carries a slewing budget or a start-up boost that meets it.
     - The startup bench reads vout 100 us after the ramp and prints ``t_settle_us``, the last entry into the window. vout_startup and the project's row startup_t_settle (at most 50 us) are met on the schematic at every point, 28.8 us at most. The loop does not slew Cc during start-up, and ``make size`` prints the slewing figure beside ngspice, more than a factor of two off (``miss:prediction:startup_slewing``).
     - done on the schematic
   * - R2-3
     - medium
     - A complex pole pair near the UGF can lift the loop gain above one again at a frequency where the phase is -180 degrees, while the first crossing shows a large margin.
     - pm is the smallest margin over all unity crossings, and the step bench fails when ringing does not decay.
     - Not built yet (loop and step benches).
     - open
   * - R2-4
     - medium
     - In power-down the feedback divider still draws about 66 nA from vout, which the ipd row, measured from VDD, never sees.
     - A power-down switch at the foot of the divider, and a pd bench that drives vout from 1.8 V and adds that current to ipd_na.
     - The foot switch is in stup_divider, and the pd bench holds vout at 1.8 V and adds its current. ``tests/test_block.py`` checks the sum with a stand-in block. The ipd stretch row reads 0.070 to 0.971 nA at the six corners on the schematic.
     - schematic done, layout open
   * - R3-1
     - high
     - A capacitor of 1 pF from the pass gate to vdd pulls the complex pole pair below the UGF. PM at 1 nF and 1 uA fell from 44.1 to -4.1 degrees at sf_cold, 1.8 V and from 33.7 to -4.1 degrees at ff_hot, 3.6 V, and the output oscillated between 1.40 and 1.55 V at ff_hot.
     - An active edge lift instead, a PMOS from vdd to the gate whose own gate is held by a small capacitor and released slowly, idle at rest.
     - The edge lift of DR19 is built with no gate capacitor. The loop rows hold over the grid, 29.56 degrees of PM at least in ``make size``.
     - done on the schematic
   * - R3-2
     - high
     - ``ready`` falls for 1.5 to 2 us on every fast supply edge while the bias runs. With the tail and mg held on it, a step from regulation at 2.0 V to 3.6 V at tt, 100 pF and 100 uA took vout from 1.50 to 0.57 V. With the hold released, CQ kicks mg from 0.76 to 1.10 V and the peak reaches 2.00 V.
     - A latched start signal, set by ``ready`` and reset by pd or by the loss of the bias current, for the first wake only, and an upper clamp on mg at a replica of M4's VGS in place of the hold.
     - A ramp start from regulation and the least vout after each step, both still to be added to the ramp bench.
     - open
   * - R3-3
     - high
     - Reconnecting the tail through a series switch, with the boost on, drives mg to 0.905 V and the gate to 0.93 V in a dropout start at sf_hot, 1 nF and 1 uA, and vout reaches 2.34 V.
     - Divert the tail while not started instead of breaking it, and no boost.
     - The below-regulation start at sf_hot with the peak of mg after ``ready`` returns.
     - open
   * - R3-4
     - high
     - The clamp's stack of two 5 V NMOS diodes needs about 1.52 V at tt, more when cold. At 1.35 V its reference sits at the rail and holds the OTA output at 0.43 V against a working level of 0.71 V.
     - A follower and replica of nfet_03v3_nvt with a 5 V cascode, and the edge lift of R3-1.
     - The clamp is built of natives with a 5 V replica (DR13, R5-1).
     - done on the schematic
   * - R3-5
     - medium
     - The clamp follower's idle current of 2.2 nA at ff_hot took the DC loop gain from 83.1 to 77.5 dB and moved vfb - vref to -5.1 mV.
     - A replica at 1/8 to 1/16 of M5's current density, under 0.2 nA idle with the TC and 3 sigma.
     - With one copy of the diode current and no balance the follower idles at 0.07 to 1.9 nA and vfb lies within 7 mV of vref, at sf_hot and 100 uA at most. The loop rows hold over the grid.
     - done on the schematic
   * - R3-6
     - medium
     - The first cut added 79.5 nA at ff_hot and 3.6 V, 107.8 nA with the card's TC, for about 1.51 uA in all with the TC.
     - No boost or detector, half the reference copy, at most 40 nA added with the TC.
     - The iddq row and its TC stand-in with every protection circuit in place.
     - open
   * - R3-7
     - medium
     - The block settles within 28.8 us without a boost, and the first cut's boost made start-up slower and turned on in the dropout starts.
     - No boost.
     - The startup bench at every corner within 50 us, and the fault startup_removed, which fails vout_startup at 16 of 24 points in ``signoff sim`` with the kick chain removed.
     - met without a boost
   * - R3-8
     - medium
     - The ramp bench accepted operating points beyond the rails. At sf_cold, 100 pF and 1 uA the point 50 mV below regulation held vfb at -0.555 V with vout at 2.31 V, and that start peaked at 4.41 V.
     - A start whose operating point has vout, vfb, vref, ota, mg or the gate more than 0.1 V beyond the rails voids the run.
     - ``tests/test_ramp_measures.py`` and the ramp bench's check measure. The point stands voided in ``stup:spec:peak_ramp/schematic``. Nodesets that keep such starts on the circuit's own root are not built.
     - guard done, nodesets open
   * - R4-1
     - high
     - A second cut without the gate capacitor and the boost, but with a pass-gate pull-up on supply edges, a switch that parts the PTAT sink from the tap for about 10 us after an edge, and the tail and mg still held on ``ready``, pulls the output to ground on a step from 1.8 to 3.6 V while it regulates. At tt, 100 pF and 100 uA vout fell to 0.048 V and came back into the window after 36.4 us, against 1.296 V at least without protection.
     - No hold on raw ``ready``, no pull-up of bounded time and no tap switch.
     - The ramp bench's start from the operating point at 1.8 V, and the stretch row ramp_least on the least vout after the steps from 1.8 V and from below regulation.
     - open
   * - R4-2
     - high
     - With the tap switch open, vfb rises from 0.75 to 1.06 V, so the loop aims at about 1.0 V. The switch closed again 2 to 4 us after a step from 1.8 V, while the PTAT sink was still surging, with vfb at 0.018 V at sf_cold.
     - Bound the surge where it starts, in the bias cell (R4-4).
     - The bias cell's start-up bench with a step of a running supply.
     - open
   * - R4-3
     - high
     - The second cut settles 97.7 us after a 1 ns ramp at sf_cold and 1.8 V, against 24.3 us without protection. The pull-up's slow release keeps the pass device off, and the clamp then holds the OTA output at its working level, so vout climbs at the Miller slew rate of the tail, about 13 mV per us.
     - No pull-up of bounded time, and a clamp that leaves the start-up free.
     - The startup bench and the stretch row startup_t_settle.
     - open
   * - R4-4
     - high
     - Every fast supply edge fires the bias cell's start-up again while the reference runs. ``ready`` falls for 1.5 to 2 us, vbn rises, and the PTAT sink pulls vfb to about 0.05 V for 2 to 6 us, so the loop drives the pass device fully on. This is the surge behind the overshoot of the dropout starts and of the second release of power-down.
     - In the bias cell, a start-up that fires only while the reference current is absent, a ``ready`` taken from the reference current, and a kick bounded on every output, iptat among them.
     - The bias cell's start-up bench with a step of a running supply, then the ramp bench. A run latch studied on the schematic kept ``ready`` high through a 1.8 to 3.6 V edge and held the outputs' peaks to 2.75 times their settled values at fs_cold, against 7.76, but left peak_ramp at 2.120 to 2.921 V without the clamp (the bias cell's data sheet, Supply edges while the reference runs).
     - open
   * - R4-5
     - medium
     - The second cut's timer for the tap switch needs about 6.8 Mohm of res_xhigh_po and 1.8 pF of MOS capacitance, an estimated 2500 to 3500 um², more than the three MIM capacitors together.
     - Dropped with the tap switch.
     - None needed once the switch is gone.
     - closed
   * - R5-1
     - high
     - The third cut's native clamp of the OTA output, without the bias cell's run latch, leaves the dropout starts at fs_cold above 2.0 V, 2.183 V at most at 1 nF and 1 uA and 4 of 24 points outside peak_ramp, because the bias start-up still fires on the supply step.
     - The clamp together with the run latch of R4-4.
     - The clamp and the run latch are in the cells. The dropout starts peak at 1.865 V at most, but the start 50 mV below regulation at fs_cold and 100 pF peaks at 2.048 V with 1 uA and 2.009 V with 100 uA (R6-5).
     - built, 2 points open
   * - R5-2
     - high
     - With the clamp and the run latch, the 1 us interruption at fs_cold, 1 nF and 1 uA leaves vout at 3.668 V, and the start from below regulation at fs_cold, 1 nF and 100 uA falls to 0 V and ends at 0.849 V.
     - None found yet. The latch's behaviour on a short interruption and the clamp's replica after a step need a study at fs_cold.
     - Both failures were wrong roots of res_xhigh_po (DR18). The chain guard voids such runs. With the latch in the block the interruption at fs_cold, 1 nF and 1 uA ends at 1.557 V, and the start below regulation at fs_cold, 1 nF and 100 uA ends at 1.558 V, neither voided.
     - done on the schematic
   * - R5-3
     - high
     - The clamp's idle current and the balance current enter the first stage and are copied six times into each side of the push-pull stage. The block draws 1.226 uA at ff_hot, 3.6 V and 1 uA against 1.062 uA without the clamp, and ``make size`` stops on 1.539 uA with the card's resistor TC.
     - A follower that idles well under 1 nA at ff_hot with the TC and no balance current, which sets the clamp further below the working level. The trade against the peak at fs_cold is not resolved.
     - With one copy and no balance the block draws 1.118 uA at ff_hot, 3.6 V and 1 uA, and 1.405 uA with the card's resistor TC in ``make size``, under the 1.5 uA of the iddq row.
     - done on the schematic
   * - R5-4
     - medium
     - Without a balance current the follower's idle current of 2.3 to 6.8 nA shifts the OTA's balance. At ff_hot, 1.8 V, 100 pF and 1 uA vfb sat 13.5 mV below vref, and the loop bench's operating-point guard voided 28 of 48 points. A second native follower into mg, tried first as the balance, lifts mg on every supply step and raised peak_ramp to 2.076 V at fs_cold.
     - A PMOS copy of the reference current into mg, in the study patch, or a follower with less idle current (R5-3).
     - Without a balance the follower's idle current of at most 1.9 nA leaves vfb within 7 mV of vref, and ``make size`` voids no small-signal run of the grid.
     - done on the schematic
   * - R5-5
     - medium
     - The native follower from vdd conducts in power-down, 2.92 uA at sf_hot and 3.6 V.
     - A PMOS switch in the natives' drain, open while pd is high.
     - The pd bench with the study patch, 1.20 nA at most (sf_hot, 3.6 V).
     - fixed in the study patch
   * - R5-6
     - medium
     - The clamp holds the OTA output near its working level during start-up, so vout climbs at the tail's slew rate over Cc from the start. startup_t_settle reaches 76.9 us (5 of 24 points above 50 us) against 28.8 us without the clamp. With the tail and mg also held on a latched ``ready`` it reached 99.9 us, and vout_startup fell to 1.201 V at sf_cold, 1.8 V and a 100 us ramp.
     - A start-up boost of tail current (DR14), and no holds on ``ready``, which lowered no peak.
     - With the clamp in stup_ota, ``make size`` gives 34.4 to 107.0 us of start-up time at 1.8 V after a 1 ns ramp with 1 nF and 100 uA, and the slewing figure Cc x 1.2 V / I_tail now lies within 0.75 to 1.11 times of it. vout_startup misses at sf_cold, 1.8 V and 100 uA, 1.118 V 100 us after the ramp. The boost is not built.
     - open
   * - R5-7
     - medium
     - In probe runs at fs_cold, 100 pF and 1 uA from 1.5 V, with the OTA output clamped by a diode from an ideal 0.97 V source, a capacitor of 0.6 or 1 pF from the pass gate to vdd lifts the gate to 1.9 V on the step, but CQ kicks mg from 0.89 to 1.45 V and M6 pulls the gate back to 1.38 V within 70 ns. The peak rose from 2.21 V without the capacitor to 2.30 and 2.31 V with it.
     - A gate coupling only together with a bound on M6's pull-down or on mg. A series device under M6's sources that limits its pull-down held the gate at 1.94 V, but the peak stayed at 2.10 V, so the coupling was not pursued.
     - The edge lift of DR19 sources into the gate and draws the same edge current off mg, so CQ's kick does not turn M6 on.
     - done on the schematic
   * - R6-1
     - high
     - The chain guard voids every run of the ramp and pd_release benches on the circuit's own behaviour. The 1 us interruption pulls the supply to 0 V in 1 ns, the PMOS mirror gate follows it to -0.41 V, and the cascode's drain capacitance kicks M1's drain and then the bias resistor's top to -0.20 V at tt, 100 pF and 100 uA. On the power-down edge the foot switch dumps its channel charge into the divider's foot (-0.40 V) and the mirror gate's 1/1 um discharge kicks the resistor's top through M1's gate capacitance (-0.36 V), at tt, 1.8 V and 1 uA. Junctions hold both nodes there, beyond the guard's 0.1 V below vss.
     - Twenty-four 10/10 um NMOS capacitors on the resistor's top, a 0.42/20 um discharge of M2's gate, a 0.42/20 um pull-down in the OTA's power-down inverter and a 4/4 um NMOS capacitor on the divider's foot. Capacitors on M1's drain held the chain as well but stalled the core after its start-up surge, to 8.37 us of bias_t_on on the extracted cell, and the mirror capacitor moved to pdb slowed the release to 5.05 us. The bias cell's data sheet, Supply interruptions, lists the eleven variants that were run.
     - ``signoff sim signoff/stup.toml ramp pd_release --schematic`` at the six corners voids no run, and the bias rows hold on the extracted cell.
     - done on the schematic
   * - R6-2
     - high
     - A change to the cells can move the operating point of a loop or supply-gain run onto a wrong root of res_xhigh_po. With the two power-down devices of R6-1 the supply-gain run at tt, 1.8 V, 100 pF and 100 uA landed at vfb = -0.72 V. With the bias cell's run latch and filtered PTAT sink, ``make size`` voided 6 runs of its grid at the cold corners, where the first Newton attempt fails and source stepping overflows a resistor body.
     - Nodesets from a settling transient of each run were tried and fixed the first case, but not fs_cold, 3.6 V, 1 nF and 100 uA, and made ``make size`` five times slower. The benches now take the operating point from ngspice's transient operating point, 300 us from 0 V in steps of at most 0.5 us. With 1 us steps ``make size`` voided 1 to 3 runs of each CQ candidate, one with vout at 3.599 V and the bias resistor's top at -0.5 V. With 0.3 us it voided 1 run at 125 fF and 2 at 200 fF.
     - ``make size`` voids no run of the three CQ candidates. A change of the cells can still reach a wrong root, as the lift variants of R6-5 did at 150 fF. Listed under ``miss:models:res_xhigh_po_negative_root``.
     - candidates clean, open for changes of the cells
   * - R6-3
     - medium
     - The natives' gate-drain capacitance ties the clamp node to vdd. A supply step lifts it, the level shift lifts the replica's gate, and the replica holds the clamp at ground for about 20 us. At fs_cold, 1 nF and 1 uA the start below regulation then peaked at 2.22 V in probe runs.
     - A 4/4 um NMOS capacitor from the clamp node to vss, xmcv, which gave 1.72 V in the same probe.
     - The ramp bench's start below regulation at fs_cold.
     - done on the schematic
   * - R6-4
     - medium
     - The bias cell as drawn lowers ``ready`` for 1.5 to 2 us on every fast rising edge of a running supply, so the gate hold turns the pass device off, and at 100 uA the output falls to 0.21 V after a running step.
     - The bias cell's run latch, which keeps ``ready`` high through a running edge, and the large-signal boost of a later issue.
     - With the latch the start from regulation no longer collapses. Its least vout after the step is 0.809 V at sf_cold, 100 pF and 100 uA, against 0.21 V before, and what remains of ramp_least comes from the fall to 1.8 V, after which the gate stays high, and from the starts near dropout (R6-5).
     - latch done, boost open
   * - R6-5
     - high
     - With the run latch ``ready`` stays high through a running step, so the gate hold no longer turns the pass device off on the step from dropout. The start 50 mV below regulation at fs_cold, 100 pF and 1 uA peaks at 2.048 V, against 1.730 V before the latch. The pass gate starts at 5 mV and reaches 0.97 V in 20 ns, 1.66 V in 50 ns and 2.50 V in 100 ns, while vout passes 1.94 V at 50 ns.
     - A faster first 50 ns of the gate on a step from dropout. Four stronger edge lifts were run over the grid (the block's data sheet, With the run latch and the chain holds). Four mg sinks with an 8/4 um lift capacitor gave 1.723 V at most, but the operating point of a start then voided 1 of 24 runs with an ngspice error in dynamic gmin stepping, and the other variants either voided runs the same way or moved ``make size`` to 200 fF of CQ. Not built.
     - peak_ramp, 2 of 24 points at fs_cold and 100 pF, in ``signoff/pending``.
     - open
   * - R6-6
     - medium
     - The latch's ``ready`` rises 10.7 to 42.2 us after a start from zero or a release on the extracted bias cell, and the gate hold keeps the pass device off until then. At the cold corners the output then slews for about 75 us more, so vout_startup misses at 10 of 48 points after a 1 ns ramp and vout_pd_release at 5 of 24 with 100 uA, 0.885 and 0.914 V at sf_cold and 1.8 V.
     - The start-up boost of DR14, which a later issue builds with the large-signal boost.
     - vout_startup, vout_pd_release and vout_after_ramp_low in ``signoff/pending``.
     - open
   * - R6-7
     - medium
     - At fs_cold and 1 uA, with 100 pF and with 1 nF, the ramp bench's operating point at 1.8 V came out with the bias cell in its zero-current state and vout at 0.008 and 0.001 V. The start's check looks only for nodes beyond the rails, so the start from regulation ran as a start from zero.
     - A check that the bias current or vout lies near its working level at each start's operating point. Not built.
     - ``miss:bench:ramp_operating_point_off`` in ``signoff/pending``.
     - open
