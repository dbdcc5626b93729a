# lomrail datasheet

lomrail is a rail-to-rail sample-and-hold macro for the input of an 8-bit SAR ADC, built from IHP SG13G2 sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 85 C. A unity-gain buffer with a constant-gm input stage drives a 2 pF cap_cmim hold capacitor through a transmission gate, and the comparator of the converter reads the hold node. While sample is high the hold node tracks the input, and the falling edge of sample holds it. After a 2.4 V step the held value is within 4.8 mV (0.2% of full scale) 100 ns after the step begins, anywhere from 0.1 V to vdd - 0.1 V. Each input pair has its own 6-bit offset trim, set once in production, and a pd pin powers the macro down to about 17 nA while the held value is kept.

The macro comes with lomrail_seq, a 20 MHz sequencer for continuous and duty-cycled sampling, and with a real-number SystemVerilog model for system simulation.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vin | in | 0.1 V to vdd - 0.1 V specified, 0 to vdd allowed | signal |
| vhold | out | 0.1 V to vdd - 0.1 V | hold node, to the comparator input |
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | control domain, level-shifter inputs only |
| ibias | in | about 1 V | 10 uA into the macro from a PMOS mirror |
| sample | in | vddd logic | 1 tracks, 0 holds |
| pd | in | vddd logic | 1 powers down and forces hold |
| trim_p5 to trim_p0, trim_n5 to trim_n0 | in | vdd logic, static | bit 5 is the sign (1 raises the pair's inverting-side gate and lowers vhold), bits 4 to 0 the magnitude |

## Operating conditions

The figures hold at the four corners below, which span the specified process, supply and temperature ranges. The control pins are driven from vddd through 100 ohm with 0.2 ns edges, and the signal through 1 kohm with 1 ns edges.

| corner | process | vdd | vddd | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| typical | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | 85 C | worst case (wcs) |
| slow_cold | ss | 3.0 V | 1.08 V | -40 C | worst case (wcs) |
| fast | ff | 3.6 V | 1.32 V | -40 C | best case (bcs) |

Gates that swing from rail to rail are at least 0.6 um (NMOS) and 0.5 um (PMOS) long, where the kit rates them to 3.3 V. At the fast corner the supply is 3.6 V, and 172 devices see up to 4.30 V between two terminals, most of them for less than a nanosecond at an edge and 16 of them for 100 ns or more (`make stress` on the circuit of commit b386134). Treat 3.6 V operation as outside the kit's gate rating and the overshoot as an open item.

## Specification

Each row of the specification was measured in run Y, `.ci/run` in a fresh clone of commit c231ea7 on 2026-12-26, which is also the run of the README's results. The loop rows read the loop gain at common modes 50 mV apart. The two rows marked crossings come from signoff/lomrail_crossings.toml in the same run, at ff devices, bcs passives and 85 C with vdd 3.0 V (fast_hot_low) and 3.6 V (fast_hot_high), on five fixed-seed mismatch samples at each.

| figure | limit | min | typical | max | mismatch samples | source |
|---|---|---|---|---|---|---|
| held value 100 ns after a 2.4 V step begins, against its settled tracked value, untrimmed, comparator clocked 1 ns after the hold command | at most 4.8 mV | 0.81 mV | 0.81 mV | 1.37 mV (fast) | 0.75 to 0.96 mV | extracted and schematic |
| held value over a 5 MS/s staircase, whole circuit, trimmed, against the input | at most 4.8 mV | 0.86 mV | 1.14 mV | 1.35 mV (fast) | | extracted and schematic |
| held value with the input moving 2.4 V during hold, trimmed, against the input | at most 4.8 mV | 0.64 mV | 0.97 mV | 0.99 mV (fast) | | extracted and schematic |
| tracked error at the hold command | at most 2.8 mV | 0.21 mV | 0.58 mV | 1.74 mV (slow) | | extracted and schematic |
| offset after trim, -40 to 85 C, 3.0 to 3.6 V, 0.1 V to vdd - 0.1 V | at most 4 mV | 0.54 mV | 0.69 to 1.53 mV | 2.13 mV (slow) | all 30 samples | extracted and schematic |
| the same, 24 samples at fast | at most 4 mV | 0.47 mV | | 2.15 mV | all 24 samples | extracted and schematic |
| UGF deviation from its mid-supply value, at common modes 50 mV apart | at most 20% | 7.5% | 8.9% | 12.1% (slow_cold) | 6.8 to 11.7% | extracted and schematic |
| UGF deviation at the crossings | at most 20% | 11.6% (3.0 V) | | 13.2% (3.6 V) | 11.0 to 17.1% | extracted and schematic |
| UGF at mid-supply | | 26.1 MHz (slow) | 33.5 MHz | 43.9 MHz (fast) | | extracted and schematic |
| phase margin | at least 55 deg | 61.7 deg (slow_cold) | 63.2 deg | 63.8 deg | 62.5 to 64.3 deg | extracted and schematic |
| phase margin at the crossings | at least 55 deg | 61.1 deg (3.0 V) | | 62.7 deg (3.6 V) | 61.1 to 63.7 deg | extracted and schematic |
| wake-up from power-down to 4.8 mV, trimmed and with both trim DACs at +31 and -31 | at most 1000 ns | 174 ns | 190 ns | 206 ns (slow) | 184 to 192 ns (trimmed) | extracted and schematic |
| first held value after a power-down release, held 8 cycles (400 ns) after it, against its settled tracked value | at most 4.8 mV | 0.88 mV | 1.06 mV | 1.49 mV (fast) | 0.76 to 1.21 mV (trimmed) | extracted and schematic |
| THD, 2.6 Vpp 100 kHz at 3.0 V | at most -60 dBc | -71.9 dBc | -69.9 dBc | -66.5 dBc (slow_cold) | -70.5 to -66.7 dBc | extracted and schematic |
| active power at 5 MS/s, 3.3 V | at most 2.5 mW | | 1.60 mW | | 1.55 to 1.65 mW | extracted and schematic |
| power-down current at fast and 85 C (stretch) | at most 1 uA | | | 0.017 uA | | extracted and schematic |
| model against transistors, acquisition time | at most 10% | 2.2% | 3.7% | 6.9% (fast) | | model |
| SFDR at 5 MS/s over 4096 samples (stretch) | at least 50 dB | 57.9 dB (slow) | 61.3 dB | 74.2 dB | | model |
| trim DAC full-code current over its range | at least 95% | 96.0% (slow_cold) | 98.0% | 98.0% | | schematic |
| logic bench failures, reset test unknown outputs | 0 | | 0, 0 | | | RTL with the model |
| router violations, setup and hold slack of lomrail_seq | 0, at least 0 ns | | 0, 27.78 ns, 0.192 ns | | | routed netlist, slow and fast Liberty |

The held value of the first row is vhold 20 ns after the hold command less its settled tracked value: the operating point at the step's final input with the switch closed, on the same part with the same trim codes (both at 0 in this bench). It leaves out the part's offset, the settled value's difference from the input, which the two offset rows give after trim (up to 2.15 mV); against the input a trimmed part's held value carries both. The staircase and input-move rows judge each held value of a trimmed part against its input, read 98 ns after its hold command. The bench of the first row clocks the comparator 1 ns after the hold command, before the switch opens (the aperture delay is 1.8 to 4.6 ns at fast, typical and slow), so the buffer still drives the hold node when the comparator's kickback arrives; the staircase clocks it 0.4 ns after each hold command, and the first-held-value row 5 ns after. A converter's comparator is first clocked after the switch has opened, and its kickback then stays on the held value. That case is not measured on the macro; on the switch and its control alone, clocked 7 ns after the hold, the kickback is -0.21 to -1.54 mV at typical (Droop and pedestal). While unclocked, the comparator fixture's tail and outputs have no DC path, so the voltages that each step starts from are the solver's choice: the acquire deck with a 1 Tohm shunt on every node gives 0.99 mV instead of 1.38 mV at fast (on the circuit of c5f4977, design notes, Benches).

The SFDR stretch figure, missed at slow before the P shift bypass, the P pair and the switch point were changed (47.1 dB in run J of the circuit before), is met at every corner in run Y.

## Acquisition time

Acquisition time is the time from the start of an input step until vhold stays within 4.8 mV of its settled value, with the switch closed throughout. The settled value is the operating point at the final input. Each step is centred on mid-supply, and the part is untrimmed (bench acquisition).

| step | direction | typical | slow | fast |
|---|---|---|---|---|
| 0.1 V | up | 21.9 ns | 26.5 ns | 17.8 ns |
| 0.1 V | down | 22.4 ns | 27.1 ns | 18.1 ns |
| 0.3 V | up | 33.6 ns | 41.5 ns | 27.1 ns |
| 0.3 V | down | 35.5 ns | 43.6 ns | 28.7 ns |
| 0.6 V | up | 42.6 ns | 52.1 ns | 34.6 ns |
| 0.6 V | down | 46.2 ns | 55.8 ns | 37.5 ns |
| 1.2 V | up | 54.5 ns | 65.7 ns | 44.6 ns |
| 1.2 V | down | 54.6 ns | 65.5 ns | 45.1 ns |
| 2.4 V | up | 73.7 ns | 87.6 ns | 61.6 ns |
| 2.4 V | down | 73.7 ns | 86.0 ns | 62.2 ns |

The slew rate of vhold over the 2.4 V step, from 10% to 90%, is 61.1, 53.3 and 70.1 V/us rising and 73.5, 66.8 and 82.3 V/us falling at typical, slow and fast. Falling steps slew faster than rising ones but settle as late (73.7 ns both ways for 2.4 V at typical).

![acquisition](acquisition_step.png)

The plot shows the 0.1 V to 2.5 V step of the acquire bench at typical, with the hold command 100 ns after the step begins. The lower panel gives vhold less its settled value against the 4.8 mV band, and the spike after the hold command is the comparator's kickback when its clock rises.

## DC accuracy

The tracked error (vhold - vin, switch closed, untrimmed) comes from one DC sweep of the input from 0 to vdd at typical (bench transfer).

| figure | typical |
|---|---|
| error at vin = 0 | +1.30 mV |
| error at vin = 0.1 V | -1.22 mV |
| error at vin = vdd - 0.1 V | -0.10 mV |
| error at vin = vdd | -1.31 mV |
| gain error, least-squares line from 0.1 V to vdd - 0.1 V | +0.055% |
| largest residual from that line | 0.50 mV |

The error steps by about 1.2 mV where the P pair hands over to the N pair (1.2 to 1.55 V at typical), which is the untrimmed offset of the P pair. That step, not a slope, makes most of the gain error. With the input at either rail the error stays within 1.4 mV, but one output device is then in triode and the dynamic figures are not specified there.

![offset](offset_trim.png)

The offset plot gives the tracked offset at 27 C over the input range before and after the production trim (codes P -1, N 0 at typical, trim bench). After the trim the nominal part stays within 0.35 mV over the range at 27 C and over -40 to 85 C and 3.0 to 3.6 V with the codes kept.

## Aperture delay

The aperture delay runs from the 50% point of the falling edge on the sample pin to the instant at which the tracked vhold, in a run that never holds, equals the held value. The input is a 10 V/us ramp through mid-supply, and the mean of both ramp directions removes the pedestal (bench aperture).

| figure | typical | slow | fast |
|---|---|---|---|
| rising ramp | 2.92 ns | 4.70 ns | 1.91 ns |
| falling ramp | 2.69 ns | 4.53 ns | 1.64 ns |
| aperture delay | 2.81 ns | 4.62 ns | 1.78 ns |

The delay is that of the control path: the sample pin goes through a vddd NAND with pd and two inverters, the level shifter and the phase drivers before the switch opens.

## Droop and pedestal

Droop is the drift of the held value from 0.5 us to 10.5 us after the hold command at the corner's own temperature, with the input still or moved to the other end of the range after the hold (bench droop). Pedestal is the held value 20 ns after the hold command less the tracked value just before it, from the same runs.

| figure | typical (27 C) | slow (85 C) | fast (-40 C) |
|---|---|---|---|
| droop, 0.1 V held | +1.32 uV/us | +4.13 uV/us | +15.7 uV/us |
| droop, vdd/2 held | +0.0001 uV/us | +2.39 uV/us | +0.050 uV/us |
| droop, vdd - 0.1 V held | -0.019 uV/us | +0.17 uV/us | -0.002 uV/us |
| droop, 0.1 V held, input moved to vdd - 0.1 V | +1.34 uV/us | +4.48 uV/us | +15.7 uV/us |
| droop, vdd - 0.1 V held, input moved to 0.1 V | -0.033 uV/us | -0.18 uV/us | -0.001 uV/us |
| pedestal at 0.1 V | +1.21 mV | +1.18 mV | +1.07 mV |
| pedestal at vdd/2 | +1.10 mV | +0.86 mV | +1.33 mV |
| pedestal at vdd - 0.1 V | +0.59 mV | +0.35 mV | +0.86 mV |

The worst droop, 15.7 uV/us, moves the held value by 1.6 nV over a 100 ns conversion. The droop covers only the leakage that the kit's models carry.

For comparison, the pedestal design bench (`make design-pedestal`) drives the switch and its control alone from a 200 ohm source, and reads the held value 6.9 ns after the sample pin falls. Its figures are those of the switch, not of the macro.

| level | with lomrail_ctrl | ideal 0.2 ns gate edges | ideal 1 ns gate edges | comparator kickback |
|---|---|---|---|---|
| 0.10 V | +0.15 mV | -0.16 mV | +1.41 mV | -0.21 mV |
| 0.62 V | +0.70 mV | +0.21 mV | +0.92 mV | -0.22 mV |
| 1.13 V | +0.97 mV | +0.54 mV | +0.76 mV | -0.23 mV |
| 1.65 V | +1.29 mV | +0.88 mV | +0.86 mV | -0.68 mV |
| 2.17 V | +0.72 mV | +0.66 mV | +0.32 mV | -0.99 mV |
| 2.68 V | +1.48 mV | +1.51 mV | -0.19 mV | -1.13 mV |
| 3.20 V | +2.67 mV | +2.63 mV | -1.78 mV | -1.54 mV |

## Hold-mode feedthrough

A 2.6 Vpp 1 MHz sine on the input during a long hold moves vhold by 0.074 uV peak to peak, -150.9 dB below the input, at typical (bench feedthrough). The switch is simulated from its schematic, so no wiring capacitance joins its two sides and the models carry no substrate or package coupling. The figure holds for the devices alone, and a drawn switch will couple more.

## Noise

ngspice's devices make no noise in a transient run, so the noise is an estimate from `.noise` with the switch closed, vin = vdd/2 and the part at typical (bench noise). The output noise at vhold is integrated from 1 kHz to 1 GHz, and the kT/C noise of the 2 pF hold capacitor is added in power. Because the tracking noise already contains the switch's thermal noise on the hold capacitor, the sum counts that part twice and is an upper estimate.

| figure | typical |
|---|---|
| tracking output noise, 1 kHz to 1 GHz, source resistor silent | 288 uV rms |
| the same with the 1 kohm source resistor | 290 uV rms |
| kT/C of 2 pF at 27 C | 45.5 uV rms |
| sampled noise, estimate | 292 uV rms |

The bench checks that a lone rppd resistor makes its thermal noise (1.001 times 4kTR), so the poly resistors of the design are known to be noisy in `.noise`. The output spectrum is 21 to 27 nV/rtHz from 300 kHz to 100 MHz, and flicker noise raises it to 285 nV/rtHz at 1 kHz.

## Trim

Each pair's code was stepped with the other at 0, the P pair at vin = 0.1 V, where only the P pair conducts, and the N pair at vin = vdd - 0.1 V, at typical (bench trim_range).

| code | P pair offset | N pair offset |
|---|---|---|
| -31 | +33.12 mV | +20.53 mV |
| -16 | +16.49 mV | +10.55 mV |
| -8 | +7.63 mV | +5.23 mV |
| -4 | +3.21 mV | +2.56 mV |
| -1 | -0.11 mV | +0.57 mV |
| 0 | -1.22 mV | -0.10 mV |
| +1 | -2.38 mV | -0.74 mV |
| +4 | -5.89 mV | -2.65 mV |
| +8 | -10.55 mV | -5.19 mV |
| +16 | -19.88 mV | -10.29 mV |
| +31 | -37.32 mV | -19.85 mV |

| figure | P pair | N pair |
|---|---|---|
| step, least-squares line | -1.136 mV per code | -0.651 mV per code |
| steps between the codes read | -1.168 to -1.105 mV | -0.666 to -0.637 mV |
| range, code -31 to +31 | 70.4 mV | 40.4 mV |

The offset is monotonic in the code over the codes read. `make trim` runs the production procedure: the P code at vin = 0.1 V, then the N code at vin = vdd - 0.1 V, both at 27 C and the part's own supply, and the codes are kept over temperature and the 3.0 to 3.6 V range.

## Power-down

With pd high the bias is cut, the switch is held open and the sample pin is ignored. The supply current (vdd and vddd) over the last 1 us of power-down, with the input and the sample pin still moving, is 8.8 nA at typical and 27 C, 10.1 nA at typical and 85 C, 11.0 nA at fast and 27 C and 16.8 nA at fast and 85 C (bench pdcurrent).

After pd falls the held value is valid again within the wake time of the specification table, which is measured on trimmed parts and with both trim DACs at +31 and at -31. Each DAC's current is back within about 180 ns of the release, inside the buffer's own wake. lomrail_seq waits 8 cycles (400 ns) before the first hold after a release, and that first held value is within 1.49 mV of its settled value (run Y).

## Loop gain

![UGF against common mode](ugf_common_mode.png)

The unity-gain frequency of the buffer, tracking into the switch, the hold capacitor and the comparator, is plotted against the common mode at the four corners, read every 50 mV (loop bench, datasheet run on the circuit of commit c231ea7). In run Y it is 33.5, 26.1, 32.2 and 43.9 MHz at mid-supply at typical, slow, slow_cold and fast, and it stays within 8.9, 7.5, 12.1 and 11.2% of that value from 0.1 V to vdd - 0.1 V. The phase margin is at least 63.2, 63.8, 61.7 and 62.3 deg. The bump near 1.0 to 1.7 V is the handover from the P pair to the N pair: the summed gm dips where the P pair turns off and rises again just after the N pair's tail switch hands over. The largest deviation at every corner but slow_cold is the fall at vdd - 0.1 V, where the output PMOS leaves saturation.

At the crossings of signoff/lomrail_crossings.toml (ff devices, bcs passives, 85 C, five fixed-seed samples in run Y) the UGF stays within 11.6% at 3.0 V and 13.2% at 3.6 V of its mid-supply value on the nominal part and within 17.1% on the samples (3.6 V, sample 4), and the phase margin is at least 61.1 deg nominal and 61.1 deg on the samples (3.0 V, sample 4).

## Distortion

![THD spectrum](thd_spectrum.png)

The spectrum gives harmonics 2 to 10 of a trimmed part tracking a 2.6 Vpp 100 kHz sine at vdd = 3.0 V and typical (thd bench). The THD is -69.9 dBc and the largest harmonic lies at -73.1 dBc.

## Real-number model

model/lomrail_model.sv models the macro pin for pin for system simulation in Icarus (`iverilog -g2012`), with its parameters in a text file named by `+lomrail_params=FILE`. model/lomrail_typical.params is the typical part, generated by `make model-params` from the block runs of the model bench, with the trim codes that trim it. The model covers the summed gm against common mode, each pair's offset and trim weighted by its share of gm, the UGF against common mode, slewing at rates that depend on the direction and the output level, settling with a fitted tail, the switch's RC and pedestal, and the wake after a power-down release. The README gives its equations.

Against the transistors at each corner of run Y, on 2.4 V steps in the bottom window (0.1 V to 2.5 V) and the top window (vdd - 2.5 V to vdd - 0.1 V), the acquisition time to 4.8 mV of the final value was:

| step | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| bottom, up | 72.5 / 70.5 ns | 86.7 / 85.7 ns | 84.7 / 83.3 ns | 60.3 / 60.2 ns |
| bottom, down | 75.5 / 78.3 ns | 86.8 / 89.5 ns | 83.7 / 85.5 ns | 64.6 / 65.2 ns |
| top, up | 76.6 / 78.0 ns | 89.7 / 90.9 ns | 86.9 / 87.3 ns | 64.8 / 69.3 ns |
| top, down | 70.4 / 69.5 ns | 83.9 / 84.1 ns | 80.7 / 80.5 ns | 58.0 / 54.9 ns |
| largest difference | 3.7% | 3.0% | 2.2% | 6.9% |

Each cell gives the transistors' time, then the model's. The model's parameters at each corner come from that corner's own block runs, and the committed typical set from the same runs at typical. To use the model in your bench, instance lomrail_model with the macro's pins, pass `+lomrail_params=model/lomrail_typical.params` (or a set that the model bench fitted at another corner, model_fitted.params in its run folder) and drive the trim pins with the codes that the file gives.

## Sequencer

lomrail_seq (rtl/lomrail_seq.sv) drives sample and pd from a 20 MHz clock on vddd. A conversion starts on start, tracks for 2 cycles (8 cycles after power-down), holds until done, and then either tracks again (continuous mode) or powers down (duty-cycled mode, duty high when start is taken). With start held high and done in the first hold cycle it samples at 5 MS/s.

| figure | value |
|---|---|
| clock | 20 MHz, vddd |
| track after a request, pd low on entry | 2 cycles (100 ns) |
| track after a request, pd high on entry | 8 cycles (400 ns, about twice the slowest wake time of 206 ns in run Y, measured on trimmed parts and with both trim DACs at +31 and -31) |
| sample rate, continuous mode, start held high | 5 MS/s (4 cycles a conversion) |
| logic bench failures, reset test unknown outputs | 0, 0 |
| worst setup slack and hold slack, slow and fast Liberty with a 5% derate | 27.78 ns, 0.192 ns |
| router violations | 0 |

The flow figures come from `flow/run.sh` (the stock OpenROAD flow of the ihp-sg13g2 platform) in run Y.

## Area

lomrail_input and lomrail_fold are drawn, and their areas are the bounding boxes of their layouts. Every other block is estimated from its devices in its schematic netlist: the sum of W x L of every gate and the body areas of the MIM capacitors and poly resistors, times a layout factor. The factor, 3.58, is the drawn area of the two drawn cells over their own device area, and the range applies the two cells' own factors (2.96 for lomrail_input, 13.5 for lomrail_fold). The hold capacitor is counted as its own plate with a 2 um ring, and the macro adds 25% for routing between the blocks, an allowance that no drawn top level has calibrated yet (`make area`).

| block | copies | device area | area | range | from |
|---|---|---|---|---|---|
| lomrail_input | 1 | 2551 um2 | 7558 um2 | | drawn |
| lomrail_fold | 1 | 159 um2 | 2139 um2 | | drawn |
| lomrail_bias | 1 | 1273 um2 | 4557 um2 | 3773 to 17167 um2 | estimate |
| lomrail_output | 1 | 775 um2 | 2775 um2 | 2297 to 10452 um2 | estimate |
| lomrail_trim_dac | 2 | 1533 um2 | 5487 um2 | 4542 to 20668 um2 | estimate |
| lomrail_switch | 1 | 22 um2 | 79 um2 | 66 to 299 um2 | estimate |
| lomrail_ctrl | 1 | 90 um2 | 322 um2 | 267 to 1213 um2 | estimate |
| hold capacitor | 1 | 1332 um2 | 1640 um2 | | estimate |
| all blocks | | | 30044 um2 | 26824 to 81804 um2 | sum of copies |
| macro | | | 37555 um2 | 33530 to 102256 um2 | estimate, all blocks plus 25% |

The macro is estimated at about 0.04 mm2. Only the two drawn cells are measured.

![lomrail_input](lomrail_input_layout.png) ![lomrail_fold](lomrail_fold_layout.png)

## Runs

Each figure outside the specification table comes from one of the runs below, made again on 2026-12-26 on the circuit and benches of commit c231ea7 (the fold's top degeneration and cascode bias of b386134) with no mismatch, with the commands of `make datasheet`, its runs of benches/datasheet.toml at eight cores (`-j 8`) instead of two. lomrail_input and lomrail_fold were simulated from their extracted layouts (capacitance only) and every other block from its schematic, so every figure is marked extracted for those two cells and schematic for the rest. The plots were drawn by `make plots` (lomrail/plots.py) from these runs, and the layout pictures by `make layout-plot` (layout/plot.py).

| figures | command | folder | corners |
|---|---|---|---|
| acquisition time, slew rate | `signoff sim benches/datasheet.toml acquisition --corner typical,slow,fast --samples 0` | build/datasheet/acquisition | typical, slow, fast |
| aperture delay | the same with aperture | build/datasheet/aperture | typical, slow, fast |
| droop, pedestal | the same with droop | build/datasheet/droop | typical, slow, fast |
| DC accuracy | `signoff sim benches/datasheet.toml transfer --corner typical --samples 0` | build/datasheet/transfer | typical |
| feedthrough, noise, trim range | the same with feedthrough, noise and trim_range | build/datasheet/BENCH | typical |
| pedestal of the switch alone | the same with pedestal | build/datasheet/pedestal | typical |
| acquisition plot, offset plot | the same with acquire and trim | build/datasheet/acquire, build/datasheet/trim | typical |
| power-down current | `signoff sim benches/datasheet.toml pdcurrent --corner typical,fast --at temp=27,85 --samples 0` | build/datasheet/pdcurrent | typical, fast at 27 and 85 C |
| THD plot | `signoff sim benches/datasheet.toml thd --corner typical --at vdd=3.0 --samples 0` | build/datasheet/thd | typical at 3.0 V |
| UGF plot and loop figures | `signoff sim signoff/lomrail.toml loop --corner typical,slow,slow_cold,fast --samples 0` | build/datasheet-loop | four corners |
| area | `make area` | build/layout, build/xschem | |

`make datasheet` repeats all of these runs.