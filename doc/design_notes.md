# Design notes

Each entry is a failure met while designing the sampler, with its cause and the fix. Figures come from ngspice runs of the schematics at the corner named.

Entries marked with a design run (D0 to D9) come from runs of working copies of the cells, made while the corners were closed and not kept (D0 is the design as it stood before that work): a DC sweep of the whole sampler in unity gain (0 to vdd in 50 mV steps), the loop deck at 13 common modes (0.1, 0.2, 0.4, 0.8, 1.2, 1.4, 1.6, 1.8, 2.0 and 2.4 V and the top three 0.1 V steps), and six single 2.4 V steps at slow with the switch closed (tracked error 100 ns after the step begins against the value 200 ns after it). Figures from the project's own benches name the make target or signoff run instead.

## Input stage

**Summed gm peaked at 1.8 times its mid value (typical).** The first level shifter used a 10 kohm resistor and a replica stack of small diodes, so the shift was 1.18 V at vdd/2. The P pair still conducted up to 1.4 V while the N pair was on from 0.6 V. The replica stack devices were widened and the shift resistors raised to 15 kohm, which put the P-pair half point near 0.85 V at every corner and gave the shift a slope near 1 against vdd (0.67 before).

**The N pair turned on at a different point at each corner.** Its natural turn-on moved between 0.75 V (fast) and 0.95 V (slow_cold) while the P pair's turn-off stayed near 0.85 V, so the summed gm sagged or peaked by 40 to 70% at the corners. A pair of tail-switch devices (gate at vbsw, drains on the fold's top nodes) was added. It holds the N tail current below the switch point, so the N pair turns on where vbsw sits, and the fold's branch current no longer changes when the N pair turns off. vbsw comes from a diode in the bias block. The switch point still does not track the P pair exactly at slow and slow_cold (see the pending list).

**The switch point missed the P half point by -51 to +142 mV over the corners (review R15).** vbsw came from an NMOS diode, which follows the N threshold, while the P half point moves with the shift and the P threshold. The summed gm then peaked by 20 to 48% at the handover (D1, fast and typical). vbsw now comes from a quarter-scale replica of one P-path half in lomrail_bias: a tail source and a pair device fed from vbp, a follower with its own vbp source, and a shift resistor fed from vbps. The replica pair's drain is vbsw itself, held by a sink at 0.275 of the replica tail, so the loop settles where the replica pair carries that share and the N half point lands 55 to 85 mV above the P half point. `make design-input` on commit acac0aa prints the separation: 71, 85, 57 and 56 mV at typical, slow, slow_cold and fast, within 1 mV between 3.0 and 3.6 V at each corner.

**The N tail sat 0.15 to 0.19 V in triode below the switch point (review R16).** Below the handover the tail node is one switch Vgs under vbsw, which was 0.97 V at slow_cold, and the 16/2 um tail had a vdsat of 0.25 V. The handover was raised by a smaller shift (replica resistor 50 to about 160 kohm, followers twice as wide), the N pair and tail switches were widened to 16/1 um in four fingers, and the tail now mirrors a wide diode of its own (vbnt, 64/2 um tail at 40 uA). `make design-input` on commit acac0aa gives a tail margin of +0.114 V at slow_cold, and the handover now lies at 1.15 V (slow_cold) to 1.67 V (fast). The shift current fell to about half (24 uA at typical), which also halves the P-pair offset that moves with the supply.

**The tracked output settled with a 15 to 20 ns tail after the 2.5 V to 0.1 V step at slow.** In the waveforms of the landed design (D0, that step at slow with the switch closed) both level shifters had clipped at 2.5 V input, where the shift sources leave saturation and the bypass capacitors lose charge. After the fall the input-side shifted gate (gpp) came back within a few ns, while the inverting-side gate (trim_p), which follows the output, recovered through its 15 kohm resistor with about 14 ns. The loop took that lag as an error, drove the output 71 mV past its final value into the ground rail (29 mV, the NMOS output device deep in triode) and recovered with the same constant, so the error was still 4.9 mV 100 ns after the step began. With the smaller shift current of the next entries the shifters clip later and lose less charge, and cascode compensation settles faster. The same step now leaves 0.8 mV and the worst of the six steps 2.0 mV at slow (D9).

**Widening the N pair raised its gm by 31% (D2, typical).** The pair runs in moderate inversion, so twice the width gave 31% more gm, and the P region then sat 8 to 33% below the N region. The P pair was widened to 44/0.5 um, about 10% above the N pair in the input stage alone, because the loop measured the P region 10% low at equal pair gm (the P signal reaches the output through the bottom mirror).

**The P trim step is 1.1 mV a code instead of 0.6 mV.** The trim current of the P pair flows through its 15 kohm shift resistor. The range of 31 codes covers about 34 mV, which is wide against the untrimmed budget, and the half-step residue of 0.55 mV stays inside the offset budget.

**The held value missed by 9 to 12 mV after a 2.4 V fall into the bottom window (typical).** Above about 1.6 V input the shifter's gate node reaches the top of its current source's range, the shift current collapses and the 1 pF bypass capacitor loses most of its 0.8 V. After a fall from 2.5 V the non-inverting P gate jumps down with the follower but starts about 270 mV low, and recovers through 15 kohm with a 15 ns time constant. The P pair, alone at 0.1 V, takes that as input, so the output ran into the ground rail and had not recovered 100 ns after the step. The P pair was shortened to 0.5 um (a quarter of the gate load) and the bypass capacitors cut to 0.5 pF, so the recovery constant is 7.5 ns. The same fall now settles to 2.4 mV at typical. The plan's assumption that the bypass has decayed long before 100 ns holds only with this shorter constant.

**The trimmed offset missed 4 mV at 3.0 V on fast parts (7.4 mV, fast sample 6).** The trim at the corner's 3.6 V cancelled a P-pair offset of -23 mV that came mostly from the mismatch of the two 55 uA shift-current sources across the 15 kohm resistors. That part of the offset scales with the shift current, which falls with vdd, so at 3.0 V the fixed trim over-corrected by 5 to 7 mV. Shift sources four times longer (80/4 um) brought that sample to 2.9 mV, but their drain capacitance slowed the shifter's recovery, and the 2.4 V fall into the bottom window missed by 5.2 mV at slow. The sources are now 40/2 um, four times the first area, which gives 4.6 mV on that sample and keeps the fall at 0.4 mV. The offset row stays on the pending list.

**The shifters clipped above 1.76 to 2.15 V of input (review R13).** The shift source's drain sits one shift drop above the follower source (sfp, sfn), so the shift source left saturation at 1.76 V of input at slow, 1.82 V at slow_cold, 1.95 V at typical and 2.15 V at fast. Above that the shift current and the bypass charge fell away, to nothing at vdd - 0.1 V. Each follower source now has a PMOS clamp to vss (XMCL1 and XMCL2, 40/0.5 um, placed at the two ends of the shift-source row). Their gate, clamp_gate, comes from a replica column in the same cell: a full-scale shift source (XMRT on vbps) into a copy of the 15 kohm shift resistor and a diode-connected copy of the clamp at the clamp's full-current density (XMRD). A mirror (XMRR, XMRN, XMRK) sinks 0.9 of the replica's current, so XMRT sits just past its saturation edge and the clamps hold each follower source where the shift source keeps all but 1 to 2% of its current. The clamps' bulk is on vdd, because the body effect then sharpens their turn-on. With the bulk on the follower source, a 40 um clamp took 3.7% of the shift current at 1.5 V at slow, and only a 160 um one stayed under 1% (schematic runs of a quarter-scale replica). The replica draws 1.1 times the shift current (27 uA at typical), and the shifters now keep their current at high input, so `signoff sim signoff/lomrail.toml power --corner typical` rose from 1.33 to 1.51 mW. The cell grows from 6922 to 7558 um2.

