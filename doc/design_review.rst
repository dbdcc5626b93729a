Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below was shown by a concrete case. The table gives the fix that the design carries and the test or run that covers it. Where that part is not built yet, the key of its row in ``signoff/pending`` is named instead.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two cascaded PMOS followers on each P input shift by at least 1.56 V at slow_cold, so the P pair is off above 0.5 V while the N pair starts at 0.77 V, and the summed gm drops to zero in between.
     - serious
     - One PMOS follower in its own well per P input, with a bypassed 15 kohm resistor whose current comes from a replica stack in lomrail_bias, so the shift follows vdd and both thresholds. A tail switch holds the N pair off below vbsw, which sets where the N pair turns on, and vbsw comes from a replica of one P-path half (R15).
     - ``make design-input`` (benches/input_gm.sp: shift and summed gm from 0 to 3.6 V, shift against vdd from 3.0 to 3.6 V) at each corner; ``loop.ugf_dev_pct``.
   * - R2
     - With pair overdrives of 0.2 to 0.25 V the slew rate at a 25 MHz UGF is about 35 V/us, so a 2.4 V step takes 70 of the 100 ns.
     - serious
     - The slew rate is set by the 40 uA tails into the two 0.43 pF compensation capacitors (about 45 V/us), and the hold capacitor sits behind the switch, outside the loop.
     - ``acquire.held_error_mv`` and the project's row ``settle_error`` (``acquire.settle_error_mv``, at most 2.8 mV) at every corner, both directions, all three windows.
   * - R3
     - A trim current that follows a tail replica corrects a quarter of the offset in the overlap region at vdd/2, leaving about 4.2 mV (3 sigma).
     - serious
     - Each DAC drives its signed current through a resistor in series with its own pair's inverting-side gate (10 kohm for the N pair, the 15 kohm shift resistor for the P pair).
     - The trim bench prints ``offset_sweep_max_mv`` across the whole common-mode range, and ``trim.offset_max_mv`` over 10 samples at typical, slow and fast.
   * - R4
     - An untrimmed part has an 8 mV error step where the sine crosses from the P pair to the N pair, and 23 to 39% of samples miss -60 dBc.
     - serious
     - thd and full are command benches that trim the part first.
     - ``thd.thd_dbc`` on trimmed parts (-63.3 to -66.5 dBc at the corners), ``make thd-untrimmed`` (-57.1 to -62.1 dBc untrimmed at the four corners, so the trim step is needed; the untrimmed mismatch samples were not run), and the THD measurement's tests with planted steps of 2, 5 and 10 mV.
   * - R5
     - Half-size dummies cancel only a 50/50 charge split. With 1 ns edges 3.8 to 5.6 mV remain at slow and fast near the rails.
     - serious
     - Ron x 2 pF at most 1.9 ns, gate edges under 0.2 ns from lomrail_ctrl, dummies turned on 0.2 to 0.4 ns after the main devices are off, and longer dummy gates to take back the measured share of the channel charge.
     - ``acquire.held_error_mv`` in the bottom and top windows, with the real buffer driving the switch. ``make design-pedestal`` (pedestal against level with the real control, 0.2 ns and 1 ns edges) drives the switch from a 200 ohm stand-in for the buffer and now reads 1.0 to 5.3 mV, because the dummies are set for the real buffer. ``acquire.held_error_mv`` runs with lomrail_input and lomrail_fold extracted.
   * - R6
     - At 0.1 V common mode and slow the phase margin lands at 48 to 54 deg once every pole is counted.
     - serious
     - One phase-margin budget at the worst common mode: cascode compensation, 0.43 pF from the output into each of the fold's cascode sources with no nulling resistor, follower and fold poles far above the UGF.
     - ``loop.pm_min_deg`` over 0.1 V to vdd - 0.1 V at every corner and over ten mismatch samples, with lomrail_input and lomrail_fold extracted.
   * - R7
     - With Vdsat of 0.2 to 0.4 V the output devices leave saturation at 0.1 V and vdd - 0.1 V, and UGF drops by 24 to 54%.
     - serious
     - Output devices of 200/0.5 um (PMOS) and 70/0.6 um (NMOS) at 90 uA. They still sit 30 to 60 mV inside triode at the two ends, so the loop was made less sensitive to it: cascode compensation removes the Miller term that the output stage's low gain there would add (see the design notes).
     - The loop bench prints vds - vdsat of both output devices at each common mode; ``loop.ugf_dev_pct``.
   * - R8
     - Across a change between duty-cycled and continuous sampling, pd stays asserted or the hold edge comes 100 ns after release.
     - serious
     - One wake state for both modes, with duty read only when idle.
     - Not built yet (pending ``lomrail_seq``).
   * - R9
     - At fast and 3.6 V the switch NMOS sees 3.5 V gate to source, and drivers and level shifters 3.6 V.
     - moderate
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on every gate that swings rail to rail, and a caveat in the datasheet.
     - ``make stress`` (benches/stress.sp, post lomrail/stress.py): worst abs(Vgs), abs(Vgd), abs(Vds) and abs(Vgb) of every device over the wake run and the six acquire steps at fast. It found four 0.5 um NMOS gates above 3.3 V at power-down edges (the NMOS output device, the class-AB NMOS, the fold's floating NMOS and the fold's NMOS cascodes), which are now 0.6 um long. Edges in lomrail_ctrl still overshoot the rails by up to 0.76 V (pending ``stress_scan``).
   * - R10
     - An error in a fold source appears at the input multiplied by I/gm, 2.7 mV sigma, and sizing the sources for matching slows the wake.
     - moderate
     - Fold sources degenerated with 2.5 kohm (top) and 4 kohm (bottom) kit resistors.
     - Trim codes short of full scale in every sample of the trim bench; ``wake.wake_time_ns``.
   * - R11
     - The trim bench sets its own temperatures, so slow and slow_cold gave the same runs.
     - moderate
     - The offset row runs at typical, slow and fast.
     - The row's corners in the locked limits.
   * - R12
     - The listed power branches added to 1.41 mW and left out the bias stacks, DAC outputs and switching.
     - moderate
     - Budget restated with every branch.
     - ``power.power_mw``.

