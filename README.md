# lomrail

lomrail is a rail-to-rail sample-and-hold macro for the input of an 8-bit SAR ADC in a battery-powered chip. It is built from IHP SG13G2 sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 85 C. A unity-gain buffer drives a 2 pF cap_cmim hold capacitor through a transmission gate, and the comparator of the converter reads the hold node. After a 2.4 V full-scale step the held value must be within 4.8 mV (0.2%) 100 ns after the step begins, anywhere in the input range.

The buffer keeps a constant transconductance from rail to rail. A PMOS source follower and a bypassed 15 kohm resistor shift each P-pair input up by 1.0 to 1.3 V, so the P pair turns off where the N pair turns on and the two transition regions overlap. The shift current comes from a replica stack of an NMOS and a PMOS diode, so the shift follows vdd and both thresholds. A tail switch holds the N pair off below the overlap point and keeps the fold's branch current constant. Its gate (vbsw) comes from a quarter-scale replica of one P-path half, so the N pair's half point sits 69 to 107 mV above the P pair's at every corner and supply (`make design-input` on the circuit of commit b386134). A PMOS clamp on each follower source, set by a replica of the shift source's saturation edge, keeps the shifters from clipping at high input, so the shift current and the bypass charge stay within 2% up to vdd - 0.1 V. The two pairs feed a folded-cascode summing stage and a Monticelli class-AB output whose compensation capacitors return to the fold's cascode sources. Each pair has its own signed 6-bit current DAC, which trims the offset as a voltage on that pair's inverting-side gate. In each DAC a source follower drives each of the two mirror gate lines from its mirror device's drain, and power-down leaves the followers fully on, so the trim current returns within the buffer's own wake after a release. The sign bit picks the side with one switch on each gate line, which holds the other side's line at its rail, and each magnitude bit needs only an inverter and a pass and a clamp device on each side.

```
 vin ──1k──┬──────────────────────────────┐
           │                              │
   ┌───────▼───────┐ shifted ┌────────────▼──┐   ┌──────────────┐   ┌──────────────┐
   │ PMOS follower ├────────►│ P pair        │──►│ folded       │──►│ class-AB     ├─┬─ vout
   │ + 15k, 0.7 pF │         │ N pair, tail  │   │ cascode      │   │ output,      │ │
   └───────▲───────┘         │ switch        │   │ summing      │   │ cascode comp.│ │
           │ inn = vout      └──▲─────────▲──┘   └──────────────┘   └──────────────┘ │
 trim_p ──► DAC P ──────────────┘         │                                          │
 trim_n ──► DAC N ─── 10k on N gate ──────┘                                inn ◄─────┤
 ibias ──► bias, replica stack, power-down clamps ──► every block                    │
 sample, pd (vddd) ──► level shifters, phase drivers ──► TG + dummies ◄──────────────┘
                                                              │
                                                  vhold ◄─────┴── 2 pF cap_cmim, comparator
```

## Results