`signoff sim benches/design.toml clamp --corner typical,slow,slow_cold,fast --samples 0` on the schematic of a working copy gave:

| corner | clamp current up to 1.5 V, % of the shift current | shift current at vdd - 0.1 V against mid-supply | clamp_gate | follower source at vdd - 0.1 V |
|---|---|---|---|---|
| typical | 0.0001 | -1.5% | 1.70 V | 2.70 V |
| slow | 0.31 | -2.0% | 1.55 V | 2.51 V |
| slow_cold | 0.0006 | -1.8% | 1.67 V | 2.66 V |
| fast | 0.0000 | -1.2% | 1.84 V | 2.88 V |

With the clamp drawn, `signoff run signoff/lomrail_input.toml` ended in SIGNOFF PASS (gm_spread 11.7, 14.2, 18.0 and 11.0% at typical, slow, slow_cold and fast). With lomrail_input and lomrail_fold extracted, `signoff sim signoff/lomrail.toml acquire` gave a held error of 0.78, 1.06, 0.75 and 1.82 mV at the same corners (0.75, 1.29, 0.85 and 1.87 mV before) and a settle error of 0.38, 1.93, 1.57 and 0.16 mV (0.51, 2.17, 1.71 and 0.15 mV before). The loop bench gave a UGF spread of 13.7 and 12.1% and a lowest phase margin of 58.3 and 57.8 deg at slow_cold and fast, and the trim at fast an offset_max_mv of 2.54 mV. The wake bench gave 191, 208, 204 and 175 ns (193, 210, 206 and 176 ns before), and the power-down current at fast stays at 1.24 uA.

**Phase margin and UGF spread at the fast and hot crossings under mismatch.** The table's corners put fast devices only at 3.6 V and -40 C, and `make crossings` ran fast, hot and low supply without mismatch samples. The loop bench now reads the loop every 50 mV instead of 0.1 V, and signoff/lomrail_crossings.toml runs it at ff, bcs, 85 C with vdd 3.0 V (fast_hot_low) and 3.6 V (fast_hot_high), nominal and on fixed-seed samples (eight in the runs below, five in CI; see Benches). On commit c329d75 (`signoff sim signoff/lomrail_crossings.toml loop --samples 8`, lomrail_input and lomrail_fold extracted) the UGF spread was 15.9 and 18.5% nominal and 22.3% on sample 4 at fast_hot_high, where the handover peak (36.9 MHz) lands on vdd/2 while the UGF falls to 28.6 MHz at vdd - 0.1 V; the phase margin was 56.2 deg nominal and 55.6 deg on sample 6 at fast_hot_low, lowest at 0.15 V. The issue's 54.8 deg on two of eight samples was not reproduced: 200 points a decade (56.3 deg) and RC extraction (56.2 deg) moved the nominal figure by less than 0.1 deg, and the cause of the remaining 0.8 deg between the two benches was not found.

Cause of the margin: in the P-only region the inverting P gate (trim_p) sits behind the 15 kohm shift resistor, bypassed by 0.5 pF, and carries the P DAC's drains and MP1's gate, so at the UGF the bypass and that capacitance divide the follower's signal and add the phase of their pole-zero pair. On the schematics at fast_hot_low, 100 Mohm between the DAC and trim_p (codes 0) raised the margin by 3.8 deg, and so did 1 pF of bypass. Cause of the spread: the summed gm dips where the P pair turns off and peaks just after the N tail switch hands over; mismatch lifts the peak and moves it onto vdd/2. Design runs on the schematics (loop at fast_hot_low and fast_hot_high, four samples each, six at fast_hot_low for the first row):

| variant | UGF spread %, nominal low / high, worst sample | phase margin deg at fast_hot_low, nominal, worst sample |
|---|---|---|
| as landed | 16.1 / 19.0, 21.2 | 57.2, 56.3 |
| bypass 26 x 26 um, P pair 36 um | - / 20.9, 23.1 | - |
| the same with the switch-point sink at 0.225 of the replica tail | - / 16.6, 18.8 | - |
| bypass 18 x 26 um, P pair 36 um, sink 0.225 (kept) | 12.8 / 14.9, 17.1 | 61.6, 60.8 |
| bypass 18 x 26 um, P pair 40 um, sink 0.225 | 13.1 / 15.7, 17.8 | 60.7, 59.8 |
| bypass 26 x 26 um, P pair 32 um, sink 0.225 | 13.2 / 15.7, 17.9 | 62.9, 62.5 |

