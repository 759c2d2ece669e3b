Design review
=============

The findings below come from three readings against the specification: the design review of
the plan and a later list of cases, both by hand calculation without simulation, and a review of
the first landed design that ran cases its benches did not hold. Each was then taken into the
circuit, the logic or a bench, or, for a part not built yet, into its row of the pending list.
The last column names the run that covers it and the figure that run gave, at tt unless another
corner is named. Those figures come from the CI run of 23 December 2026 on commit 6eeff7f, with
the preamplifier and the latch simulated from their extracted layouts, unless the row says
otherwise; the crossing runs are on the page "Crossing corners".

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by (figure at tt)
   * - Input transmission gates with bodies at the rails do not conduct at ss, -40 C, 1.71 V and
       vcm 1.0 V (634 kohm), so the preamplifier gates follow the pins with a 70 ns time constant
     - critical
     - Every switch of the input short has its bodies tied to its pin-side terminal: the PMOS in
       n-wells tied to the pins, the NMOS in isolated p-wells over a deep n-well tied to ``vdd``.
       The series gates are 96/0.15 um pairs.
     - ``decide`` and ``function`` at ss_cold with vcm 1.0 V, ``decide`` at tt with vcm 1.0 and
       1.2 V (0 errors, latest valid 0.451 ns). The crossing runs of ``decide`` gave 0 errors.
   * - A clock gate hides a second rising ``enable``, or an ``enable`` held high recalibrates
       every 46 cycles
     - major
     - The edge detector and reset synchronizer run on the free-running ``clk``, and a rising
       ``enable`` restarts at 100000. The clock gate that the recalibration mode later added
       covers the search registers alone and opens on the detectors' start pulses (see
       "Drawn core and macro").
     - ``logic`` bench around the model: a second rising ``enable`` after ``done`` takes the
       moved offset, a rising ``enable`` mid-search restarts at 100000, and ``enable`` held high
       for 300 cycles gives one calibration (0 failures). The reset test found no unknown output.
       ``function`` finished in 46 cycles at every corner.
   * - Preamplifier gain and output common mode cannot both hold with the tails fixed from
       ``iref``
     - major
     - Load of 1.35 kohm (``res_high_po``, 1.41 by 4.7 um) and a 40/0.2 um pair.
     - ``noise`` operating point at vcm 1.0 V: gain 4.79, output common mode 1.375 V (ff_hot:
       gain 4.08; ss_cold, vcm 1.2 V: output common mode 1.261 V). The master tail's margin (Vds
       - Vdsat) needs device parameters, which the
       extracted netlist does not name, so it comes from a one-off run of the earlier ``noise``
       deck on the schematic: at least 0.073 V (ss_cold, vcm 1.2 V).
   * - The model's decision-time fit at 100 mV overdrive saturates the master
     - major
     - Fit the regeneration time constant on 2 mV and 5 mV, with the fixed delay from 100 mV.
     - ``model`` bench at every corner: fitted 27.1 ps beside 31.1 ps measured on the
       transistors between 1 and 2 mV (ff_hot: 32.0 ps beside 35.7 ps), and the model's
       decision time at 1 mV within 1.3 % of the transistors' (1.53 % at ff_hot).
   * - The converter's first-stage low level at ff_hot sits above the inverter threshold
     - minor
     - The first stage mirrors both sides onto one node, which each side turns fully off, so it
       swings rail to rail (0.05 to 1.75 V in the first transient at tt, schematic).
     - ``decide`` at ff_hot and ss_cold with both vcm (0 errors).
   * - A moving input reaches the inn-side gate one RC later than the inp-side gate during
       calibration, and a 20 MHz tone of 50 mV peak can bias the held code by two steps
     - major
     - While shorted, both series gates open and both preamplifier gates follow ``inp`` through
       two equal 64 um gates, so a moving input gives no difference between them.
     - Own row ``offset_calibrated_tone`` of ``calibrate_tone``, at every corner on the nominal
       core: code 31 at each, 0.254 mV after trim at tt, 0.285 mV at ff_hot.
   * - The search keeps the highest code whose threshold is below zero, so the calibrated offset
       is one-sided and up to a whole step, and noise in the votes of the last trials, which no
       transient shows, can push it past the limit
     - major
     - A half-unit sink in the trim DAC goes to ``outn`` while ``short_inputs`` is high and to
       ``outp`` otherwise, so the search runs half a step below the held threshold and the
       calibrated offset lies within half a step of zero. Budget: half a step (0.50 mV at ff_hot)
       plus 0.3 mV from the short. A wrong majority moves the result by at most the margin it was
       wrong by, so passing 1.5 mV needs five votes of which three are wrong at a margin of
       0.7 mV: with 0.35 mV rms per vote that is 1.1e-4 for one bit and 6.8e-4 for all six at
       worst (a calculation from the binomial sum, not a simulation).
     - Rows ``offset_calibrated`` and ``offset_calibrated_fine`` (0.7 mV) over 8 mismatch samples
       a corner: at most 0.379 mV at tt and over all 24. The noise per vote is the ``noise``
       bench's estimate, 0.208 mV at tt and 0.250 mV at ff_hot. The model's long run
       (``make model-runs``, 1000 offsets with noise in the votes at each corner) left at most
       0.711 mV (ff_hot).
   * - Whether an ``enable`` already high when reset is released starts a calibration
     - major
     - The edge detector's history resets low, so ``enable`` high at reset release counts as a
       rising edge and gives one calibration, and a reset during a search with ``enable`` high
       starts it again.
     - ``logic`` bench case 2: ``enable`` high across reset release gives exactly one
       calibration in 300 cycles (0 failures).
   * - Hold: a large input can change ``out`` 0.65 ns after the ``clk`` edge at ff_hot
     - minor
     - Minimum input delay of ``decision`` of 0.6 ns in the flow's constraints.
     - ``flow`` bench: hold slack 0.102 ns, the worst of the slow and fast corners with the 5 %
       derate, on a reset removal check at the fast corner.
   * - The DAC has no zero code, so code 100000 alone carries half a step
     - minor
     - The offset before trim is the mean of the thresholds at codes 31 and 32.
     - ``calibrate`` over 8 mismatch samples at tt: 0.41 to 6.32 mV before trim, at most
       0.379 mV after.
   * - Trim span margin at ss_cold, where gm is highest
     - minor
     - The unit sink carries about 1.8 uA, mirrored from a 13-unit reference on a 25 uA line,
       since the pair's gm came out higher than planned.
     - ``trim`` at ss_cold, vcm 1.2 V: span 23.4 mV each way, largest step 0.76 mV.
   * - Regeneration is slowest at ff_hot, not at ss_cold
     - minor
     - The valid-time budget is held at the slowest corner.
     - The latch's time constant is longest at ff_hot (59.9 ps, ``latch``), but with the
       extracted core the slowest valid time is at ss_cold, 0.507 ns (``decide``, vcm 1.0 V),
       against 0.443 ns at ff_hot.
   * - The input chain settles too slowly at ss_cold, vcm 1.0 V: a 1 mV input that moves 1 ns
       before the edge, after 50 mV of the other sign, is decided wrong, and the 1 GS/s pattern
       gave 12 errors there
     - major
     - The series gates are switched 96 um pairs and the short drives both preamplifier gates
       from ``inp`` through 64 um pairs, so no always-open dummy loads the gates; the drawn short
       keeps gate-node and pin metal apart (43 fF on each gate node). See the design failure
       notes.
     - Own row ``decision_errors_settling`` at every corner and both vcm: 0 errors. ``decide_fast``
       at 1 GS/s: 0 errors everywhere. One-off runs at ss_cold, vcm 1.0 V: 0 errors with the
       input moving 0.85 ns before the edge, 12 with 0.8 ns.
   * - The trim step at the major carry exceeds 1.2 mV under mismatch
     - minor
     - Unit sinks of 1 by 16 um, designed for a unit current sigma of 0.4 %, so the carry's
       sigma is about 3 % of a step.
     - Own row ``trim_step_mismatch``, 8 samples at every corner: at most 0.919 mV at tt and
       0.990 mV over all 24 (ff_hot). The crossing run at ss with 85 C gave 1.125 mV.
   * - A drawn device merged into one kit device with ``m`` keeps the mismatch of a single
       finger, because the kit's models scale the sigma by ``mult`` alone
     - major
     - The project's extraction writes ``mult`` beside ``m`` on every merged device.
     - A one-off Monte-Carlo of one 5 um finger over 12 seeds: 7.8 % current sigma with ``m=8``
       and with no multiplier, 2.8 % with ``m=8 mult=8``. ``calibrate`` with the merged
       extraction gave up to 11.8 mV before trim with ``m`` alone and 7.29 mV with ``mult``.
   * - CI needs 241 CPU-minutes on the first landed design, 70 % of it in the 27 ``calibrate``
       runs, so a 2-core machine would pass its 120-minute cut-off
     - major
     - A largest time step of 20 ps, trials of two sampling edges, searches that start from a
       guess of the threshold, the calibration transient stopped when ``done`` rises, a trim
       bench of secant steps on operating points, and drawn cells simulated with their fingers
       merged.
     - The CI run on commit 6eeff7f: 58.4 CPU-minutes in all (user and system); the CI run on
       commit 9a2eac8, with the drawn macro: 31.5 CPU-minutes. At tt, the faster ``calibrate``
       held the same codes as the
       earlier settings on two mismatch samples, with thresholds within 9 uV (62 s against
       335 s of CPU for one sample, schematic).