Every figure below comes from run Y: `.ci/run` in a fresh clone of commit c231ea7 on 2026-12-26, with an empty HOME on 8 cores. All four configurations ended in SIGNOFF PASS: signoff/lomrail.toml with every specification row, signoff/lomrail_crossings.toml with the loop rows at the fast and hot crossings, and the two drawn-cell configurations, and the run stayed within its CPU budget (see CI time). lomrail_input and lomrail_fold were simulated from their extracted layouts (capacitance only) and the other blocks from their schematics, so signoff marks the sampler's rows as met on the schematic. The samples column is the range over ten fixed-seed mismatch samples at typical (for the offset row, at typical, slow and fast, and for offset_fast_samples, 24 samples at fast). The model rows are the model's, and the logic and flow rows have no corner. The loop rows read the loop gain at common modes 50 mV apart. held_value is vhold 20 ns after the hold command less its settled tracked value (the operating point at the step's final input, same part, both trim codes at 0), with the comparator clocked 1 ns after the hold command, before the switch opens at fast, typical and slow; the offset row gives the settled value's difference from the input, which a held value against the input carries as well. function and held_through_input_move judge each held value of a trimmed part against its input, and first_hold against its settled tracked value with the codes kept. The datasheet's Specification section gives each bench's comparator clock and what the held value depends on.

| row | limit | typical | slow | slow_cold | fast | samples | netlists |
|---|---|---|---|---|---|---|---|
| function_typical (against the input) | at most 4.8 mV | 1.14 | | | | | input and fold extracted |
| function (against the input) | at most 4.8 mV | 1.14 | 0.98 | 0.86 | 1.35 | | input and fold extracted |
| held_value (against the settled tracked value) | at most 4.8 mV | 0.81 | 1.29 | 1.14 | 1.37 | 0.75 to 0.96 | input and fold extracted |
| offset | at most 4 mV | | | | | 0.69 to 1.53 (typical), 0.60 to 2.13 (slow), 0.54 to 1.57 (fast) | input and fold extracted |
| ugf_flatness | at most 20% | 8.9 | 7.5 | 12.1 | 11.2 | 6.8 to 11.7 | input and fold extracted |
| phase_margin | at least 55 deg | 63.2 | 63.8 | 61.7 | 62.3 | 62.5 to 64.3 | input and fold extracted |
| wake | at most 1000 ns | 190 | 206 | 202 | 174 | 184 to 192 | input and fold extracted |
| thd (3.0 V) | at most -60 dBc | -69.9 | -67.3 | -66.5 | -71.9 | -70.5 to -66.7 | input and fold extracted |
| power | at most 2.5 mW | 1.60 | | | | 1.55 to 1.65 | input and fold extracted |
| model_agreement | at most 10% | 3.7 | 3.0 | 2.2 | 6.9 | | model against input and fold extracted |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | RTL with the model |
| flow_violations | 0 | 0 | | | | | routed netlist |
| flow_setup, flow_hold | at least 0 ns | 27.78, 0.192 | | | | | routed netlist, slow and fast Liberty |
| sfdr (stretch) | at least 50 dB | 61.3 | 57.9 | 62.9 | 74.2 | | model |
| pd_current (stretch, 85 C) | at most 1 uA | | | | 0.017 | | input and fold extracted |
| first_hold (project) | at most 4.8 mV | 1.06 | 0.88 | 1.01 | 1.49 | 0.76 to 1.21 | input and fold extracted |
| held_through_input_move (project) | at most 4.8 mV | 0.97 | 0.86 | 0.64 | 0.99 | | input and fold extracted |
| trim_dac_headroom (project) | at least 95% | 98.0 | 96.4 | 96.0 | 97.4 | | schematic |
| settle_error (project) | at most 2.8 mV | 0.58 | 1.74 | 1.39 | 0.21 | | input and fold extracted |
| offset_fast_samples (project) | at most 4 mV | | | | | 0.47 to 2.15 (fast) | input and fold extracted |
| gm_spread (lomrail_input) | at most 20% | 6.2 | 8.6 | 9.4 | 6.9 | | extracted |
| fold_balance (lomrail_fold) | at most 2% | 0.99 | 1.06 | 1.25 | 0.89 | | extracted |

The loop rows of signoff/lomrail_crossings.toml, at ff devices, bcs passives and 85 C, nominal and on fixed-seed mismatch samples. CI runs five samples at each crossing (samples 1 to 5). Run N, on the circuit before the fold's change, ran eight, and its lowest margin was on sample 6, which CI leaves out.

| row | limit | fast_hot_low (3.0 V, vddd 1.08 V) | fast_hot_high (3.6 V, vddd 1.32 V) | five samples at each crossing | netlists |
|---|---|---|---|---|---|
| ugf_flatness_crossings | at most 20% | 11.6 | 13.2 | 11.0 to 17.1 (fast_hot_high sample 4) | input and fold extracted |
| phase_margin_crossings | at least 55 deg | 61.1 | 62.7 | 61.1 (fast_hot_low sample 4) to 63.7 | input and fold extracted |

The wake and first_hold rows are measured on the trimmed part and, for the nominal part at each corner, with both trim DACs at +31 and at -31 as well. The UGF at mid-supply was 33.5, 26.1, 32.2 and 43.9 MHz at typical, slow, slow_cold and fast. Every planted fault was caught: the doubled compensation capacitors by held_value (4.7 to 26.1 mV at the four corners), the wake length taken from duty by logic_bench (39 failures), the switch-point replica sized for one pair half by gm_spread (22.4% at slow_cold), and the fold's missing substrate ties by `make rules`. lomrail_input covers 7558 um2 and lomrail_fold 2139 um2, and the datasheet in doc/ gives the estimated area of the whole macro, about 0.04 mm2. The UGF spread at fast_hot_high under mismatch (17.1%) is the row with the least margin, and the model's agreement at fast (6.9%) the next. The trimmed offset, which had the least before the fold's change in b386134 (4.12 mV on fast sample 21 of the 24), is now at most 2.15 mV.

## CI time

CI's own run of commit 890deea (the circuit and benches of run N) took 120.18 core-minutes and failed its budget of 120, although the same benches had taken 95.3 (run P) and 104.2 core-minutes (run Q) on this 8-core machine: the CPU time of the same run differs by some 30% from machine to machine and from hour to hour. The benches were then made cheaper without moving a documented figure (design notes, Benches). Run R, `.ci/run` in a fresh clone of commit d1a03ab, took 101.78 core-minutes and 16 min 32 s of wall time (the sum of its steps), within the 30 minutes and the 120 core-minutes that CI is held to, and ended in SIGNOFF PASS on all four configurations with every figure of signoff/lomrail.toml as in run N to the digits the documents give (the power 1.5979 mW against 1.5976). `signoff run signoff/lomrail.toml` took 11 min 41 s and 82.98 core-minutes, signoff/lomrail_crossings.toml 2 min 23 s and 13.46, the two drawn-cell configurations 0.7 and 3.4, installing the Python packages 0.5 and the tests 0.6. The trim DAC deck's change (11 s a corner instead of 25 s, the same figures) came after run R. The run times of single runs below were read from the times of each run's files in run R, with eight runs at once; the last column is run O, before these measures.

| bench | runs | shortest | longest | all runs | run O |
|---|---|---|---|---|---|
| wake | 14 | 37 s | 139 s (fast) | 15.1 min | 18.1 min |
| loop | 14 | 44 s | 55 s (fast) | 10.8 min | 14.8 min |
| loop (crossings) | 12 | 62 s | 79 s (fast_hot_high sample 1) | 13.8 min | 11.1 min |
| trim | 30 | 11 s | 22 s | 7.4 min | 11.4 min |
| acquire | 14 | 38 s | 52 s (slow_cold) | 9.8 min | 10.7 min |
| model | 4 | 181 s | 199 s (slow_cold) | 12.7 min | 8.5 min |
| power | 11 | 27 s | 33 s | 5.4 min | 7.6 min |
| thd | 14 | 14 s | 30 s | 5.6 min | 6.5 min |
| full | 4 | 102 s | 112 s (fast) | 7.1 min | 4.6 min |
| flow | 1 | 131 s | 131 s | 2.2 min | 1.4 min |
| trim_dac | 4 | 22 s | 27 s | 1.6 min | 1.1 min |
| pdcurrent | 1 | 87 s | 87 s | 1.5 min | 0.7 min |
| logic | 1 | 8 s | 8 s | 0.1 min | 0.1 min |

The full, flow and pdcurrent runs, which no measure touched, took 52 to 107% longer in run R than in run O, and the model runs 50% longer although their wake fit takes about 8 s less: the machine's speed moved that much within the run. The wake bench's four nominal runs carry three sets of codes each (trimmed, +31 and -31) and take 117 to 139 s, and its ten sample runs 37 to 43 s; every run is inside the 5 minutes that each run is budgeted.

Run Y, `.ci/run` in a fresh clone of commit c231ea7, took 77.17 core-minutes and about 11 min 45 s (the sum of its steps), and ended in SIGNOFF PASS on all four configurations. `signoff run signoff/lomrail.toml` took 64.49 core-minutes and 8 min 35 s, signoff/lomrail_crossings.toml 9.77 and 1 min 43 s, the two drawn-cell configurations 0.49 and 1.58, installing the Python packages 0.31 and the tests 0.44. Its 44 trim runs took 10.6 minutes in all, and the 14 runs that offset_fast_samples adds at fast (11 to 20 s each) about 3.6 of them. The machine was faster in that hour than in run R. Run Z, the same in a fresh clone of commit fe31bc5 (documents and one design bench changed after run Y), took 78.42 core-minutes and about 12 min 15 s, ended in SIGNOFF PASS on all four configurations and gave every figure of run Y.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vin | in | 0.1 V to vdd - 0.1 V specified, 0 to vdd allowed | signal |
| vhold | out | 0.1 V to vdd - 0.1 V | hold node, to the comparator input |
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | control domain, level-shifter inputs only |
| ibias | in | about 1 V | 10 uA into the macro |
| sample | in | vddd logic | 1 tracks, 0 holds |
| pd | in | vddd logic | 1 powers down and forces hold |
| trim_p5 to trim_p0, trim_n5 to trim_n0 | in | vdd logic, static | bit 5 is the sign (1 raises the pair's inverting-side gate), bits 4 to 0 the magnitude |

Every figure of the results table holds for inputs from 0.1 V to vdd - 0.1 V. Closer to a rail one output device leaves saturation and the errors grow.

The subcircuit `lomrail` in spice/lomrail.spice has these pins in this order: vin vhold vdd vss vddd ibias sample pd trim_p5 to trim_p0 trim_n5 to trim_n0.

## Getting started

You need the tools of the IHP SG13G2 flow on the machine: ngspice with the kit's OSDI models, xschem, Magic, Icarus Verilog, Verilator, the OpenROAD flow scripts under `$FLOW_HOME`, the kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, scipy, pytest and the klayout module, and `signoff`, the sign-off command that the project needs to judge its figures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Build the netlists and the two drawn layouts, and check the project's own layout rules:

    make netlists layout rules

Run the whole sampler at the typical corner (netlists, trim, then the 5 MS/s staircase):

    make full

Run the tests:

    make test

`make model CORNER=slow` fits the real-number model at one corner and compares it with the transistors, `make model-params` refits the committed typical parameter set, and `make logic` and `make flow` run the sequencer's bench and its OpenROAD flow. `make datasheet` makes the runs behind the datasheet (about an hour on two cores) and `make plots` draws its plots from them, which needs matplotlib.

`make sim BENCH=acquire CORNER=slow` runs one bench at one corner, and `make signoff` runs every row of signoff/lomrail.toml at every corner. signoff/lomrail_crossings.toml holds the loop rows (UGF flatness and phase margin, nominal and on five mismatch samples) at the two fast and hot crossings that the table's corners leave out: ff devices, bcs passives and 85 C at 3.0 V and at 3.6 V. Both configurations take the cells, the drawn cells' layouts and the loop bench from signoff/common/sampler.toml. `make trim` trims a part at the typical corner (`CORNER=fast` for another) through `signoff sim` and prints the codes and the offsets. `bash .ci/run` does what CI does: it installs make if it is missing and its Python packages (numpy, scipy, pytest, klayout) into a virtual environment in build/ci-venv, builds everything, runs the tests and `signoff run` on every configuration in signoff/, prints signoff/pending, and prints the CPU time of each step against a budget of 120 core-minutes.

## Trim

The trim is the production procedure and the same code trims every part before the wake, thd and full benches. At the corner's supply and 27 C it reads the offset (vhold - vin at DC, tracking) and sets the P code at vin = 0.1 V, then the N code at vin = vdd - 0.1 V with the P code kept. Each search reads code 0 and then the code that the typical step predicts (1.14 mV a code for P, 0.67 mV for N), then steps by secant (or bisection when the secant stalls) until two neighbouring codes bracket zero, and keeps the better one. The offset is close to linear in the code, so a search takes 3 or 4 operating points, most often 3. With the codes kept, the offset is then read at -40, 27 and 85 C, at 0.1 V, vdd/2 and vdd - 0.1 V, and at supplies of 3.0 V, the corner's own and 3.6 V, because a shipped part keeps one code over its battery range. These readings come from one DC sweep per temperature that walks the supply and the input together. The first readings at 0.1 V and vdd - 0.1 V come from one DC sweep between them, a single full operating point; every later reading, sweep and walk that starts at a supply and input already read runs in an ngspice session whose deck seeds it with that reading's node voltages, the trim DACs' logic nodes set for its own codes, so a trim takes one full operating point and about ten seeded ones. A part is trimmed once a run: the first of the trim, wake, thd and full benches to need a part's codes leaves them beside the run folders (spec/trim_codes, keyed by the part's models, mismatch draw, supply and netlists), and the others read them. `offset_max_mv` is the worst of these readings. `offset_sweep_max_mv` is the trimmed offset swept from 0.1 V to vdd - 0.1 V in 0.1 V steps at 27 C.

## Benches

The benches are plain ngspice decks in benches/ except trim, thd, full and wake, which are Python command benches in lomrail/ because they trim the part first, loop, also a command bench because it starts its operating points from the node voltages of a DC sweep, and model, logic and flow (see the sections below). Every bench drives the sampler through benches/fixtures/sampler.spice: the signal through 1 kohm with 1 ns edges, sample and pd from vddd through 100 ohm with 0.2 ns edges, 10 uA from a PMOS mirror, and a clocked transistor comparator input on vhold. The benches of signoff/lomrail.toml simulate lomrail_input and lomrail_fold from their extracted layouts and the other blocks from their schematics.

| bench | figure | what it does |
|---|---|---|
| acquire | held_error_mv, settle_error_mv | six 2.4 V steps (bottom, middle, top of the range, both directions), each a 127 ns transient from the operating point at its first level; hold 100 ns after the step begins and the comparator clocked 1 ns after the hold command; the held value 20 ns later, and the tracked value at the hold command, against the switch-closed operating point at the step's final input |
| loop | ugf_dev_pct, pm_min_deg | loop gain by voltage and current injection in the feedback wire from 1 MHz to 300 MHz, common mode 0.1 V to exactly vdd - 0.1 V in 50 mV steps, switch closed, and vds - vdsat of both output devices; one DC sweep over the common modes, made once a run for all parts at the corner (spec/loop_sweeps), gives the node voltages that start the operating points of each group of common modes within 0.6 V as nodesets, released once they have converged |
| wake | wake_time_ns, first_hold_error_mv | trim, then releases of pd onto 0.1 V and vdd - 0.1 V after 0.3 us of power-down, the hold node starting at the other end, with sample rising as pd falls: once tracked for 1.2 us, and once held WAKE cycles after the release, the comparator clocked 5 ns after the hold command, and read 20 ns later, each against the operating point at the final input with the codes kept; the nominal part also with both DACs at +31 and at -31 |
| power | power_mw | mean power of vdd, vddd and the bias mirror over eight whole 5 MS/s periods |
| pdcurrent | pd_current_ua | supply current in power-down |
| trim | offset_max_mv | the production trim, then the offset checks |
| thd | thd_dbc | trim, then a 2.6 Vpp 100 kHz sine tracked for one whole period after 1 us |
| full | held_error_max_mv | trim, then 14 samples at 5 MS/s over a staircase from 0.1 V to vdd - 0.1 V, with two 2.4 V input moves during hold; the comparator clocked 0.4 ns after each hold command, and each held value read 98 ns after it against its input |
| trim_dac | compliance_pct | the DAC's step, compliance and monotonicity |
| model | acq_error_pct, sfdr_db | block runs at the corner, the model's fit, the model against the transistors on four 2.4 V steps, and two 4096-sample records |
| logic | failures, reset_unknown_outputs | the sequencer with the model in Icarus, and its reset test (no corners) |
| flow | router_violations, setup_slack_ns, hold_slack_ns | the sequencer through the stock OpenROAD flow (no corners) |

Design benches that no row names are run by make targets through benches/design.toml: `make design-input` (shift, summed gm, vbsw minus the P half point and the N tail's vds - vdsat, at the four corners, with the separation also at 3.0 and 3.6 V), `make design-pedestal` (pedestal against level with the real control and with 0.2 and 1 ns gate edges), `make design-switch` (switch resistance), `make thd-untrimmed` (THD of an untrimmed part) and `make stress` (worst gate and drain voltages of every device over the wake run and the six acquire steps at fast). `make crossings` runs each block's shortest bench at the crossings of the specified ranges through benches/crossings.toml. `make design-dac` runs the trim DAC bench.

## Model

model/lomrail_model.sv is a real-number SystemVerilog model of the whole macro, pin for pin with lomrail (vin and vhold as real, sample, pd and the two six-bit trim codes as logic, and vdd, vss, vddd and ibias as real). It runs in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing`), and steps its state every 0.05 ns by default (the STEP_NS parameter). Its parameters are read at time zero from the file that the plusarg `+lomrail_params=FILE` names, by default model/lomrail_typical.params. That file is generated by `make model-params`, which runs the model bench at typical and copies its fitted set, and it says so in its first line.

The model follows the circuit's equations:

| part | equation | parameters, and the run that gives them |
|---|---|---|
| input stage | each pair's offset is weighted by its share of the summed gm: vos = (gm_p (vos_p + code_p lsb_p) + gm_n (vos_n + code_n lsb_n)) / (gm_n + gm_p) | gm_n and gm_p against common mode from the input stage alone (with the bias generator, fold and class-AB stacks as load); vos and lsb from tracked DC offsets at codes 0 and 8 |
| loop | UGF = ugf_mid (gm / gm_mid) out_share, so the output stage's share near the rails comes in as its own table; the input pairs see the output through a second pole of pole_scale tan(90 deg - PM) / (2 pi UGF) | UGF and phase margin from the loop gain (voltage and current injection, as in the loop bench) at seven common modes, interpolated onto the table's thirteen; pole_scale fitted from the buffer steps |
| slewing | the stage current is error / tau_1, clipped to the slew rate of the direction at the output's level; the rate is higher where both pairs drive | rate_up and rate_down against output level, medians of the rail-to-rail and mid-range buffer steps away from their first 0.5 V and last 0.4 V |
| tail | when slewing ends a disturbance of tail_up or tail_down is left, decays with its own time constant and reaches the output through the loop | sizes and time constants fitted, with pole_scale, to the settling of the same four buffer steps |
| switch | vhold follows the buffer through switch_ns while tracking; opening the switch adds the pedestal at the held level | switch_ns from the hold node's lag while slewing; pedestal from holds at 0.1 V, vdd/2 and vdd - 0.1 V |
| wake | after pd is released the slew rate ramps up from zero after wake_delay_ns over wake_ramp_ns | fitted to a release after the input moved from vdd - 0.1 V to 0.1 V during power-down, with both DACs at -31, the slowest release onto 0.1 V |
| rails | the buffer output stays rail_clip inside each rail | lowest output seen in the falling buffer step |

The model bench (`make model CORNER=slow`, or the model row of `signoff run`) makes all of these runs at its corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the parameters, and then runs the same 2.4 V steps on the model and on the transistors: up and down in the bottom window (0.1 V to 2.5 V) and in the top window (vdd - 2.5 V to vdd - 0.1 V). The acquisition time is the time from the step's start until vhold stays within 4.8 mV of its final value. `acq_error_pct` is the largest difference between the model's and the transistors' acquisition times, as a share of the transistors'. The bench then trims the model's own offsets and records 4096 held samples at 5 MS/s of a 2.6 Vpp sine on bins 83 (101.3 kHz) and 1951 (2.38 MHz), and `sfdr_db` is the lower of the two SFDR figures. The model's runs use one Verilator build of the driver (model/lomrail_model_drive.sv) for each time step, shared by the corners of a sign-off run; it gives the same waveforms as Icarus, which the tests check on a step and a sine record. Stimuli that move pd or sample (the wake fit) run in Icarus, since around those edges the two simulators order the model's event blocks and its time step differently.

In run Y the worst step is the top-window rise at fast, where the model reads 69.3 ns against the transistors' 64.8 ns (+6.9%). The fit of the tail and the second pole ends in one of several nearby minima, so this figure moves by a few percent with small changes in the block runs; the design notes give an example.

## Sequencer

lomrail_seq (rtl/lomrail_seq.sv) drives sample and pd from the converter's 20 MHz clock. It is synthesised on sg13g2_stdcell and runs from vddd. In continuous mode the buffer stays powered and tracks between conversions. In duty-cycled mode it is powered down after each conversion and woken for the next.

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | requests a conversion, read only when idle (held high, it gives back-to-back conversions) |
| done | in | the converter has finished with the held value, read only in hold |
| duty | in | 1 for duty-cycled mode and 0 for continuous, read with start when idle |
| sample | out | to the sampler's sample pin, 1 tracks and 0 holds |
| pd | out | to the sampler's pd pin, 1 powers down |
| ready | out | the held value is valid, from the hold edge until done is taken |

| state | sample | pd | ready | next |
|---|---|---|---|---|
| idle | 1 in continuous mode, 0 in duty-cycled mode and after reset | 0 in continuous mode, 1 in duty-cycled mode and after reset | 0 | wake on start, with duty read as the mode of this conversion |
| wake | 1 | 0 | 0 | hold after WAKE cycles if pd was asserted on entry, otherwise after TRACK cycles |
| hold | 0 | 0 | 1 | idle on done, with pd asserted in duty-cycled mode and tracking resumed in continuous mode |

Both modes pass through the one wake state, and pd is released only on entry to it. Its length follows pd, not the mode, so a continuous request after reset or after a duty-cycled conversion gets the full wake. pd is asserted again only on the edge that takes done, so no power-down edge falls in a conversion. Reset leaves the sequencer idle with pd asserted and sample low, even before the first clock edge.

WAKE is 8 cycles (400 ns). The wake bench measures the wake on trimmed parts and, on the nominal part, with both trim DACs at +31 and at -31. The worst wake time in the results table is 206 ns at slow, the trimmed mismatch samples at typical lie from 184 to 192 ns, and the crossings fast_hot_low, slow_bcs and fast_wcs of benches/crossings.toml gave 172 to 200 ns on trimmed parts (`signoff sim benches/crossings.toml wake` on the circuit of febc947, before the input stage's change in b7a9da0; not run again since). 400 ns is about twice the worst figure, and it is 40% of the 1000 ns that the specification allows for the wake. The input may step when pd is released, and the sample is then held 400 ns later. The wake bench holds at exactly that point, and the first held value lies within 1.49 mV of its settled value (the first_hold rows).

TRACK is 2 cycles (100 ns). This is the shortest track that meets the held-value figure, because the acquire bench holds exactly 100 ns after a 2.4 V step begins. In continuous mode the track also includes the idle cycle after done, so with start held high and done returned in the first hold cycle a conversion takes 4 cycles (5 MS/s), with 150 ns of track and 50 ns of hold.

`make logic` runs the logic bench through signoff. tb/lomrail_seq_tb.sv puts lomrail_seq around the real-number model in Icarus, with the model's typical parameters and trim codes. It starts after reset, samples continuously with start held high, changes from continuous to duty-cycled mode and back, toggles duty and start during wake and hold, and returns done early and late. Every hold edge is checked against the last pd release (at least WAKE cycles) and the last rise of sample (at least TRACK cycles), every wake against the length that pd on entry calls for, and every held value, 20 ns after the hold edge, against its input (within 4.8 mV). The bench prints `failures = N`. tb/lomrail_seq_reset_tb.sv resets lomrail_seq with start, done and duty unknown, releases it with only start driven, and prints `reset_unknown_outputs = N`. tests/faults/wake_from_duty.patch chooses the wake length from duty instead of pd, which the logic_bench row catches.

`make flow` runs flow/run.sh through signoff, which takes lomrail_seq through the stock OpenROAD flow of the ihp-sg13g2 platform in the run's folder (build/flow when the script is run by hand). It repairs at the slow and fast Liberty corners with a 0.1 ns hold margin, and flow/lomrail_seq.sdc sets the 50 ns clock, 20 ns input and output budgets for the converter's logic on the same clock and a 5% derate. flow/report.tcl then times the routed design with its extracted parasitics at both corners and prints `router_violations`, `setup_slack_ns` and `hold_slack_ns`, the worst over the two corners.

## Drawn cells

lomrail_input and lomrail_fold are drawn by layout/lomrail_input.tcl and layout/lomrail_fold.tcl, each one Magic script that places the kit's devices and wires them at hand-chosen coordinates. `make layout` builds build/layout/CELL.gds, and `make layout-plot` renders doc/CELL_layout.png with layout/plot.py. Each matched group is a common-centroid row with dummies at both ends: the N pair with its tail switches in one array, the P pair, the followers, the shift sources with the follower sources, the shift resistors interdigitated, the fold's top sources and bottom mirror with their resistors. The two shift bypass capacitors and the two follower-source clamps are placed mirror-symmetric, and the clamps' replica column sits beside the N pair. The datasheet in doc/ gives every figure that a user of the macro needs, with its plots and the area of each block.

![lomrail_input](doc/lomrail_input_layout.png) ![lomrail_fold](doc/lomrail_fold_layout.png)

Each drawn cell has its own configuration of kind analog, signoff/lomrail_input.toml and signoff/lomrail_fold.toml, with the four corners of the specification and one row of its own on the block alone:

| configuration | row | limit | bench |
|---|---|---|---|
| lomrail_input | gm_spread | at most 20% | summed small-signal transconductance of the stage into the fold nodes, 0.1 V to vdd - 0.1 V, against its mid-supply value, with the chip's bias generator and the fold as load |
| lomrail_fold | fold_balance | at most 2% | difference of the two output-branch currents, at mid and low common mode |

signoff checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and simulates the extracted netlists. `make rules` runs layout/rules.py, the project's own check of two of the kit's rules on every drawn cell: every part of an N+ area outside an n-well lies within 20 um of a substrate tie (LU.b), and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. Two planted faults guard these cells: tests/faults/lub_tie_left_out.patch leaves out the fold's substrate ties beside the NMOS rows, which `make rules` catches, and tests/faults/replica_half_pair.patch sizes the switch-point replica's pair device for one pair half, which the gm_spread row catches.

## Files

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols, all drawn by hand, and lomrail_trim_dac_bit, one magnitude bit of the trim DAC |
| spice | upper levels: lomrail_buffer and the top lomrail |
| layout | Magic scripts of the two drawn cells, the rule script and the plot script |
| benches | decks, fixtures, the design-bench, datasheet and crossing configurations |
| lomrail | Python package: measurements, trim, command benches, the model's block runs and fit, the stress scan, the area estimate and the datasheet plots |
| signoff | configurations, the locked limits and the pending list |
| tests | pytest suite, its cases and the planted faults |
| doc | datasheet, design review table, design notes, and the datasheet's plots (made by `make plots` and `make layout-plot`) |
| model | the real-number model, its driver for the model bench, and the typical parameter set that `make model-params` generates |
| rtl, tb | the sequencer lomrail_seq, its logic bench, its reset test and tb/run.sh |
| flow | the stock OpenROAD flow script for lomrail_seq, its constraints and its figure script |

The Makefile netlists every leaf from its schematic with xschem into build/xschem and builds the layouts into build/layout. Neither is committed. lomrail_trim_dac places five copies of its bit slice as one vectored instance, and xschem writes the slice's subcircuit into build/xschem/lomrail_trim_dac.spice, so the slice is not a leaf of its own.