The larger bypass alone lifted the P-only UGF by 8%, above the N-only one, so the P pair was narrowed to bring it back (the replica's pair device follows it, 22 to 18 um), and the lower sink puts the N half point further above the P half point, which at fast_hot_high keeps the handover peak near the plateau (35.2 against 35.0 MHz on sample 4, extracted). The kept bypass is as tall as the N trim bypass beside it, so lomrail_input keeps its outline. With lomrail_input and lomrail_fold extracted on the working tree of commit b7a9da0: UGF spread 12.5 and 14.3% nominal and at most 18.1% over the samples (fast_hot_high sample 4, now set by the fall at vdd - 0.1 V), phase margin 60.5 deg nominal and at least 59.8 deg; at the table's corners 12.9% at most (slow_cold) and 62.3 deg at least, and 11.7% and 62.9 deg over the ten typical samples; lomrail_input's gm_spread 6.3 to 9.4% (11.0 to 18.0% in run J). Schematic runs of acquire at the four corners gave a held error of at most 1.31 mV (1.26 mV before) and a settle error of at most 1.72 mV at slow (1.42 mV before); the trim at fast on eight samples left 3.30 mV at most. The datasheet's acquisition bench (untrimmed, switch closed, steps centred on mid-supply) on the new circuit gives the 2.4 V fall at typical in 73.7 ns instead of 63.0 ns and the rise in 73.6 ns instead of 74.4 ns; the cause of the slower fall was not isolated. Run N keeps every held-value row within 1.62 mV and the settle error within 1.72 mV, and the SFDR stretch row, missed at slow before (47.1 dB in run J), is met at every corner (56.9 dB at slow).

## Summing stage and output

**Systematic offset of -3 mV at 27 C and -8.7 mV at 85 C (typical, mid-supply).** The PMOS cascode bias put vbpc at 0.52 V, so both cascodes worked in triode, and the floating current source of the left branch carried its whole current in the PMOS, which lifted its top node by 100 mV against the output branch. The top sources then saw different drain voltages. The vbpc and vbnc diodes were resized to keep the fold nodes 0.2 to 0.3 V inside each cascode, and the floating PMOS was made four times wider. The systematic offset is now under 0.35 mV at every corner.

**The trimmed offset rose by about 2 mV from 27 to 85 C where only the P pair conducts (fast).** The offset row at fast on 24 samples (`signoff sim signoff/lomrail.toml trim --corner fast`, lomrail_input and lomrail_fold extracted, on commit f927251) read 1.30 to 4.12 mV, the worst on sample 21, trimmed at 27 C and 3.6 V and read at 85 C and 3.0 V. The nominal part at codes 0 read -0.89, -0.65 and +1.62 mV at 0.1 V at -40, 27 and 85 C (schematics). The two level shifters matched within 7 uV over that range (schematics) and the P DAC drew 0.24 nA at code 0 at 80 C (4 uV across its 15 kohm resistor), so the whole drift was the P pair's own differential input, which it needed to make up a difference of the fold's top currents. With the output at 0.1 V the class-AB loop holds the output PMOS near its least current, so its gate (ga_p) rises as the threshold falls, to 3.04 V at fast and 85 C on 3.6 V. The cascode sources fell with temperature at the same time, because the 1/1 um vbpc diode ran in strong inversion. MTC2 was left with 99 mV from source to drain and MTC1, whose drain is the class-AB replica node 65 mV lower, with 143 mV, so both cascodes were in triode and the two branches' top currents differed by 0.59 uA instead of 0.12 uA at 27 C. The sources above them had only 0.15 to 0.26 V behind their 0.245 V degeneration drop, so a wider diode alone moved the squeeze onto them.

The top degeneration is now 2.5 kohm, with the replica resistor in lomrail_bias halved to match, and the vbpc diode is 1.5 um wide, so the 0.12 V given back is shared between each source and its cascode. Each now keeps at least 0.17 V from source to drain on the schematics at fast and slow at 3.0 and 3.6 V and at typical at 3.3 V, at -40, 27 and 85 C and from 0.1 V to vdd - 0.1 V of common mode, and the fold's currents move by less than 2.5%. In the fold's layout the top resistor halves are 4.75 um long, and the cell is 4.75 um shorter (2139 instead of 2291 um2). Design runs on the schematics, nominal part at fast and 3.6 V, codes 0, offset at 0.1 V at 85 C less that at 25 C, and the top source current (MT1) at 85 C:

| top degeneration, vbpc diode | offset drift | MT1 current |
|---|---|---|
| 5 kohm, 1 um (as landed) | +2.29 mV | 49.1 uA |
| 5 kohm, 1.5 um | +0.62 mV | 45.6 uA |
| 5 kohm, 2 um | +0.19 mV | 42.2 uA |
| 2.5 kohm, 1 um | +0.85 mV | 50.3 uA |
| 2.5 kohm, 1.5 um (kept) | +0.32 mV | 48.7 uA |
| 2.5 kohm, 2 um | +0.12 mV | 46.4 uA |
| 3.75 kohm, 1.5 um | +0.51 mV | 47.4 uA |
| 3.75 kohm, 2 um | +0.17 mV | 44.4 uA |

The 2 um diodes take the drift out further but leave the sources in deeper triode, with 5 to 14% less current, and the cascode branches lose 10 to 25%. With the kept circuit and both drawn cells extracted (`signoff sim signoff/lomrail.toml trim`), the 24 samples at fast read 0.47 to 2.15 mV (sample 14 the worst, sample 21 1.46 mV with the same codes as before, P -11 and N -4), and the ten samples at typical, slow and fast 0.54 to 2.13 mV (slow sample 5), against 3.33 mV before. The half-step trim residue and each sample's own drift now set the figure. The weaker degeneration raises the untrimmed offset at fast to 11.00 mV at most (10.41 mV before), well inside the trim range. `make stress` at fast counts 172 devices above 3.6 V (171 before), the one added being the fold's XMB1 at 3.601 V gate to bulk for 0.9 ns, and the worst pair 4.302 V (4.298 V before). The stress row in signoff/pending now sorts the devices by each one's longest time above 3.6 V. That count gives 74, 69, 12 and 16 devices under 1 ns, from 1 to 20 ns, from 20 to 100 ns and above 100 ns on the former circuit, where the row gave 79, 64, 12 and 16 by a count that was not written down. A first layout of the change, with the resistors shortened in place and the cell left at its height, was extracted with its devices in another order, which gives every mismatch sample other draws. Its power deck at fast sample 9 stopped with too small a time step at 814 ns. The kept layout keeps the former draws (each of the 24 samples at fast trims within one code of its former codes, against up to 11 codes on the first layout), and its power deck runs on all ten samples at fast; CI runs the power rows at typical only.

**Phase margin fell to 53.5 deg at 0.8 V common mode (typical)** after the output devices were widened to 300/105 um for a smaller saturation voltage. The Miller capacitors were raised to 0.4 pF each and the nulling resistors to 1.2 kohm. The wider output devices were then dropped again (200/70 um at about 130 uA), because their gate load slowed the recovery from the rail in the acquire bench and bought only 10 mV of saturation margin.

**Output devices leave saturation at 0.1 V and vdd - 0.1 V.** At those common modes vds - vdsat of the NMOS (bottom) and PMOS (top) output device is -30 to -50 mV at typical, and the UGF drops by about 20%. Wider output devices move this only a little, because the saturation voltage is already near its weak-inversion floor. The devices still sit 30 to 60 mV inside triode at the two ends. The loop's sensitivity to it was reduced instead, as the next entries record.

**The UGF fell 15 to 23% at vdd - 0.1 V with Miller compensation (ugf_flatness, D3).** With one output device near triode the output stage's gain falls to about 5, and a Miller capacitor then loads the gain node by Cc/A2 on top of the output gate's own capacitance. The capacitors now return to the fold's cascode sources (cascode compensation), which removes the Cc/A2 term and the nulling resistors. Three further attempts followed, at the quick loop sweep:

1. Cascode compensation with 0.4 pF and 130 uA quiescent: 18.0% at typical and 21.1% at fast, phase margin 61 deg or more (D4).
2. 0.6 pF: 13.1% at typical and 15.2% at fast, but the 40 uA tail then slews both capacitors at 35 V/us and a 2.4 V rise at slow was still 8 to 11 mV off 100 ns after the step (D5). 0.49 pF left 3.9 mV (D5). Both were dropped.
3. A 1 um NMOS output device, which flattened the quiescent current from 109 to 159 uA against common mode to 120 to 137 uA, together with a 280 um PMOS: phase margin fell to 55.6 deg at fast and the bottom end dropped 18% (D6). A 0.6 um NMOS alone and a 140 um PMOS alone gave no gain (D6).

The kept design lowers the quiescent current to 90 uA (translinear replicas at one ninth of the output devices), which cuts the top-end drop to 14% at typical and 17% at fast (D7). The stress scan then asked for 0.6 um gates on the NMOS devices whose gate sees the rail in power-down (next entry), which flattened the top end further but cost 3 deg of phase margin (56.8 deg at fast, D8). The capacitors were raised to 0.43 pF to win it back: 11.1% at typical, 12.1% at fast and 13.7% at slow_cold, phase margin 59.5 deg or more, and the worst tracked error 2.04 mV at slow (D9).

**Four 0.5 um NMOS gates saw more than 3.3 V at power-down edges (make stress, fast).** The voltage-stress scan over the wake run and the six acquire steps found the NMOS output device (3.70 V gate to drain), the class-AB NMOS (3.77 V), the fold's floating NMOS (3.96 V) and the fold's NMOS cascodes (3.32 V) above the gate rating of a 0.5 um NMOS, each where power-down pulls its gate to ground while its drain is still high. All are now 0.6 um long at the same W/L, with the translinear replicas changed to match. `make stress` at fast on commit acac0aa counts no short gate above 3.3 V. Edges in lomrail_ctrl still overshoot the rails by up to 0.76 V (phi_d2 at a power-down release), so 205 devices see more than 3.6 V for a fraction of a ns, the worst 4.36 V drain to source in lomrail_ctrl. That block is not changed here and stands in the pending list.

## Switch control

**phi_d2 fell to -0.76 V at each power-down release (make stress, fast).** At a release phi_b_pre pulls phid down while phi_d2 is still low. M44 of the phid NOR sat next to phid and was on, so its whole channel fell by 3.6 V with phid and nor_mid, and its gate charge went onto phi_d2, which only the 0.5 um NMOS of the second dummy delay holds. The two series PMOS devices were swapped at their sizes, so that M43, on the early input, now sits next to phid as the early input of the phid_b NAND already does, and a falling phid no longer reaches M44. `make stress` at fast then found phi_d2 at -0.12 V and the worst pair in lomrail_ctrl at 4.04 V instead of 4.36 V, now on the sample level shifter at the sample fall (sample_lsn at -0.44 V), while the floating nor_mid rises to 4.02 V after a release. 205 devices still see more than 3.6 V for a fraction of a ns, most of them in the two trim DACs at the power-down edges. `signoff sim signoff/lomrail.toml acquire --corner typical,fast` gave a held error of 0.77 mV at typical (0.75 mV before the swap) and 1.87 mV at fast, and `wake --corner typical` a wake time of 193 ns.

## Model

**A single-pole loop missed the transistors' acquisition time by 19 to 54% (typical).** The first model slewed at rates read from the rail-to-rail buffer step, settled at 1/(2 pi UGF) and added a tail that charged while slewing. The transistors slew almost up to the final value, overshoot by 50 to 110 mV and then settle with a 9 to 11 ns tail, while a single pole starts its approach 0.3 V short of the final value (the slew rate times 4.8 ns) and hardly overshoots. Its slew tables also took rates from the first 0.3 V of the step, where the transistors' start transient gives anything from 8 to 180 mV/ns.

**A second pole after the integrator delayed every step by about 2 ns.** With the output lagging the integrator by the second pole, the model started each step late and still overshot by only a few millivolts. The model's output now integrates the input stage's current, and the input pairs see the output through the second pole, as in a compensated two-stage amplifier. The output then moves at once, runs past the final value by about the slew rate times that pole, and overshoots as the transistors do. The small-signal pole from the phase margin gave too much overshoot after a large step, where the class-AB stage carries more than its quiescent current, so the pole's scale is fitted from the buffer steps (0.6 to 0.9). The slew tables now skip the first 0.5 V and the last 0.4 V of each step and take the median of the rail-to-rail and mid-range steps.

**The tail fit found a 26 to 36 ns tail at slow and slow_cold (acquisition off by 14 to 25%).** The least-squares fit has more than one minimum. The tail may now not be faster than twice the loop's time constant, and the fit starts from a pole scale of 0.7 and a 12 ns tail. Over the four corners of the working tree (signoff sim of the model bench, corners typical, slow, slow_cold and fast, before the commit of the model) the worst step then differed by 4.9, 7.9, 9.1 and 7.5%.

**Falls into the bottom window were the model's worst case before the follower-source clamps.** The transistors' output was held at the ground rail by a 90 mV undershoot for 10 to 15 ns and then came back within a few nanoseconds, while the model undershot less and returned along its tail, so it read 2 to 6 ns long on the 2.5 V to 0.1 V step at every corner. Clipping the tail at the rails changed no figure, because the model's output never reached the rail on that step. With the clamps the shifters no longer clip, that step agrees within 4.3%, and the worst step is the top-window fall at fast (-7.1%), where the transistors settle with a second, slower tail of 1 to 4 mV that the single fitted tail does not carry.

**A change of 0.1 uV in the fitted offsets moved the typical agreement from 3.9 to 5.2%.** When the model bench's offset sweep was first shared with the trim's, it also set the supply and the temperature option again before sweeping, which moved vos_p and vos_n in their sixth digit. The tail fit then ended in a neighbouring minimum (second pole x0.69 instead of x0.66) in a clean-clone run of commit 18d906a. The shared sweep now sets only the trim pins, as before. The fit's sensitivity stays: the agreement row holds at every corner, but its figure can move by a percent or so with small changes in the block runs. After the trim DAC's followers were added, run C gave 8.8% at slow_cold on the bottom-window fall (73.2 ns in the model against 67.3 ns), where run B had 4.3% and the run of commit ec192e6 on the machine of run C 5.1%.

**The model bench took about 7 minutes a corner.** About 1000 Icarus runs of the fit (three starting points, 0.05 ns steps) and two 4096-sample records at 0.2 ns took two thirds of it. The bench now fits from one start at 0.1 ns steps, records the SFDR at 0.5 ns steps (within 0.1 dB of the 0.2 ns figure at typical) and takes each step's settled value from the paired step's first point instead of an operating point of its own.

## Planted faults

**The compensation slip moves the model's loop figures.** tests/faults/compensation_doubled.patch sizes both compensation capacitors of lomrail_output at 24 um square (0.86 pF) instead of 17 um (0.43 pF). The model bench, run at typical on a copy with the patch applied (`signoff sim signoff/lomrail.toml model --corner typical --samples 0` on the working tree before the commit of the model), fitted a mid-supply UGF of 18.2 MHz against 33.4 MHz without the slip (-46%), slew rates of 37 V/us up and 48 V/us down at mid-supply against 64 and 96 V/us (about half), a phase margin 9.5 deg higher, and tails of 18.9 and 18.0 ns against 11.5 and 9.5 ns. The transistors then took 112.7 ns to acquire the 0.1 V to 2.5 V step (74.4 ns without the slip), and the top-window steps had not settled within the bench's 135 ns record, so the model bench stops with an error, which counts as a failed row. The fault's row in signoff/lomrail.toml is held_value, whose acquire bench is cheaper to rerun at every corner than the model bench.

## Voltage stress at edges

**Devices above 3.6 V for a fraction of a ns stayed after three attempts (make stress at fast, in copies of the working tree after the NOR swap above).** 206 devices see 3.6 to 4.06 V: 119 in the two trim DACs, 48 in lomrail_ctrl and 17 in lomrail_bias. About 117 of them exceed the rail by less than 50 mV where a fast edge couples through a gate onto a node that only a minimum-size device holds (the DAC bit's sink_off reaches 3.645 V when sink_enable rises). The larger excursions sit on floating nodes: sample_lsn and pd_lsn at -0.40 V while a shifter flips, nor_mid at 4.02 V and nand_b_mid at -0.38 V in the phase logic, trim_p and the P-pair tail of lomrail_input at 3.83 and 3.98 V in power-down, and the fold nodes while the buffer slews. The attempts, each checked with acquire at typical and fast, wake at typical and slow, and trim_dac at typical and slow:

- A1, a vddd inverter with a weak pull-down ahead of the shifters' input devices (M3, M9), so that they let go late: sample_lsn was fixed but pd_ls fell to -0.29 V, 205 devices and 4.06 V remained, the power-down current rose to 2.20 uA and the held error at typical to 0.83 mV.
- A2, a 2 um NMOS beside M3 and M9 on a slowly falling copy of the input, keepers on nor_mid and nand_b_mid, 2 um long pd_h and pd_hb drivers and the DAC enable NANDs with their static input at the rail: the keepers made the stack nodes worse (nand_b_mid 4.27 V, nor_mid -0.64 V) and pd_h fell to -0.57 V, 207 devices.
- A3, the A2 helpers and NAND order alone with the DAC enable inverters at L = 8 um: sink_enable was pumped to 5.1 V, 235 devices.

None was kept. After the follower-source clamps were added, `make stress` at fast on the working tree of commit b5bbbc0 still counts 206 devices above 3.6 V and no short gate above 3.3 V, but the worst pair is now 4.27 V drain to source on the clamp replica's 2 um mirror PMOS (XMIR2) at a power-down release. Removing every overshoot would need slow edges on every logic node, which the switch's 0.2 ns edges rule out, or changes inside lomrail_input and lomrail_fold. The row stress_scan stays on the pending list.

## Runs at the crossings

Each block's shortest bench was run once at the crossings that the specified ranges allow, by `make crossings` (benches/crossings.toml, schematics) on the working tree of commit b5bbbc0, after the follower-source clamps and the pd gating of the control. No block stopped working and no figure missed its row there.

| corner | process, vdd, temp, passives | gm spread % | fold balance % | DAC headroom % | held / settle mV | UGF spread %, PM deg | wake ns |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, 3.0 V, -40 C, wcs | 19.0 | 1.17 | 101.0 | 1.20 / 1.32 | 14.3, 59.5 | 201 |
| fast_hot_low | ff, 3.0 V, 85 C, bcs, vddd 1.08 V | 6.2 | 0.80 | 97.1 | 1.00 / 0.36 | 15.6, 56.3 | 172 |
| slow_bcs | ss, 3.0 V, 85 C, bcs | 13.8 | 0.71 | 97.0 | 1.22 / 0.37 | 9.3, 56.3 | 179 |
| fast_wcs | ff, 3.6 V, -40 C, wcs | 14.6 | 1.23 | 101.8 | 0.52 / 1.14 | 10.8, 62.3 | 201 |

The gm spread is the input stage's own (gm of one device of each pair) from `input_gm`; vbsw sat 56 to 85 mV above the P half point at all four, and the N tail kept at least 0.114 V of saturation margin. The phase margin is lowest with fast devices hot at 3.0 V and with slow devices and fast passives, both near 56.3 deg. The same runs on commit acac0aa, before the clamps, gave the same picture (lowest PM 56.7 deg).

**The input stage's DC sweep lost its operating point at 0.05 V input at slow_cold after the clamps were added.** Gmin stepping, source stepping and the transient operating point all failed at that point of `input_gm`, below the specified range (the node named was the bench's own input behind its 1 kohm source). The cause inside the new devices was not found. A 1 Tohm shunt on every node (`rshunt`, as in the loop deck) lets the sweep through with the same figures as before the clamps (separation 56.6 mV, tail margin 0.114 V). After the fold's change in b386134 the step from 0 to 0.05 V failed again at slow_cold with the shunt in place, and 200 iterations a sweep point (itl2, 50 by default) let it through. `make design-input` then gives a separation of 68.6 to 107.4 mV over the corners and supplies and a tail margin of 0.116 V at slow_cold, against 68.6 to 107.6 mV and 0.116 V on the former circuit.

## Bias and power-down

**Power-down current of 23.5 uA (typical).** The shift replica stack kept conducting from vdd through the clamp on vbps and the 50 kohm replica resistor. A series switch now cuts the stack in power-down.

**1.235 uA in power-down at fast and 85 C came from the sample level shifter.** The pdcurrent bench keeps sample toggling at 5 MHz while pd is high, and each edge flipped the shifter. With a 0 V source on the supply pins of each device, the shifter's M5 and M6 and the sample buffer's M14 drew 1.04 uA from vdd and the vddd inverter M2 drew 0.19 uA, while everything else drew 14 nA. The sample input is now a NAND with pd_n on the vddd side (M1, M2, M57 and M58), followed by two inverters. The first (M59, M60) drives M3 and the second (M61, M62) drives M4, so M3 still moves one stage ahead of M4 as it did when the pin drove it, and in power-down M3 stays off and M4 on whatever the pin does. A series M59 under M3 was tried first. Its acquire run at slow_cold found no operating point, with the two devices at 16 um each and at 12 and 24 um, so it was dropped. `signoff sim signoff/lomrail.toml pdcurrent --corner fast --at temp=85` now gives 0.014 uA. The hold edge comes two vddd gate delays later, and acquire gives held errors of 0.74, 1.46, 1.50 and 1.28 mV at typical, fast, slow and slow_cold (0.77, 1.87, 1.28 and 0.83 mV before). wake gives 193 and 211 ns at typical and slow, and trim_dac the same compliance as before. `make stress` at fast counts 206 devices above 3.6 V (205 before), the worst still 4.06 V.

## Trim DAC

**A trimmed part woke with its trim current missing for 0.4 to over 1.2 us.** In power-down the DAC clamped its source mirror gate to vdd and its sink mirror gate to vss. After a release only the 2 uA reference pulled the source gate line (about 1.7 pF) back down, and only the 1 uA of XM2 charged the sink gate line (about 1.8 pF) once the source side had settled, so the source current was within 10% of its final value only 0.4 to 0.75 us after the release and the sink current 0.83 to over 1.2 us after it, while the buffer itself had woken after 120 to 210 ns. The wake bench tied every trim pin to 0 and took its settled value from the end of its window, so the wake rows never saw a DAC current. The wake bench of commit 9956d77 trims the part, takes its settled values from operating points with the codes kept, and holds WAKE cycles after each release. On the DAC of commit ec192e6 it gave (`signoff sim signoff/lomrail.toml wake`, four corners and ten samples at typical):

| case | wake time | first held value |
|---|---|---|
| nominal part, trimmed (P -1, N 0), four corners | 175 to 208 ns | 0.3 to 1.4 mV |
| nominal part, both DACs at +31, four corners | 638 to 785 ns | 16.7 to 41.1 mV |
| nominal part, both DACs at -31, four corners | not within 4.8 mV 1.2 us after the release | 20.3 to 39.8 mV |
| ten trimmed samples at typical | 187 to 934 ns | 1.2 to 9.5 mV, four outside 4.8 mV (codes P -9; P -5; P +5 with N -9; P -5 with N +10) |

Three designs were tried, each in a DAC-alone transient (a 2 uA sink from the bias block on iref, the output held at 1.3 V, pd released with 0.2 ns edges) at the four corners:

1. Each gate line driven by a source follower from its mirror device's drain, with the sink units kept at 8 um: the sink loop's phase margin was 0.5 deg at typical, because the 8 um sink gates put about 2 pF on a follower biased at 3 uA while the mirror drain carried about 0.3 pF, and the sink gate wandered by 50 mV for the whole 1.2 us.
2. The plain diodes with twice the source reference and three times the sink reference, and a 1 or 2 pF capacitor precharged to vss in power-down and switched onto the source gate line at the release, so that the line starts below its final level. The diodes then recover from the overshoot with the line's own time constant at its weak-inversion density (about 50 ns), and the current was within 1% of its final value only 170 to 920 ns after the release at codes of +31 and -31, while the sink side still slewed at its reference current.
3. Kept: the followers of the first attempt with the sink units and their reference 4 um long at the same W/L, a quarter of the gate area. MFP (biased at about 10 uA by the diode MBP) pulls the source gate line down and MFN (about 3 uA from MBN) pulls the sink gate line up, each with its drain switched off in power-down by a 4 um device (MPS, MNS) that also limits its first pull. In power-down the mirror drains iref and ndrain are clamped to the rail that leaves each follower fully on, so the follower starts at full strength at the release and its mirror device stops it. A 60 fF MIM on iref holds the source loop at 55 to 67 deg and the sink loop has 54 to 72 deg over the corners and codes of 0, +1, -1, +31 and -31 (AC loop gain broken at each follower's gate). The DAC current was within 1% of its final value 78 to 176 ns after the release at codes of +1, -1, +31 and -31 at the four corners (with an ideal 60 fF capacitor in place of the MIM).

With the kept DAC the same bench gave a wake time of 174 to 208 ns and a first held value of 0.68 to 1.52 mV at the four corners with the trimmed codes and both DACs at +31 and -31, and 186 to 195 ns and 0.79 to 1.27 mV on the ten trimmed samples at typical. `signoff sim benches/crossings.toml wake` at fast_hot_low, slow_bcs and fast_wcs gave 172, 179 and 200 ns and at most 0.99 mV. The worst release is onto vdd - 0.1 V, which is the buffer's own wake, and the release onto 0.1 V with both DACs at -31 is 21 to 53 ns slower than with the trimmed codes. The DAC draws 14 to 26 uA from vdd instead of 5 uA. `make stress` at fast on the working tree of commit febc947 counts 218 devices above 3.6 V (206 before). At each release iref dips 0.29 V below ground for 10 ns, because MFP's channel follows the source gate line down and XM1 restores iref only once it conducts, and ndrain rises 0.14 V above vdd for 6 ns when MCN lets go, so XM1, MFP and XM3 see up to 3.89 V. `signoff sim signoff/lomrail.toml trim_dac` gave a compliance of 96.0 to 98.0% (97.0 to 101.8% before), the least at slow_cold, where the 4 um sink units, whose reference sits at 1.3 V, give 4% less than nominal at 0.8 V. `signoff sim signoff/lomrail.toml trim --corner fast --samples 10` gave an offset of 1.48 to 3.87 mV (1.60 to 3.93 mV in run B).

**The code logic of the two DACs was 188 of the sampler's 467 devices, and every Newton iteration of every bench evaluated it.** Each bit had a NAND and an inverter for each side (12 devices) in front of its pass and clamp devices, so that the sign could turn a side off bit by bit. The sign now acts once for each side: a 4 um pass device on each gate line (MLP on the source line, MLN on the sink line), enabled by the sign and power-down, with a clamp that holds the disabled side's line at its rail (MLPU to vdd, MLND to vss), and each bit has one inverter in front of the same four pass and clamp devices. A DAC now has 71 devices instead of 117, and the sampler 375. The logic is the same for every code and in power-down. On the acquire deck of run G at typical the sampler took 27% less CPU (45.7 s against 62.3 s, 5% fewer iterations). `signoff sim signoff/lomrail.toml trim_dac` at the four corners gave the same compliance as run G (97.98, 96.37, 96.00 and 97.35%) and a DNL of 0.016 to 0.027 LSB; `wake --corner typical,fast` gave 110.6 to 189.8 ns and first held values within 1.52 mV with the trimmed codes and both DACs at +31 and -31 (the slowest, -31 onto 0.1 V at typical, 158.4 ns against 153.9 ns in run C, through the extra switch); `trim --corner fast --samples 2` gave 1.95 and 3.78 mV. `make stress` at fast now counts 171 devices above 3.6 V, 82 of them in the DACs (218 and 129 before).

**A weak-inversion source cannot give 95% of its current with 80 mV of headroom when hot.** At 85 C the limit is 1 - exp(-80 mV / UT), about 92.5%, and the first DAC gave 92.3% at slow. The source units were made 5% wider than nominal, so the sourced LSB is about 62.5 nA at vdd/2 and still at least 97% at the top of the N pair's trim range.

## Switch and control

**Half-size dummies missed 2 mV of pedestal with 0.2 ns edges** (6.1 mV at typical and 9.8 mV at fast, near vdd - 0.1 V). With the buffer side at low impedance and the hold side at 2 pF, about 60% of the channel charge goes to the hold node. The dummies keep half the width and have longer gates (0.66 um NMOS, 0.64 um PMOS), which brings the pedestal under 1.7 mV at every corner with a 200 ohm source. In the whole sampler the 0.64 um PMOS dummy over-cancelled (-2.4 to -2.7 mV at typical and -3.8 to -5.4 mV at fast, both at the top of the range), because the real buffer output keeps more of the charge than the 200 ohm bench source. The PMOS dummy gate is now 0.57 um, which gives -0.7 to +0.9 mV in the acquire bench at typical. The pedestal design bench, with its 200 ohm source, now reads up to 5.3 mV at fast, so it no longer stands for the sampler.

**1 ns gate edges give up to 7.9 mV of pedestal** with the same dummies, because less charge reaches the hold node and the dummies then over-cancel. The fast edges of lomrail_ctrl are therefore required.

**The TG PMOS well on the buffer side discharged the held value.** When vout fell from 2.7 V to 0.3 V during hold, the hold-side p+ diffusion forward-biased into the well and vhold drooped by 1.7 V. The well is on vdd and the PMOS is sized for the body effect. The droop is now 0.01 mV.

**The first comparator fixture kicked back 9 mV** because its input pair went into triode near vdd with about 100 uA in the tail. The fixture pair is 2 um wide with a 20 uA tail.

**The pedestal deck's operating point failed at the fast corner** at the sample level shifter. `.option rshunt=1e12` in that deck fixed it. The cause was not found.

## Layout

**The input stage's estimated wire loads stopped LVS.** The schematic still carried five cparasitic loads (trim wires and MIM bottom plates), which signoff's LVS refuses as ideal elements. A drawn block loses its estimated loads, so they were taken out of the schematic, and its extraction now gives 272 fF of wiring.

**The fold's cascodes at 0.6 um no longer fitted the cascode row.** The longer and wider devices ran into the PMOS rows above, so DRC and LVS failed. Everything above the cascode row was moved up by 1.6 um and the straps re-landed.

## Benches

**Loop-gain vectors were lost between analyses.** ngspice keeps `let` vectors in the plot that was current, so a loop counter made after the first `op` disappeared after the first `ac`. The loop deck then counted in a vector made before any analysis and read the voltage-injection run back by its plot name, as the loop bench that replaced it still reads that run.

**A loop operating point failed in a mismatch sample (typical sample 10 at vdd - 0.1 V).** Faster gmin stepping (noopiter, gminfactor=30), which saved about a fifth of the loop's time, could not find that point, and the source stepping that followed failed too. With plain KLU settings the same point converges, so the loop deck used those, at about 8% more time, and the loop bench that replaced it keeps them.

**The first clean-clone run with the model went over its CPU budget (124.6 core-minutes against 120).** `.ci/run` on commit 14c2426 ended in SIGNOFF PASS for all three configurations but failed its budget. Read from the run folders, the loop runs took 32.8 core-minutes, the model bench 22.1 (up to 393 s a corner with eight runs at once), the full bench 15.6 (380 s at slow_cold, against 221 s at fast in run A) and the compensation fault's acquire runs 4.3. The full bench at fast took 290 s on its own on that commit, 259 s with the control before the pd gating and 247 s with the input stage before the clamps, and 90 s with KLU, which its deck did not use, with the same figures. The full and thd decks now use KLU, and the model bench runs the loop at seven common modes (the output stage's share is interpolated onto the table's thirteen), its steps at 0.2 ns, its wake at 1 ns, and fits with at most 25 evaluations. At the four corners with four runs at once the model bench then took 183 to 218 s, and the worst step differed by 3.9, 3.5, 4.3 and 7.1% at typical, slow, slow_cold and fast.

**CI is over its CPU budget on the machine of run C.** `.ci/run` in a fresh clone of commit ec192e6, before the wake bench and the DAC change, took 254.6 core-minutes and 40 min 37 s on this 8-core machine, against 91.6 core-minutes on the machine of the earlier sessions, so every bench runs about 2.8 times slower here. Run C (commit febc947) took 322.3 core-minutes and 48 min 50 s: the loop runs 94.2 minutes, the wake runs 64.1, the model 37.8, acquire 35.6, trim 32.3, power 21.3, thd 15.3 and full 15.1. Every configuration passed, but `.ci/run` exits with its budget failure.

**The loop bench's DC sweep would have refused a supply whose vdd - 0.1 V lies off the 0.1 V grid (found in review, never run).** Its common modes end exactly at vdd - 0.1 V, so at 3.25 V the last step is 50 mV, and the sweep asked for evenly spaced levels. The sweep now covers only the even grid, as the trim's sweep levels give it, and the last common mode starts, like the others, from a swept point within 0.6 V. The supplies of the corners and crossings (3.0, 3.3 and 3.6 V) all end on the grid.

**The benches were cut from 322 to 111.0 core-minutes (run J), inside the budget of 120.** Every Newton iteration evaluates 467 PSP devices, 234 of them in the two trim DACs (188 of those their code logic and switches), at about 11 us each on this machine, and every operating point of the sampler needs gmin stepping from zero, about 1,000 to 1,800 iterations with ngspice's settings: plain Newton fails even on the buffer alone with ideal bias and control (it is not only the level shifters, as the acquire deck's comment had it). The loop bench paid that twice at each of its 32 common modes. The changes, each checked on run C's or a later run's typical decks before it was taken:

- The loop bench is a command bench (`python3 -m lomrail.bench loop`). One DC sweep over the common modes costs one gmin start and a few iterations a point; its node voltages, given as nodesets, start every operating point within 0.6 V of a swept point in 12 to 25 iterations (within 0.3 V in runs E to I), and ngspice releases them once the point has converged. Nodesets from a point 1.5 V away did not help (gmin stepping again). At typical the UGF and margin at all 32 common modes came out as in run C (within 0.02 MHz and 0.1 deg); the loop runs of run F took 45 to 58 s, against 306 to 520 s in run C. The model bench's loop runs use it.
- Each wake run starts from the node voltages of the settled reading at its first input, with the same codes and temperature.
- A part is trimmed once a run: the first bench to need a part's codes leaves them in spec/trim_codes, keyed by the part's models, mismatch draw, supply, netlists and the code that trims, and a bench that needs them while they are being made waits. In run C the trim, wake, thd and full benches had trimmed 62 parts, of which 45 were distinct.
- Time steps of at most 1 ns in the acquire deck and the model's steps (0.2 ns before), 10 ns in the wake runs and the model's wake (1 ns), 2 ns in the full and power decks (0.5 ns). They halve the time points and moved the held and tracked values by at most 0.02 mV, the wake times by at most 1.5 ns and the power by 0.01 uW.
- Where the plain Newton attempt is skipped, gmin is stepped with at most 12 iterations a step and a factor of 10 instead of 20 and 30: 17% fewer iterations over the acquire deck's six starting inputs at five corners and samples, 29% over five trim readings. The model bench's session and the full, thd and power runs skip the plain attempt too, and repeat a failed batch or run with ngspice's plain settings.
- A relative tolerance of 2e-4 instead of 1e-4 in the acquire, power, full and wake transients: 12 to 21% fewer iterations; it moved the held and tracked values by at most 0.032 mV, the wake times by at most 1.7 ns and the power by 0.06 uW. The offset readings, the trim, the loop, the model's runs and the thd bench keep 1e-4.
- The DAC's code logic cut to an inverter a bit behind one switch on each gate line (Trim DAC above): 92 of the 467 devices fewer in every bench.
- The model's runs in one Verilator build of its driver for each time step, shared by the corners of a run (about 17 s to build), instead of Icarus: a 4096-sample record takes 1.2 s instead of 29 s, with the same samples. The driver waits #0 after each step of a stimulus, so that the model's own step at that time runs first in either simulator; Verilator then gives Icarus's waveforms to the last digit on steps and sine records. Around a move of pd or sample the two still order the model's event blocks differently (4 uV at the edge, up to 3.9 mV during the wake ramp after it), so the wake fit stays in Icarus.
- The trim search probes at the code that the typical step predicts (1.14 mV a code for P, 0.67 mV for N) instead of four codes away: most often 3 readings a search instead of 3 or 4, with the same codes (the tests check every zero from -30 to 30 and 800 random curves against every code).
- Fast gmin stepping in the gm_spread deck of lomrail_input and the model's input-gm deck: 35 to 41% fewer iterations at the four corners, the same figures.
- Time steps of at most 2 ns in the acquire deck, 5 ns in the power deck and 20 ns in the wake runs: 5% fewer iterations each, with the held and tracked values within 0.02 mV, the wake times within 0.3 ns and the power within 0.01 uW.
- Each group of loop operating points starts from a swept point up to 0.6 V away instead of 0.3 V, so a loop run parses its netlist four times instead of six (2.1 s each); the same figures at typical, slow_cold and fast and on the ten samples, none of them needing gmin stepping.

The items were added in this order, and `.ci/run` in a fresh clone measured: run E (commit 910b40a, up to the wake runs' nodesets) 186.2 core-minutes, run F (567c6e0, with the gmin settings) 172.6, run G (d55e304, with the tolerance) 148.7, run H (e564058, with the DAC) 131.1, run I (44d4488, up to the time steps) 112.8 and run J (9a376b3, all of them) 111.0; run K (befe1e4, the docs and the typical model parameters from run J) took 118.4, so the same benches vary by about 7% between runs on this machine; run L (c806abd, after the review) took 107.9 with every figure as in run J. Tried and dropped: nodesets across a change of trim code (the DACs' logic nodes flip and the point needs gmin stepping again, 800 to 1,400 iterations), nodesets without the DACs' logic nodes (some codes converged, +4 and -31 did not), ngspice's transient operating point (optran, 1,050 to 1,850 iterations), a fixed number of gmin steps (failed), trtol of 20 and 50 (at most 7% less time) and maxord of 3 and 5 (no change), and the kit's PSP source compiled here for this processor (no faster). What is left is mostly fixed by the rows: each ngspice run parses the netlist (2.1 s with the smaller DACs) and finds at least one operating point by gmin stepping, and the transients are set by the events they must resolve (a wake run spends about 250 time points on each power-down entry and each release, and a quarter of its steps are rejected). In run J the wake bench took 24.7 of the 111 core-minutes, its nominal runs 194 to 229 s each with three sets of codes. The CI's own run of febc947 took 7% more CPU than run C of the same commit on this machine. With runs J, K and L 1.6 to 12 core-minutes under the budget, a run can still exceed it; the next measures would be the remaining ones of about 1 core-minute each (the untrimmed offset sweep only in the datasheet's trim runs, fast gmin stepping in the trim DAC deck and the loop's DC sweep).

**The loop at 50 mV steps and the crossing rows took CI to 128.5 core-minutes (run M, commit b7a9da0).** Read per run, a loop run at 50 mV steps costs about twice one at 0.1 V (63 common modes at 3.3 V, each two AC runs whose operating points, seeded by nodesets, take 11 to 26 iterations), and run M ran the crossing rows' samples only at fast_hot_low, since a row's samples run at its own corners or else at the first. Three measures followed, in commit c5f4977:

- Offset readings seeded by another reading: the trim's reads (500 to 1,000 iterations of gmin stepping each) now start from the node voltages of the first reading at the same supply and input, with the trim DACs' logic nodes set for the new codes, and converge in 15 to 35 iterations at any temperature, in a session of their own (about 2 s to load). Left at the other codes' values, or left out, the DAC's logic nodes sent ngspice back to gmin stepping. A ramp of the trim pins by a DC sweep from the seeded codes to the new ones was tried first and dropped: it fell into gmin stepping twice as the DAC's inverters switched, in steps of 5% and of 1% of vdd alike. On the eight fast samples the trim gave the same codes and offsets within 0.0001 mV in 15.6 s of CPU a run instead of 34 s; run N's trim runs took 11.4 minutes instead of 19.2.
- The loop's AC runs from 1 MHz instead of 10 kHz (25 points instead of 51): the same UGF and phase margin on all 1458 loop records of run M. The check against a flipped sign asks for a lag of 0 to 180 deg at the lowest frequency, where the loop gain lags by 68 to 92 deg.
- Gmin settings were tried once more on the loop deck's operating point without nodesets at 0.1, 1.0, 1.6, 2.5 and 3.4 V: a factor of 30 instead of 10 took 24 to 27% fewer iterations at 1.0 and 1.6 V but 28 to 56% more at the other three, and source stepping failed. The settings were kept.

Run N (commit c5f4977, samples at both crossings) took 117.96 core-minutes, 2 under the budget. CI now runs five samples at each crossing instead of eight, which leaves out the lowest phase margin of the eight (59.7 deg, fast_hot_low sample 6) but keeps the largest UGF spread (18.0%, fast_hot_high sample 4). Run O (commit f6f7d6a, five samples) took 102.4 core-minutes and 15 min 37 s, and run P (commit fc7dea1, documents only since) 95.3 core-minutes and 15 min 16 s with the same figures; run O gave every figure of signoff/lomrail.toml as in run N and the crossing rows on the five samples at 11.8 to 18.0% and 60.4 to 63.6 deg.

**CI's own run of commit 890deea failed its CPU budget (120.18 core-minutes against 120).** Every configuration passed; runs P and Q of the same benches had taken 95.3 and 104.2 core-minutes here, so the machine's speed, not the work, moved by some 30%. A profile of `signoff run signoff/lomrail.toml` with a wrapper around ngspice (92 core-minutes, 85 of them in 439 ngspice processes) gave the costs that the benches are made of: about 1.4 s to load the netlist (the kit expands its PSP parameter library once for each of the 371 MOS instances), 2.5 to 3.5 s for an operating point by gmin stepping (400 to 700 iterations), about 0.15 s for an operating point seeded by nodesets (11 to 13 iterations, most of it ngspice zeroing the row of each of the 233 nodeset nodes against all 2989 equations at each iteration before the nodesets are released), and the transients' time points. Measures, each checked against run P's or run R's figures before it was taken (commits d1a03ab and the next):

- The power deck at ngspice's own relative tolerance (1e-3 instead of 2e-4): 29 s instead of 49 s at typical, the power 1.5979 mW instead of 1.5976.
- The trim's and the wake bench's first readings at 0.1 V and vdd - 0.1 V from one DC sweep between them (one operating point by gmin stepping instead of two); the trim codes, offsets, wake times and first held values of typical and two samples as before within 0.001 mV and 0.001 ns.
- One DC sweep of the loop's common modes for all parts at a corner, kept in the run's spec/loop_sweeps and keyed by the models without their mismatch, the netlists, the supply and the temperature; a mismatch sample's operating points start from another part's node voltages and converge to its own (UGF spread of typical sample 1 9.0943% against 9.0941%). The model bench keeps its own sweep (below).
- The model's wake fit runs the model only to the end of the window it compares: the same fit, 11.5 s instead of 20 s a corner.
- The trim DAC deck changes its code and power-down sources with alter instead of parameters and a reset (which parsed the netlist again 67 times): 11 s a corner instead of 25 s, every figure the same except the power-down supply current at slow_cold, 54.8 fA against 54.9 fA.

Run R (commit d1a03ab, all but the last) took 101.78 core-minutes with every figure of signoff/lomrail.toml as in run N to the digits the documents give, on an hour when the full, flow and pdcurrent runs, which no measure touched, ran 52 to 107% slower than in run O. Tried and dropped:

- The acquire bench as a command bench whose steps start from the loop's swept operating points: 7 s less a run, but the held values moved by up to 0.39 mV (fast: 0.99 instead of 1.38 mV) while the tracked errors stayed within 0.001 mV. The shunt of 1 Tohm that the seeded decks put on every node is what moves them, as the plain acquire deck with that shunt alone shows (0.9925 against 1.3786 mV at fast): the comparator fixture's tail and outputs (2.24 V and 3.52 V without the shunt, 1.28 V and 3.26 V with it) and the internal nodes of two gates in lomrail_ctrl have no DC path while unclocked, so their operating point is whatever the solver lands on; which of them reaches the held value was not isolated (the comparator's kickback when it is clocked 1 ns after the hold command is the likely path). The acquire deck is left as it was; the held value's dependence on the fixture's unclocked state is a finding for the bench, not a fault of the macro, and is not mended here.
- Seeding the model bench's step and pedestal runs from the loop sweep (about 25 s less a corner): the step waveforms moved by microvolts and the tail fit, which has more than one minimum, moved acq_error at typical from 2.97% to 3.49% and, with another part's sweep as the seed, to 6.41%.
- Looser tolerances for the acquire deck (trtol 14, reltol 4e-4, trapezoidal integration): 13 to 19% less time at typical, but held values moved by up to 0.056 mV.
- Fewer nodesets in the loop's seeded decks (without the thermal nodes, the source-driven nodes or the deepest nodes): at most 7% less time a seeded operating point, and without the DACs' or the control's nodes 600 and more iterations.
- A different gmin factor and iteration limit for the acquire deck's operating points (factors 2 to 5, 20 to 100 iterations): from 382 to 1,052 iterations against 684 for the first operating point (0.1 V, typical), the only one tried; not pursued, since the count jumps that much between neighbouring settings.

**The held-value rows did not say what they are measured against or when the comparator is clocked.** held_value is vhold 20 ns after the hold command less its settled tracked value on the untrimmed part, while the function rows beside it judge trimmed parts against the input, so a reader could take 0.75 to 1.38 mV (run N) for the error against the input, which also carries the trimmed offset (up to 3.33 mV, run N). The acquire bench clocks its comparator 1 ns after the hold command, before the switch opens (aperture delay 1.8 to 4.6 ns at fast, typical and slow), the full bench 0.4 ns after and the wake bench 5 ns after. A converter's comparator is first clocked after the switch has opened, and its kickback then stays on the held value; none of the macro's benches measures that case (on the switch and its control alone, the pedestal design bench reads -0.21 to -1.54 mV of kickback at typical). The README's results and bench table and the datasheet's specification table now name each row's reference and each bench's clock, and the datasheet gives the fixture finding above (0.99 against 1.38 mV at fast). No bench, deck or figure changed. Open: the held value with the comparator first clocked after the switch opens, and a defined unclocked state for the fixture.
