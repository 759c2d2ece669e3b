Design review
=============

The findings below come from two readings of the plan against the specification, by hand
calculation and without simulation: the design review of the plan, and a later list of cases.
Each was then taken into the circuit, the logic or a bench, or, for a part not built yet, into
its row of the pending list. The last column names the run that covers it and the figure that
run gave, at tt unless another corner is named; those figures are from the schematic, in the CI
run of 22 December 2026 unless the row says otherwise. Nothing is drawn or modelled yet. The crossing runs (ss at 85 C, ff
at 85 C with 1.71 V, and each passive corner against typical transistors) are not run yet, so
the rows that wait for them are marked.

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
     - Every switch of the input short has its bodies tied to its pin-side terminal. The 24/0.15 um
       pairs measured 1.33 kohm at ss_cold and vcm 1.0 V in a DC sweep of one pair.
     - ``decide`` and ``function`` at ss_cold with vcm 1.0 V, ``decide`` at tt with vcm 1.0 and
       1.2 V (0 errors, latest valid 0.387 ns). Crossing runs of ``decide`` wait.
   * - A clock gate hides a second rising ``enable``, or an ``enable`` held high recalibrates
       every 46 cycles
     - major
     - No clock gate. The edge detector and reset synchronizer run on the free-running ``clk``; a
       rising ``enable`` restarts at 100000.
     - The ``logic`` bench and the reset test are not written yet and stand in the pending list.
       ``function`` at tt finished in 45 cycles.
   * - Preamplifier gain and output common mode cannot both hold with the tails fixed from
       ``iref``
     - major
     - Load of 1.35 kohm (``res_high_po``, 1.41 by 4.7 um) and a 40/0.2 um pair.
     - ``noise`` operating point at vcm 1.0 V: gain 4.75, output common mode 1.374 V, master tail
       margin 0.10 V (ss_cold, vcm 1.2 V: 5.64, 1.255 V, 0.073 V; ff_hot, vcm 1.0 V: gain 4.01).
   * - The model's decision-time fit at 100 mV overdrive saturates the master
     - major
     - Fit the regeneration time constant on 2 mV and 5 mV, with the fixed delay from 100 mV.
     - The ``model`` bench is not written yet and stands in the pending list.
   * - The converter's first-stage low level at ff_hot sits above the inverter threshold
     - minor
     - The first stage mirrors both sides onto one node, which each side turns fully off, so it
       swings rail to rail (0.05 to 1.75 V in the first transient at tt).
     - ``decide`` at ff_hot and ss_cold with both vcm (0 errors at tt).
   * - A moving input reaches the inn-side gate one RC later than the inp-side gate during
       calibration, and a 20 MHz tone of 50 mV peak can bias the held code by two steps
     - major
     - The short drives the inn-side gate from the ``inp`` pin through a gate equal to the series
       gate, so both gates follow ``inp`` with the same time constant. A dummy gate from ``inn`` to
       the ``inp``-side gate, always open, keeps the loads of both sides equal.
     - Own row ``offset_calibrated_tone`` of ``calibrate_tone``, at every corner on the nominal
       schematic: code 31 at each, 0.278 mV after trim at tt and ss_cold, 0.308 mV at ff_hot. The
       original shorting gate was not simulated with the tone.
   * - The search keeps the highest code whose threshold is below zero, so the calibrated offset
       is one-sided and up to a whole step, and noise in the votes of the last trials, which no
       transient shows, can push it past the limit
     - major
     - A half-unit sink in the trim DAC goes to ``outn`` while ``short_inputs`` is high and to
       ``outp`` otherwise, so the search runs half a step below the held threshold and the
       calibrated offset lies within half a step of zero. Budget: half a step (0.53 mV at ff_hot)
       plus 0.3 mV from the short. A wrong majority moves the result by at most the margin it was
       wrong by, so passing 1.5 mV needs five votes of which three are wrong at a margin of
       0.67 mV: with 0.35 mV rms per vote that is 1.9e-4 for one bit and 1.1e-3 for all six at
       worst (a hand calculation from the binomial sum, not a simulation).
     - Rows ``offset_calibrated`` and ``offset_calibrated_fine`` (0.7 mV) over 8 mismatch samples
       a corner: at most 0.493 mV at tt and 0.591 mV over all 24 (ff_hot). The noise per vote is
       the ``noise`` bench's estimate, 0.257 mV at tt and 0.310 mV at ff_hot.
   * - Whether an ``enable`` already high when reset is released starts a calibration
     - major
     - The edge detector's history resets low, so ``enable`` high at reset release counts as a
       rising edge and gives one calibration, and a reset during a search with ``enable`` high
       starts it again.
     - A one-off Icarus run of the RTL with ``enable`` high from the start gave one calibration
       and ``done``, and one more after each of two later resets; it is not kept as a bench. The
       ``logic`` bench, which must carry this case, stands in the pending list.
   * - Hold: a large input can change ``out`` 0.65 ns after the ``clk`` edge at ff_hot
     - minor
     - Minimum input delay of ``decision`` of 0.6 ns in the flow's constraints.
     - The flow script is not written yet and stands in the pending list.
   * - The DAC has no zero code, so code 100000 alone carries half a step
     - minor
     - The offset before trim is the mean of the thresholds at codes 31 and 32.
     - ``calibrate`` over 8 mismatch samples at tt: 0.63 to 3.54 mV before trim, at most 0.493 mV
       after.
   * - Trim span margin at ss_cold, where gm is highest
     - minor
     - The unit is 1.9 uA from a 13-unit reference on a 25 uA line, since the pair's gm came out
       higher than planned.
     - ``trim`` at ss_cold, vcm 1.2 V: span 23.1 mV each way, largest step 0.86 mV.
   * - Regeneration is slowest at ff_hot, not at ss_cold
     - minor
     - The valid-time budget is held at the slowest corner.
     - ``decide`` latest valid time 0.380 ns at ff_hot, vcm 1.0 V. Since the latch's loop gain was
       raised (see the design failure notes) ss_cold is the slowest corner, at 0.437 ns.
   * - CI time of the calibration runs
     - minor
     - Bisection trials reuse one ngspice session per sample through a pipe.
     - The whole set of rows took 880 s in the CI run on 8 cores.