Drawn core and macro
--------------------

A later review of the landed design found the first finding below, and a review of the plan for
the drawn macro and the recalibration mode found the others. The figures come from the runs
named in each row, on the extracted macro unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The core's wires between its blocks were ideal: ``spice/cotlatch_core.spice`` joined the
       drawn preamplifier and latch, so no "extracted core" figure held the wires from the
       preamplifier to the master, from the master to the slave, from the trim DAC onto the
       loads, or the clock pair to both latches
     - major
     - The core is drawn as one cell (``layout/cotlatch_core.tcl``) with every wire between its
       blocks, and the macro (``layout/cotlatch.tcl``) places the core, the trim DAC, the bias
       mirror and the converter. The models configuration simulates the macro's flat
       extraction for every row.
     - ``make wiring`` in CI: the drawn wiring adds 5.35 and 5.69 fF to ``pre_p`` and ``pre_n``
       (0.33 fF apart), the master's outputs differ by 0.18 fF and the slave's by 0.15 fF, and
       each latch's clock taps by 0.2 % and 0.5 %. ``signoff/cotlatch_core.toml``:
       ``core_decision`` 248 ps at tt (``signoff sim``, 23 December 2026). The threshold at code
       32 at tt, vcm 1.0 and 1.2 V (``decide``): 0.621 and 0.598 mV with ideal wires, 0.621 and
       0.629 mV with the drawn core, 0.652 and 0.598 mV on the drawn macro, so the wiring moves
       it by at most 0.031 mV.
   * - ``done`` rises on the edge that releases the short, while the input chain still settles
     - major
     - The release edge sets the final code and lowers ``short_inputs``, and ``done`` rises one
       cycle later, for the full search (46 cycles) and the recalibration alike. ``out`` is
       stated valid from the first sampling edge after ``done``.
     - ``logic`` bench case 10: ``short_inputs`` falls with the final code on one edge and
       ``done`` rises on the next, after full searches and recalibrations both ways (0
       failures). ``function`` decides from the first sampling edge after ``done``, -2.5 mV
       after +50 mV that arrived as the short released, at every corner: 0 errors in 46 cycles
       at tt, ss_cold and ff_hot (CI run on commit ae0556c).
   * - A clock gate of the search registers drops the one-cycle start pulse
     - major
     - The search registers run on ``sky130_fd_sc_hd__dlclkp_1``, whose enable is "searching, or
       a start pulse of ``enable`` or ``recalibrate``", with the start pulses from the edge
       detectors on the free-running ``clk``.
     - ``logic`` bench case 18: each start input on the first idle cycle after a search and
       after a recalibration, each high at reset release, and both in one cycle (0 failures).
       A copy of the logic with the gate opened by "searching" alone failed the bench (a run
       outside CI). The flow's own check finds the gate cell in the routed netlist clocking the
       26 search registers, with 0.581 ns of setup and 0.444 ns of hold slack on its enable at
       the worse corner of each (CI run on commit ae0556c).
   * - A fast input leaks through the short during a recalibration
     - major
     - The datasheet states that a recalibration needs quiet or slow pins, with the tone's effect
       measured at 20, 60 and 125 MHz.
     - Own row ``offset_recalibrated_tone``: the ``recalibrate`` bench with a 20 MHz tone of 50 mV
       peak on each pin through the recalibration, at every corner: 0.066, 0.848 and 0.168 mV at
       tt, ss_cold and ff_hot (CI run on commit ae0556c).
       ``make recalibration-tones`` at tt (a run outside CI): 0.066 mV with no tone and with 20
       and 60 MHz, and one code lower with 0.785 mV at 125 MHz.
   * - A 1 % matching target for the new wires cannot be met, since the drawn cells alone differ
       by 0.2 fF of 17 fF
     - minor
     - The drawn wiring of each pair is bounded instead: equal within 0.5 fF, and at most 10 fF
       on ``pre_p`` and ``pre_n``; each latch's clock taps within 2 %.
     - ``make wiring``, which fails CI on a missed bound (figures in the first row).
   * - Clock and supply pins on the top edge alone would face the next copy's bottom pins in a
       stacked bank
     - minor
     - The clock pair and the supplies run as vertical metal4 trunks through the macro with pins
       at the same x on its top and bottom edges; ``out``, ``iref``, ``trim`` and
       ``short_inputs`` leave on the right edge.
     - ``signoff/cotlatch_macro.toml``: DRC, LVS and the LEF abstract's pins pass
       (SIGNOFF PASS, 23 December 2026).
   * - An upward drift of d steps takes d + 2 trials, not d + 1
     - minor
     - The cycle count is 2 + 6 (d + 2) + 2 for d steps up and 2 + 6 (d + 1) + 2 down, within
       the eight-trial end.
     - ``logic`` bench case 11: drifts of 0, +1, -1, +3, -3, +7 and -7 steps took 16, 22, 16,
       34, 28, 52 and 52 cycles. Own row ``recalibration_cycles`` (at most 40, four steps up)
       on the ``recalibrate`` bench: 40 cycles for a change from code 31 to 35 at every corner
       (CI run on commit ae0556c).

