Design review
=============

The plan of the modulator was reviewed by reading, before any circuit existed, against the
specification and its locked limits. Each finding below gives the case that failed, the fix that
went into the plan or the circuit, and the run that now covers it. The second table holds the cases
of a later reading of the plan.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The off pair's Miller capacitor stays on the shared first-stage output, whose far plate sits
       at VDDA. The first-stage node grows from about 50 fF to 0.3 pF or more and the phase margin
       falls to 20 to 43 degrees.
     - high
     - Each Miller branch runs through its nulling device (MZA, MZB), which is also the series
       switch. It opens with the early phase and closes one delay cell after its pair is on. The off
       pair's driver gates are held at VSS (MHA, MHB).
     - ``phase_margin_a`` and ``phase_margin_b`` with the other pair in its off state. The planted
       fault is now ``miller_phases_swapped`` (see L6).
   * - R2
     - DAC 2 followed the comparator directly, so a changed decision moved charge into integrator 2
       while C_DAC2 was still on its summing node.
     - high
     - DAC 1, DAC 2 and DOUT all take y_d. y_d is loaded when phase 2 ends (integrator 2 isolated)
       and the DAC 2 selects fall with the summing switches.
     - ``dc_sweep`` prints ``v2_step_mv``, the largest step of v2 around each decision.
       ``model_agreement`` compares the sinc2 mean of the model with the transistors at every
       corner.
   * - R3
     - A 100 ns delay chain kept pair B on after the strobe and cost about 0.33 uW.
     - high
     - The comparator's own completion signal ends phase 2. The phase generator holds one delay cell
       per phase edge.
     - ``running_power``, and the CPU seconds per cycle in the README.
   * - R4
     - A CM reference preset once and held on a capacitor drifts by leakage over a long run.
     - high
     - Each CMFB is refreshed from vbp2 in every off phase of its pair. Its level capacitor is driven
       between VSS and VDDA, so no node holds its charge alone.
     - ``conversion`` at ff_1p32V_70C, and ``make long-run`` (2000 cycles at both fast corners,
       recorded in ``doc/long_run.rst``).
   * - R5
     - Sense capacitors that move the control node by k below one leave the output common mode far
       from VDDA/2.
     - medium
     - The level capacitor sets the shift by charge balance (VDDA times C_R over the sense
       capacitance), so k enters only through the small gap between the load gate voltage and vbp2.
       The loads are five copies of the vbp2 replica unit.
     - ``settling`` prints ``cm_end_a_mv`` and ``cm_end_b_mv`` at every corner.
   * - R6
     - One clock alignment cannot be worst for all four wake-up rows.
     - medium
     - The wake-up bench runs the modulator twice, released 0.5 us after and 0.5 us before a rising
       edge; the first run ends once RDY has risen, the second 40 cycles later.
     - ``wakeup_time``, ``wakeup_bias``, ``wakeup_cm_a`` and ``wakeup_cm_b``, and ``logic_bench``,
       which checks that RDY rises on exactly the third rising CLK edge after the release.
   * - R7
     - The plan had no CPU budget for the whole-circuit decks.
     - medium
     - The netlist saves only measured nodes and each bench sets its own ``minutes``.
     - CPU seconds per cycle in the README. The 10-minute line is not met yet and stands in
       ``signoff/pending``.
   * - R8
     - The noise budget missed the quantization noise of the loop.
     - medium
     - The numpy model of the ideal loop gives the quantization floor (peak SQNR 70.9 dB at
       -4.5 dBFS), below the plan's estimate, so the budget for circuit noise is tighter than planned.
     - ``tests/test_loop.py`` holds the ideal loop against second-order theory at OSR 64.
       ``peak_sndr`` and ``peak_sndr_stretch`` from the real-number model, which prints its noise
       and leak terms (see the note on the noise budget).
   * - R9
     - Loop benches without DC paths saturate at their operating point.
     - medium
     - Each summing node has a 1 kH plus 1 MOhm path with the VDDA/2 level shift, and each control
       node 1 GOhm. A plain resistor was not enough (see the note on gate leakage).
     - ``loop_gain`` and ``cm_loop`` print the operating point and report zero margin when it lies
       outside the swing.

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A close decision lets both latch outputs fall together, a NAND reads that as done, and DAC 1
       gets a different bit from DAC 2 and DOUT, so its error is not noise-shaped.
     - high
     - DAC 1, DAC 2 and DOUT all take y_d, loaded once integrator 2 is isolated and before phase 1
       closes. In the comparator, done rises only when a detector sees one latch output a threshold
       above the other and y has switched.
     - ``decision_time`` and ``decision_order`` of the project's configuration (y correct for
       +1 and -1 mV whenever done rises).