Second review
-------------

A second reading of the plan gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the TG PMOS well on the buffer side, vin falling from 2.7 V to 0.3 V during hold forward-biases the hold-side diffusion and pulls vhold toward 1 V.
     - serious
     - The PMOS well (and its dummy's) is tied to vdd and the PMOS is sized for the body effect. Shown by simulation before the fix: 1.7 V of droop.
     - The project's row ``held_through_input_move`` (full bench, vin moves by 2.4 V both ways during two holds); benches/pedestal.sp prints the droop of the switch alone.
   * - S2
     - In continuous mode after reset, or after a duty-cycled conversion that ends in power-down, the first sample tracks for 100 ns after pd is released.
     - serious
     - The wake state chooses WAKE cycles whenever pd is asserted on entry, and releases pd only there.
     - ``logic.failures`` (tb/lomrail_seq_tb.sv: start after reset, duty-cycled to continuous and back, every hold edge at least WAKE cycles after a pd release, every held value within 4.8 mV); the planted fault ``wake_from_duty`` chooses the length from duty and is caught by it.
   * - S3
     - A part keeps one trim code over the battery range, while the P-pair shift moves with vdd, so an offset trimmed out at 3.3 V returns at 3.6 V.
     - moderate
     - After the trim, the trim bench keeps the codes and also reads the offset at 3.0 V and 3.6 V.
     - ``trim.offset_max_mv`` includes both supplies.
   * - S4
     - The N-pair DAC sources into a node at vdd - 0.1 V plus the correction, and a strong-inversion source with 0.2 V saturation voltage gives only 69% of its current there.
     - moderate
     - 10 kohm N trim resistor with a 1 pF bypass, so the full scale is 1.9 uA, from weak-inversion sources made 5% wide for the remaining headroom loss.
     - The project's row ``trim_dac_headroom`` (benches/trim_dac.sp, full-code current from vdd/2 to vdd - 0.08 V sourcing, at least 95% at every corner).

Review of the landed design
---------------------------

The landed design was measured at the four corners and read again against the revised plan. Each case below was shown by a run of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Shift sources sized for the supply term of the offset (80/4 um) slowed the shifter's recovery from clipping, and the 2.4 V fall into the bottom window missed by 5.2 mV at slow.
     - serious
     - The shift current was halved by the smaller shift of R16 (24 uA at typical), and the supply term of the offset scales down with it; cascode compensation settles the fall well inside the budget. Each follower source now has a PMOS clamp whose gate comes from a replica of the shift source at its saturation edge, so the shifters no longer clip and keep 98% of the shift current at vdd - 0.1 V (see the design notes).
     - ``acquire.settle_error_mv`` at slow; ``trim.offset_max_mv`` at fast with the codes kept at 3.0 and 3.6 V; the clamp design bench at the four corners.
   * - R14
     - The model's slew-and-tau equations miss the transistors' acquisition time by 22 to 38%.
     - serious
     - UGF per common mode from the loop run and the input stage's gm, slew rates against the output level from two buffer steps, a second pole in the feedback path with its scale fitted, and a fitted tail for each direction (see the design notes for the steps that failed on the way).
     - ``model.acq_error_pct`` at every corner, up and down in the bottom and top windows.
   * - R15
     - A vbsw replica fed from the shift-current reference runs at a fraction of its density at slow_cold, and vbsw lands 111 to 141 mV above the P half point.
     - moderate
     - vbsw from a quarter-scale replica of one P-path half, each element fed from the reference of the device it copies, with the replica pair's drain held by a sink at 0.225 of its tail.
     - ``make design-input`` prints vbsw minus the P half point at the four corners and at 3.0 and 3.6 V; ``loop.ugf_dev_pct``.
   * - R16
     - With the handover near 0.9 V at slow_cold the N tail sits at about 0 V below the switch point.
     - moderate
     - Handover raised to 1.15 V at slow_cold by a smaller shift, N pair and tail switches widened, and the tail mirrored from a wide diode of its own (vbnt).
     - ``make design-input`` prints the N tail's vds - vdsat over the range (+0.116 V at slow_cold).
   * - R17
     - .ci/run took 37 minutes and about 300 core-minutes before the layout and the model were added.
     - moderate
     - Settled values from the switch-closed operating point at each step's final input, one ngspice process per trim, shorter wake and power transients, and .ci/run measures the CPU time of every step against a budget of 120 core-minutes.
     - The CPU and wall time that .ci/run prints, recorded in the README.
   * - R18
     - Trim DAC gate lines restart from the rails at 2 uA; at code -31 vhold is still outside 4.8 mV 1.2 us after a release.
     - serious
     - Follower-driven gate lines, fully on in power-down.
     - ``wake`` and ``first_hold`` rows, trimmed and at +31 and -31.
   * - R19
     - At ff, 85 C a mismatch sample reaches 22.3% UGF spread (3.6 V); the phase margin falls to 55.6 deg (3.0 V).
     - moderate
     - 0.7 pF P-shift bypass, P pair 36 um, switch-point sink 0.225.
     - ``signoff/lomrail_crossings.toml``: loop rows, 50 mV steps, five samples.
   * - R20
     - The held-value rows named neither their reference (settled tracked value, not input) nor the comparator's clock (1 ns after the hold command, before the switch opens).
     - moderate
     - Rows and bench table name both.
     - README, Results; datasheet, Specification.
   * - R21
     - At ff and 85 C the fold's top cascodes leave saturation with the output low; the trimmed offset reached 4.12 mV (sample 21, 3.0 V).
     - moderate
     - Top degeneration 2.5 kohm, vbpc diode 1.5 um.
     - ``offset_fast_samples``: 24 samples at fast.