The drawn macro as a bank's copy
--------------------------------

A review of the drawn macro (commit a69f430) ran cases that its benches did not hold and found
the rows below, each of which stands between the macro and a copy of a bank. Unless a row says
otherwise, the figures come from the CI run of 23 December 2026 on commit a5bad8b, on the
extracted macro.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Both 50 ohm sources carry a common-mode tone of 100 mV peak at 241 MHz around 1.1 V: 5 of
       24 decisions of 1 mV wrong at every corner, since ``inp`` presented 744 fF and ``inn``
       460 fF (both short gates and their wells hung on ``inp``) and the tone became 2.05 mV of
       differential input
     - major
     - Each short pair drives its preamplifier gate from both pins, half its fingers from each,
       with its bodies on its own gate's pin, so the pins are mirror images. The pins cross over
       the preamplifier's axis on metal3 and metal4.
     - Own rows ``decision_errors_cm_tone`` (0 at every corner) and ``cm_tone_disturbance``
       (0.040, 0.069 and 0.026 mV at tt, ss_cold and ff_hot, at most 0.2 mV) on the
       ``decide_tone`` bench, and ``pin_imbalance`` on the ``pins`` bench (0.13 fF at most,
       612 fF a pin at tt). The planted fault ``short_on_one_pin`` fails both tone rows.
   * - ``decide_fast`` gave 9 wrong decisions at ss_cold, vcm 1.0 V: ``out`` kept the previous
       decision's rail, which the datasheet had put down to the converter's delay
     - major
     - The trim DAC's steering switches are 0.3 um long, so its group nodes move 6 mV instead of
       15 mV with the loads' swing and its current settles within the period (see "Wrong
       decisions at 1 GS/s from the trim DAC" in the failure notes).
     - ``decide_fast``, a stretch row: 0 errors at every corner and both common modes, latest
       valid 0.584 ns at ss_cold, vcm 1.0 V.
   * - The converter took 0.346 ns of the 0.552 ns valid time at ss_cold
     - minor
     - One output inverter, a lighter input pair and a tighter drawing, with the same currents.
       The flow's minimum input delay on ``decision`` is re-derived from the earliest change of
       ``out`` and set to 0.7 ns.
     - ``converter_delay`` 0.258, 0.301 and 0.239 ns. The ``macro`` bench prints the core's and
       the converter's share (0.211 and 0.249 ns at ss_cold). Latest valid time 0.534 ns at
       ss_cold and 0.554 ns at ss and 85 C (``make crossings``), against the 0.45 ns aimed at,
       which stays open in ``signoff/pending``. Own row ``out_earliest_change``: 0.259 ns at
       ff_hot, at least 0.2 ns. The ``flow`` bench met setup and hold with 0.141 and 0.196 ns.
   * - The largest trim step under mismatch reached 1.269 mV at ss and 85 C, 2 of 64 values over
       1.2 mV
     - major
     - The DAC's bias leg gives 23.1 uA, and the 0.3 um switches take out the 7 % carry error.
     - ``make crossings`` on commit d02e1ba: 0.995 mV at most at ``ss_hot``. Own row
       ``trim_step_mismatch`` in CI: 0.873, 0.812 and 0.945 mV. Smallest span 22.11 mV at
       ss_cold (``trim_span_negative``, at least 20 mV).
   * - The datasheet gave no aperture delay, which a receiver's timing and a bank's slices need
     - minor
     - The ``aperture`` bench bisects the flip of rising and falling ramps of 10 and 25 mV/ns
       through the 50 ohm sources against the clock crossing at the pins.
     - Own row ``aperture_delay``, printed without a limit: 185, 268 and 156 ps. Its helpers
       have known-answer tests on one and two RC poles (``tests/aperture.test``).
   * - An integrator placing the macro in xschem has no symbol
     - minor
     - ``xschem/cotlatch.sym``, a primitive that netlists to the macro's port order.
     - ``tests/symbol.test`` netlists a schematic that places it and compares the instance's
       nets with the ``.subckt`` line of ``spice/cotlatch.spice``.