.. list-table:: Findings of the review of the first circuit
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The reset never sets the common-mode charge of C_I1 and C_I2, and C_DC2 makes an uncancelled
       step in the first phase 2 after power-down. The summing nodes sit near -158 mV in the first
       cycle after RDY at typical, so the off summing switches get gate drive.
     - high
     - In power-down and in each off phase of the reset, the summing-side plates of each C_I are
       tied to a level just above VDDA/2 from a divider in the bias block that runs only until RDY,
       so each C_I holds its zero-signal charge. The charge packets of both integrators, C_DC2's
       included, are gated off until RDY (see the note on the summing nodes after the reset).
     - The project rows ``summing_floor`` (``settling``) and ``summing_floor_conversion``
       (``dc_sweep``) at every corner.
   * - L2
     - The settling creep is leakage of the off summing switches of the other integrator into the
       active summing node, about 3 nA per switch at ff_1p32V_70C once its source sits below VSS.
     - high
     - L1, and each summing switch of a C_I is a T-switch whose midpoint is tied to VSS while it is
       open, so the held plate leaks into VSS and not into the active summing node. The input pair's
       gate current was measured at 22 pA (typical) and 82 pA (ff_1p32V_70C) and the note on gate
       leakage corrected.
     - ``settling_a``, ``settling_b`` and their mismatch rows, and ``conversion`` at
       ff_1p32V_70C.
   * - L3
     - At pair A's first turn-on after power-down the CMFB level drive lifts its control node above
       VDDA while the outputs are still at VDDA, so the refresh device conducts backwards.
     - high
     - The level drive takes its pull-up current through one load unit, so it ramps while the
       drivers pull the outputs down and the control node stays more than 0.1 V below VDDA.
     - ``wakeup_cm_a`` at every corner, and the project row ``cmfb_headroom`` (every control node in
       both runs of the wake-up bench).
   * - L4
     - ``wakeup_bias`` samples the bias monitor inside the kick of a clock edge, and its reference is
       not shown to be final.
     - medium
     - vbp1 has 0.25 pF to VDDA, the bench samples 5 ns before the rising edge at ready and 20
       cycles later, and it prints the drift between 20 and 40 cycles after ready.
     - ``wakeup_bias`` at every corner and the project row ``bias_reference_final`` (at most
       0.2 %).
   * - L5
     - The cross-coupled first-stage load at 0.9 of its diode makes about one mismatch sample in ten
       bistable.
     - medium
     - The kit's mismatch gave no bistable sample in 200 at ss_1p08V_0C even with the first sizes
       (loop gain of the cross-coupled pair at most 0.91). The loads were enlarged to 1.2/4 and
       1.08/4 um at the same ratio for more margin (at most 0.90, 5.2 sigma from 1), and
       ``make first-stage-mismatch`` records the run in the documentation.
     - ``phase_margin_a_mismatch``, ``settling_a_mismatch``, ``offset``, and the first-stage
       mismatch run outside CI.
   * - L6
     - The Miller capacitors were cut so that the planted R1 fault would fail a row, and pair A's
       margin at ff_1p32V_70C fell to 59 degrees with most of the first-stage wire budget missing.
     - high
     - Pair A's Miller capacitor is 0.375 pF again with 16 um nulling devices, checked with the whole
       80 fF wire budget on the schematic and then on the extracted core. The planted fault is now
       the Miller switch phases of the two pairs exchanged. The R1 case costs about 5 degrees and
       no longer fails a row, which the note on the Miller fault records.
     - ``phase_margin_a`` and ``phase_margin_b`` at every corner with pair B in its real off
       state, and the fault ``miller_phases_swapped``.
   * - L7
     - Whole-circuit transients stopped with 'timestep too small' at a rising clock edge, about
       once a millisecond, and the bench runner's retries hid it.
     - high
     - Every clock and power-down edge is a PWL with a point every 0.1 ns, and the clock is written
       out in full because the repeating PWL stopped at its period boundary. The wrdata reader
       accepts equal times, and the runner runs each deck once (see the note on transient time
       steps).
     - ``conversion_tt`` and ``conversion`` on the single run of each deck.
   * - L8
     - ``make demo`` and ``make check`` did not install the Python packages, the fault patch failed
       ``git apply --check``, and merge leftovers of the opamp schematic were committed.
     - low
     - Both targets install ``requirements.txt``, the patch carries context and applies with git and
       with patch, and the leftovers are gone.
     - A clean clone with an empty HOME runs ``.ci/run``, which calls ``make check``.

.. list-table:: Findings of the review of the drawn core, the model and the logic
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or why there is none yet
     - Covered by
   * - V1
     - The kit's antenna deck flags 12 minimum gates on the enable tracks of the drawn core (Ant.b,
       ratios 207 to 352 against 200).
     - high
     - One p+ antenna diode of the kit on each enable track in the core's N-well row. N-diodes
       in the other rows are not needed, and their kit model stalled the whole-circuit transients
       (see the note on the antenna diodes).
     - ``make antenna`` in ``make check`` (the kit's deck, one thread, on every drawn block; fails
       on any item or a missing report); ``tests/test_antenna_report.py``.
   * - V2
     - The model's noise, offset and settling paths had no test.
     - high
     - Known-answer cases for the injected noise (within 15 % of its in-band share), the first
       decision after RDY for an offset of +1 and -1 mV, and a settling residual of 0.01.
     - ``tests/test_model.py``.
   * - V3
     - The offset, loop-gain and common-mode benches kept operating points from ngspice's transient
       fallback (seeds 20 and 21).
     - medium
     - The bench runner fails any run that used the fallback. The DC benches set gmin to 1e-15 and,
       where the fallback is still needed, or no operating point is found, start again from the end
       of a settling transient. Over 30 samples at typical the offset spans -6.16 to +5.98 mV as
       mean less and plus 3 sigma (clean-clone sign-off of b961ec7). The model's gain and noise
       deck runs each pair in a deck of its own (see the note on its operating point).
     - ``offset``, ``loop_gain`` and ``cm_loop``; ``tests/test_compose.py``.
   * - V4
     - power_down started with PD already high; entered from conversion the current was about
       50 nA, most of it drain leakage of the four off output drivers of opamp_core.
     - medium
     - The bench enters power-down from phase 1 and from phase 2 and takes the worse. Each output
       pair's drivers now stand on an NMOS footer (2 um by 0.13 um) gated by the pair's enable,
       so in power-down the drivers' common source rises until they leak no more than the footer:
       13.71 nA on VDDA at ff_1p32V_70C against the project's 40 nA (extracted core). The notes on
       the footers and on the power-down current give each block's share, the logic's included.
     - ``pd_current``, ``pd_entries`` and ``pd_current_margin`` (40 nA).
   * - V5
     - Floating Miller plates fall below VSS when their switch opens, -0.36 V in overload.
     - medium
     - Each Miller plate carries a half-size dummy capacitor switched by the pair's off enable, so
       the plate's charge is shared when its nulling device opens. In overload at ff_1p32V_70C the
       lowest plate is -164 mV, the lowest first-stage output -180 mV and the lowest summing node
       -191 mV, and the bits track again 10 cycles after the step (extracted core, ``make
       overload`` on 0ab1b72). settling prints ``v_sum_inphase_min_mv``.
     - ``make overload`` (``doc/overload.rst``), outside CI; ``summing_floor`` and
       ``summing_floor_conversion`` in the sign-off.
   * - V6
     - Nothing checked the matching of the drawn core, and the planted layout fault was a size error.
     - medium
     - The first-stage and output loads, the input pair, the Miller arrays and the CMFB capacitors
       are drawn in common centroid. A centroid bench reads the instance positions of the drawn core,
       checks them against the extracted netlist and prints the centroid offset of each matched
       group, all 0 um now. An input pair drawn AABB is planted against those rows (7.4 um), and
       the uncrossed input pair stays as an LVS fault.
     - Nine centroid rows of ``signoff/opamp_core.toml`` and the fault ``input_pair_aabb``;
       ``tests/test_centroid.py``.
   * - V7
     - The first-stage outputs and the Miller plates see one-sided coupling in the drawn core.
     - medium
     - o1p and o1n run as shielded twin tracks, and the Miller arrays of each pair lie side by side
       with the same neighbours. On the extracted netlist every non-supply net couples to the two
       halves within 0.114 fF (first stage), 0.133 fF (plates of pair A) and 0.103 fF (plates of
       pair B), against 0.2 fF (b961ec7, with the footers).
     - The coupling rows of ``signoff/opamp_core.toml``; ``tests/test_coupling.py``.
   * - V8
     - The model's block decks did not draw the mismatch of the die of the whole circuit.
     - medium
     - Every block deck of the model instantiates the blocks in the order of the modulator first and
       the bench cells after them; dc_sweep's buffers follow the device under test.
     - ``tests/test_die_order.py`` (sample 15, ngspice's expanded listing).
   * - V9
     - The peak SNDR was the largest of single noisy records.
     - medium
     - The in-band noise of four seeds is averaged at each amplitude and the spread printed. The
       first-stage load fault is caught at three of four corners: 65.75 dB at typical, 65.53 dB at
       ss_1p08V_0C and 64.83 dB at ss_1p08V_70C against 66 dB (b961ec7).
     - ``peak_sndr`` and the fault ``first_stage_load_uncrossed``.
   * - V10
     - The model settled each phase from the previous output instead of the zero it starts from.
     - low
     - Each phase settles from zero.
     - The settling case of V2.
   * - V11
     - cm_loop reads the opamp and CMFB schematics.
     - low
     - It stays on the schematics, because the drawn core joins each CMFB output to its load gates
       and leaves no net to break the loop on. The bench and the README say so.
     - ``cm_loop`` at every corner.
   * - V12
     - The leaf schematics are grids of labelled devices.
     - medium
     - Taken with the drawing of the integrators and the comparator, which redraws the schematics.
     - Open.
   * - V13
     - The sign-off used 363 CPU-minutes and .ci/run 59 to 71 minutes on 8 cores.
     - high
     - The model agreement comes from the dc_sweep run, the long decks take 0.2 ns clock points and
       a 1 us maximum step, the wake-up runs one short and one long deck, the model's block decks
       drop the idle logic, and its sweep refines a 2 dB grid. ``make cpu`` sums the CPU of every
       simulation from the runs' logs. The outputs drive a capacitive load, and the sequencer's
       clock-gate cell, which cost more CPU than the clock that it stopped, is gone. On a clean
       clone of 47f3338 the sum was 172.1 CPU-minutes, but a CI run of the same circuit summed to
       180.1 and failed. The clock's falling edge now takes 0.4 ns and the wake-up ramp a point
       every 200 ns; the sum was 168.3 CPU-minutes on one day and 210.4 on a day when the machine
       ran 25 to 35 % slower (e895cd4). The dc_sweep decks then took the trapezoidal rule, with
       29 % fewer time points, the same error and model gap at three corners and no hang at
       ss_1p08V_0C; on a clean clone of 679f806 the sum was 136.4 CPU-minutes and .ci/run took
       20.5 minutes, and with the same decks on 6dd4ec7 one day later 152.9 and 25.4 minutes.
       The wake-up decks keep gear, since trap rings the bias monitor's current.
       Three settings stay out because of the deck at ss_1p08V_0C: a 0.4 ns rising edge let a
       decision hang until the end of the deck, trtol 2 let one hang for three cycles, and 0.4 ns
       edge points stopped it on a step that no Newton iteration recovered; trap stopped it too
       on the circuit with 2 ns falling edges (see the notes on the simulation cost and on the
       decision that hangs in the long decks).
     - ``make cpu`` in ``.ci/run``, failing above 180 CPU-minutes; the 10-minute line for one
       long deck, ``cpu_budget``, is pending.
   * - V14
     - The model was held against the transistors only on a DC mean.
     - medium
     - ``make sine-run`` runs the whole circuit on a -4.5 dBFS sine for 2048 cycles at typical and
       the model on the same input, length and estimator. The first two runs (0270d3f, 0ab1b72) had
       no noise in the transient and 10 noisy model seeds, and missed the project's line of 2 seed
       spreads (3.24 and 2.67 spreads; 74.57 dB against 69.90 dB on 0ab1b72). The third (3435d3a)
       adds the model's per-cycle input noise of integrator 1, from the block benches of the same
       run, to the transistors' input, so both carry the same noise: 67.37 dB against 69.90 dB
       (1.75 dB spread), 1.44 spreads apart, met. The fourth, on 0765b7d with the circuit of the
       last sign-off, gave 70.36 dB against the same 69.90 dB, 0.27 spreads apart, met. Carried
       into the model, the fitted leaks and previous-bit terms move its SNDR on 65536-cycle
       records by -0.08 dB on 0765b7d (68.51 to 68.42 dB; -0.21 dB on 3435d3a), less than the
       spread of its seeds, so the model keeps its own leaks.
     - ``doc/sine_run.rst``, row ``sine_run_agreement`` of ``benches/model/sine_run.toml``.