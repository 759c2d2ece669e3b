cotlatch datasheet
==================

cotlatch is a clocked comparator that calibrates its own offset, for the quantizer bank of a
radio receiver's baseband ADC on SKY130 at 1.8 V. It resolves 1 mV at 500 MS/s. A resistively
loaded NMOS preamplifier drives the master-slave pair of current-mode latches of a static
divider, carried from bipolar ECL into MOS current-mode logic, and a CML-to-CMOS converter drives
the digital side. A 6-bit trim DAC injects current into the preamplifier loads. The calibration
logic shorts the inputs, finds the trim code by successive approximation with five votes a bit,
and holds it until you start the next calibration. A recalibration tracks a drifted offset from
the held code in a few cycles, and the logic's clock is gated off while it holds the code.

The analog macro (`cotlatch`) and the calibration logic (`cotlatch_calibration`) are delivered
as separate views:

============================== ===========================================================
view                           file
============================== ===========================================================
macro, transistor level        ``spice/cotlatch.spice``, ``spice/cotlatch_core.spice`` and the
                               leaf cells in ``xschem/``
drawn macro                    ``layout/cotlatch.tcl``, placing the drawn core
                               (``layout/cotlatch_core.tcl``), trim DAC, bias mirror and
                               converter (Magic), built by ``make layout`` into
                               ``build/layout/cotlatch.gds`` with its LEF abstract
                               ``build/layout/cotlatch.lef``
calibration logic              ``rtl/cotlatch_calibration.sv``
real-number model of the macro ``model/cotlatch.sv`` with ``model/cotlatch_corners.svh``
logic implementation           ``flow/`` (stock OpenROAD flow on sky130hd)
============================== ===========================================================

Ports and levels
----------------

================== ====== ===================================================================
port               dir    level
================== ====== ===================================================================
``vdd``, ``vss``   supply 1.71 to 1.89 V, one supply for the macro and the logic
``inp``, ``inn``   in     50 ohm source each, common mode 1.0 to 1.2 V
``clkp``, ``clkn`` in     CML, 0.7 to 1.1 V each side through 50 ohm, 40 ps edges, 500 MHz;
                          the rising edge of clkp - clkn samples
``iref``           in     50 uA from a source tied to ``vdd``
``trim[5:0]``      in     CMOS from the logic, through ``sky130_fd_sc_hd__buf_1``
``short_inputs``   in     CMOS from the logic, through ``sky130_fd_sc_hd__buf_1``
``out``            out    CMOS, 1 when inp - inn is above the threshold; rated into the D pin
                          of ``sky130_fd_sc_hd__dfxtp_1`` plus 10 fF
``clk``            in     logic clock, CMOS, 250 MHz, rising 1.5 ns after every second
                          sampling edge
``rst_n``          in     asynchronous assertion, released synchronously inside the logic
``enable``         in     synchronous to ``clk``; a rising edge starts a calibration
``recalibrate``    in     synchronous to ``clk``; a rising edge while ``done`` is high starts a
                          recalibration from the held code
``decision``       in     from ``out``, into one flip-flop with no logic in front of it
``done``           out    high from the end of a calibration or recalibration until the next
                          one starts
================== ====== ===================================================================

Clock and timing
----------------

The comparator samples on the rising edge of clkp - clkn. The master latch tracks the
preamplifier while the clock is low and regenerates when it rises. The slave is transparent
while the clock is high and holds the decision while the master tracks the next sample, so
``out`` holds one decision for a whole period.

======================================================= ==========================================
timing                                                  value
======================================================= ==========================================
sample rate                                             500 MS/s (1 GS/s stretch target, met)
input settled before the sampling edge                  0.85 ns
aperture delay, decided input before the clock crossing 156 to 268 ps (ff_hot to ss_cold)
``out`` valid after the sampling edge, 1 mV overdrive   0.534 ns at most, until the next edge
``out`` crossing half the supply, 1 mV overdrive        0.43 to 0.53 ns (model bench, all corners)
``clk`` rising after a sampling edge                    1.5 ns, on every second edge
``trim``, ``short_inputs``, ``done`` settled after clk  2.0 ns at most (the flow's output budget)
======================================================= ==========================================

A code set on a ``clk`` edge is sampled by the comparator 0.5 ns and 2.5 ns later. The
``decision`` flip-flop takes ``out`` on the next ``clk`` edge, when it holds the decision of the
2.5 ns sample, so the trim DAC and the kit buffers have 0.5 ns after the logic's 2.0 ns output
budget. A 200 mV input moves ``out`` off its rail 0.26 ns after its sampling edge at ff_hot, the
earliest of every corner and crossing, so ``out`` changes no sooner than 0.76 ns after a ``clk``
edge. The flow's constraints give ``decision`` a minimum input delay of 0.7 ns, and the own row
``out_earliest_change`` holds the 0.2 ns after the sampling edge that this rests on.

The comparator decides on the input as it was some time before the clock's crossing, because
the input reaches the master through 50 ohm into the pin, the series switch into the
preamplifier's gate node and the preamplifier's loads. The ``aperture`` bench bisects the
crossing time of a slow differential ramp (10 and 25 mV/ns, rising and falling) for the flip of
the decision, and gives that lead over the clock crossing at the pins:

============ ======== ======== ========
corner       tt       ss_cold  ff_hot
============ ======== ======== ========
aperture     185 ps   268 ps   156 ps
============ ======== ======== ========

The two slopes agree within 0.9 ps. A steep input flips sooner: at 200 mV/ns the bench gives
177, 252 and 150 ps. The figures come from the CI run named under "Performance".

Calibration
-----------

Release ``rst_n``, then raise ``enable``. On the first ``clk`` edge that sees ``enable`` high,
the logic asserts ``short_inputs`` and sets the code to 100000. While ``short_inputs`` is high,
both series switches of the input are open and both preamplifier gates are driven from both pins
at once, so they sit at the pins' mean and a signal at the pins does not disturb the search. After two cycles of settling the logic tries
each bit from the MSB down. It sets the bit, lets one decision pass, takes five decisions and
keeps the bit when three or more are 1. A set bit moves the threshold up. The last bit is
settled on the edge that releases the short, and ``done`` rises one cycle later:

========= ==================================================
cycle     action
========= ==================================================
0         ``short_inputs`` high, code 100000, ``done`` low
1         inputs settle
2 to 43   six bit trials of seven cycles each
44        final code set, ``short_inputs`` low
45        ``done`` high, code held
========= ==================================================

The calibration takes 46 cycles (184 ns at 250 MHz) of the 64 allowed. ``out`` is valid from
the first sampling edge after ``done`` rises. The comparator samples 0.5 ns after the release
edge, while the input chain is still leaving the short (it needs 0.85 ns at ss_cold with vcm
1.0 V), so ``done`` waits one more cycle, and the first decision to use is the one sampled
after ``done`` rises.

The code is held, and ``done`` stays high, until the next rising ``enable`` or ``recalibrate``.
A rising ``enable`` during a calibration or a recalibration starts a full search again at
100000, and the cycles count from that edge. An ``enable`` that is already high when reset is
released starts exactly one calibration, and an ``enable`` held high never starts a second one.
Asserting ``rst_n`` stops a calibration and returns the outputs to code 100000 with
``short_inputs`` and ``done`` low.

The held code leaves the threshold within about half a trim step of zero. An offset beyond the
trim span ends at code 0 or 63, with ``done`` raised. The trim DAC's bias line carries about
10 pF of unit gates. In a power-up transient at tt (a 100 ns supply ramp from 0 V) it reached
0.1 % of its final level 0.7 us after the ramp started, so start a calibration no sooner.

Recalibration
-------------

A recalibration follows a drifted offset from the held code, so that the receiver can take its
quantizer offline for a few cycles in a guard slot instead of the 46 of a full search, and the
threshold never jumps by more than a step at a time while it runs. Raise ``recalibrate`` while
``done`` is high. On the first ``clk`` edge that sees it high, the logic asserts
``short_inputs`` and lowers ``done``, and keeps the code. After two cycles of settling, each
trial lets one decision pass and takes five at the current code. A majority of ones means that
the threshold of the search is below zero, so the code steps up by one, and a majority of zeros
steps it down. The next trial runs at the new code. The recalibration ends at the first
reversal and holds the code that a full search would hold: stepping up, the last code with a
majority of ones, and stepping down, the first one. As in the full search, the final code and
the release of the short come on one edge, and ``done`` rises one cycle later. With T trials:

=================== ===================================================
cycle               action
=================== ===================================================
0                   ``short_inputs`` high, ``done`` low, code held
1                   inputs settle
2 to 1 + 6 T        T trials of six cycles, each stepping the code on its last cycle
2 + 6 T             final code set, ``short_inputs`` low
3 + 6 T             ``done`` high, code held
=================== ===================================================

A drift of d steps takes d + 2 trials when the code moves up and d + 1 when it moves down, so
the recalibration takes 2 + 6 T + 2 cycles from the rising ``recalibrate`` to ``done``:

============================ ==== ==== ==== ==== ==== ==== ==== ====
code change, steps           0    1    2    3    4    5    6    7
============================ ==== ==== ==== ==== ==== ==== ==== ====
cycles, code moving up       16   22   28   34   40   46   52   52
cycles, code moving down          16   22   28   34   40   46   52
============================ ==== ==== ==== ==== ==== ==== ==== ====

The recalibration also ends after eight trials, at the eighth trial's code, and at code 0 or
63 when the next step would leave the range. A change of up to seven steps either way is
therefore followed exactly. A larger drift ends seven steps along, and a second recalibration,
or a full search with ``enable``, takes it the rest of the way.

A rising ``enable`` during a recalibration starts the full search from 100000. A rising
``recalibrate`` is ignored during a full search, while ``done`` is low (before the first
calibration too, and on the edge that raises ``done``), and while it is held high after its
first edge.

While the inputs are shorted, each open series switch still couples its pin onto its own
preamplifier gate, and that coupling grows with frequency. A recalibration, like
the start-up search, therefore needs quiet or slow pins. The ``recalibrate_tone`` bench runs a 20 MHz tone of 50 mV peak on each
pin through a recalibration at every corner, and ``make recalibration-tones`` repeats the
recalibration at tt with 50 mV peak at 20, 60 and 125 MHz, on the extracted macro with the
logic. ``make short-margins`` does the same for a full calibration from reset with +10 mV at the
pins. Both are runs outside CI on commit a5bad8b, 23 December 2026, each tone starting at one
phase, the recalibration with the drift of the ``recalibrate`` bench:

============= ========== ===== ================ ================= =====================
tone          held code  steps offset after, mV calibration, code calibration offset, mV
============= ========== ===== ================ ================= =====================
none          35         4     0.176
20 MHz        35         4     0.176            31                0.207
60 MHz        35         4     0.176            31                0.207
125 MHz       34         3     0.965            31                0.207
============= ========== ===== ================ ================= =====================

At ss_cold the 20 MHz tone held one code lower than the quiet run in the recalibration, with
0.996 mV of offset, and one code higher than the ``function`` bench's quiet calibration, with 0.512 mV (``recalibrate_tone``
and ``calibrate_tone`` in the CI run named under "Performance"). Keep any differential signal at the
pins to 50 mV peak at 60 MHz or below while ``short_inputs`` is high, for a calibration and a
recalibration alike. Within that, the held code moved by one step at most. Larger or faster
signals were not measured, and other phases of the tones were not tried.

Clock gate
~~~~~~~~~~

The search registers run on a clock gated by ``sky130_fd_sc_hd__dlclkp_1``. The reset
synchronizer and the edge detectors of ``enable`` and ``recalibrate`` run on the free ``clk``.
The gate is open while a search or a recalibration runs, and in the cycle of a start pulse from
either edge detector, so that the start edge reaches the registers. While the code is held
only the four free-running flip-flops and the gate cell see the clock.

The flow takes the logic's power from a gate-level Icarus run of the routed netlist in each
state, whose switching activity OpenROAD reads from the run's VCD:

=================================== ================== ==================
state                               slow Liberty, mW   fast Liberty, mW
=================================== ================== ==================
holding the code, 200 cycles        0.0445             0.0615
full search, 46 cycles              0.527              0.774
recalibration, 16 cycles            0.563              0.825
=================================== ================== ==================

The slow Liberty is ``sky130_fd_sc_hd__ss_100C_1v60`` and the fast one
``sky130_fd_sc_hd__ff_n40C_1v95``, whose 1.95 V lies above the supply's 1.89 V, so the fast
column reads high. While the code is held, the four free-running flip-flops draw 12 uW each at
the fast corner by their clock pins alone and the gate cell 7.6 uW, so the logic cannot reach
the 0.05 mW aimed at there without gating them, which the reset synchronizer and the edge
detectors must not be. The ``clk`` input net itself (16 fF) is charged by whatever drives
``clk`` and is not in these figures; at 250 MHz it adds about 15 uW. The figures come from the
``flow`` bench of the CI run named under "Performance".

Performance
-----------

Each figure below comes from the CI run of 23 December 2026 on commit a5bad8b (``.ci/run`` in a
fresh clone, whose ``make test`` runs ``signoff run`` on each configuration), at the three
corners of the specification: tt (1.8 V, 27 C, vcm 1.1 V), ss_cold (ss, 1.71 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 1.89 V, 85 C, low resistors and capacitors). Where a
bench runs at vcm 1.0 and 1.2 V, the worse of the two is given; the tone benches run around
1.1 V at every corner. The source column says what was simulated. "Extracted macro" means the
flat extraction of the drawn macro, with every block and every wire between them, with the
logic through d_cosim with Icarus where the bench has it. The kit's buffers and flip-flop that
the benches put around the macro are the kit's SPICE netlists, which is why ``signoff`` reports
these rows as met "on the schematic".

================================================== ========================= ===== ======= ====== ============================ ====================
figure                                             limit                     tt    ss_cold ff_hot source                       bench
================================================== ========================= ===== ======= ====== ============================ ====================
function errors after calibration                  at most 0                 0     0       0      extracted macro              ``function``
calibration cycles, enable to done                 at most 64                46    46      46     extracted macro              ``function``
power deciding at 500 MS/s, mW                     at most 5                 3.48                 extracted macro              ``function``
decision errors, threshold +-1 mV                  at most 0                 0     0       0      extracted macro              ``decide``
latest valid time after the edge, ns               at most 1                 0.482 0.534   0.480  extracted macro              ``decide``
decision errors, input moving 1 ns before the edge at most 0, own row        0     0       0      extracted macro              ``decide_settling``
decision errors at 1 GS/s                          at most 0, stretch        0     0       0      extracted macro              ``decide_fast``
decision errors, 100 mV common-mode tone           at most 0, own row        0     0       0      extracted macro              ``decide_tone``
tone disturbance at the pins, mV                   at most 0.2, own row      0.040 0.069   0.026  extracted macro              ``decide_tone``
trim span below the centre, mV                     at least 20               24.70 22.11   27.31  extracted macro              ``trim``
trim span above the centre, mV                     at least 20               24.71 22.11   27.33  extracted macro              ``trim``
trim monotonic                                     at least 1                1     1       1      extracted macro              ``trim``
largest trim step, nominal, mV                     at most 1.2               0.837 0.751   0.928  extracted macro              ``trim``
largest trim step, worst of 8 samples, mV          at most 1.2, own row      0.873 0.812   0.945  extracted macro              ``trim``
input-referred noise, mV rms (estimate)            at most 0.8               0.201 0.171   0.243  extracted macro              ``noise``
offset after calibration, worst of 8 samples, mV   at most 1.5 (0.7 stretch) 0.441 0.293   0.441  extracted macro              ``calibrate``
offset before trim, largest of 8 samples, mV       printed                   4.71  4.37    5.08   extracted macro              ``calibrate``
offset after calibration with a 20 MHz tone, mV    at most 1.5, own row      0.207 0.512   0.270  extracted macro              ``calibrate_tone``
recalibration cycles, four steps up                at most 40, own row       40    40      40     extracted macro              ``recalibrate``
offset after recalibration, mV                     at most 1.5, own row      0.176 0.285   0.152  extracted macro              ``recalibrate``
offset after recalibration with a 20 MHz tone, mV  at most 1.5, own row      0.176 0.996   0.152  extracted macro              ``recalibrate_tone``
model decision time error at 1 mV, %               at most 20                1.11  0.89    2.02   model, extracted macro       ``model``
aperture delay, ps                                 printed, own row          185   268     156    extracted macro              ``aperture``
macro decision, 2.5 mV at code 100000, ns          at most 1, own row        0.411 0.460   0.386  extracted macro              ``macro``
earliest change of out after 200 mV, ns            at least 0.2, own row     0.300 0.321   0.259  extracted macro              ``macro``
inp and inn capacitance, fF                        at most 744, own row      612   602     611    extracted macro              ``pins``
inp and inn capacitance difference, fF             at most 5, own row        0.13  0.13    0.08   extracted macro              ``pins``
core decision to 0.2 V at the slave, ps            at most 600, own row      251   224     300    extracted core               ``core``
preamplifier gain, cell alone                      at least 3.3, own row     5.07  5.88    4.31   extracted preamplifier       ``preamp``
latch regeneration time constant, ps               at most 70, own row       51.0  44.0    59.9   extracted latch              ``latch``
trim DAC step error, worst of 8 samples, units     at most 0.5, own row      0.144 0.159   0.133  extracted trim DAC           ``trim_dac``
bias leg current error, worst leg, %               at most 10, own row       3.88  7.09    1.60   extracted bias mirror        ``bias``
converter delay from a CML step, ns                at most 0.4, own row      0.258 0.301   0.239  extracted converter          ``converter``
logic bench failures                               at most 0                 0                    RTL and model                ``logic``
unknown logic outputs after reset                  at most 0                 0                    RTL                          ``logic``
routing violations                                 at most 0                 0                    stock flow                   ``flow``
setup slack, slow and fast, ns                     at least 0                0.141                stock flow                   ``flow``
hold slack, slow and fast, ns                      at least 0                0.196                stock flow                   ``flow``
logic power holding the code, fast Liberty, uW     printed, 50 aimed at      61.5                 gate-level activity          ``flow``
logic power calibrating, fast Liberty, uW          printed                   774                  gate-level activity          ``flow``
================================================== ========================= ===== ======= ====== ============================ ====================

The 1 GS/s pattern, a stretch target that gates nothing, decides without error at every corner
and both common modes, with its latest valid time 0.584 ns at ss_cold, vcm 1.0 V. On the drawn
macro of commit a69f430 it gave 9 wrong decisions there, each a 1 mV test after 50 mV of the
other sign. The trim DAC's steering switches caused them (see the design failure notes).

The tone rows run the decide pattern while both 50 ohm sources carry a common-mode tone of
100 mV peak at 241 MHz. The disturbance is the difference at the pins, pins minus sources, of
that run against the same run without the tone, over the 0.3 ns before each sampling edge.
Between the edges the difference is larger and follows the bench's own 50 mV steps: in a probe
of the two records at tt, with an earlier arrangement of the balanced short, it reached 0.54 mV
within 0.1 ns after an input step and stayed below 0.05 mV from 0.3 ns after the step's 50 ps
ramp. By calculation, a pin imbalance of 5 fF would give about 0.04 mV.

The logic's and the flow's figures come from one run each, which no transistor corner bears
on. The flow's slacks are the worst of its slow and fast Liberty corners.

The noise is an estimate. ngspice has no periodic noise analysis, so the ``noise`` bench takes
the output noise of the preamplifier and the master in track, loaded by the slave, from
``.noise`` and refers it to the input by the low-frequency gain. Devices are noiseless in
ngspice's transient, so the calibrated offsets above have no noise in their votes. The model's
long calibration run below has it.

Valid time and trim step at every corner and crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latest valid time is that of the ``decide`` bench (1 mV after 50 mV, to 90 % of the supply),
the worse of vcm 1.0 and 1.2 V. The ``macro`` bench splits a decision of 2.5 mV into the core's
part, from the sampling edge to the slave's outputs at 0.2 V, and the converter's, from there to
``out`` at half the supply. The trim step is the largest under mismatch, 8 samples at each
common mode. The CI corners come from the CI run named above, the crossings from ``make
crossings`` on commit d02e1ba and one run of the ``macro`` bench at the crossings on the same
design (see "Crossing corners"):

=================== ============== ========= ============== ===============
corner              valid time, ns core, ns  converter, ns  trim step, mV
=================== ============== ========= ============== ===============
tt                  0.482          0.227     0.185          0.873
ss_cold             0.534          0.211     0.249          0.812
ff_hot              0.480          0.263     0.152          0.945
ss_hot              0.554          0.254     0.226          0.995
ff_hot_low_supply   0.496          0.276     0.152          0.981
ff_rc_high          0.438          0.193     0.182          0.887
ss_rc_low           0.544          0.276     0.186          0.911
=================== ============== ========= ============== ===============

The 0.45 ns aimed at for a copy in a bank is met only at ``ff_rc_high``. Redrawing the converter
without more current took 17 to 38 ps off every corner; the rest needs current in the core or the
converter, and the aim stays open in ``signoff/pending``.

Offset before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``calibrate`` bench runs 8 fixed-seed mismatch samples at each corner. It calibrates from
reset with +10 mV at the pins, then holds the final code and bisects the threshold there and at
codes 31 and 32. The offset before trim is the mean of the thresholds at codes 31 and 32.
Magnitudes in mV, extracted macro:

====== ========= ======== ============== ============= ============= ============
sample tt before tt after ss_cold before ss_cold after ff_hot before ff_hot after
====== ========= ======== ============== ============= ============= ============
1      3.01      0.340    3.18           0.035         2.65          0.316
2      1.55      0.332    1.33           0.293         1.92          0.129
3      1.66      0.441    1.05           0.137         2.74          0.441
4      4.20      0.348    4.02           0.191         4.38          0.348
5      4.23      0.082    3.94           0.144         4.67          0.144
6      3.93      0.301    3.69           0.215         4.21          0.434
7      0.63      0.231    0.20           0.168         1.46          0.160
8      4.71      0.285    4.37           0.262         5.08          0.324
====== ========= ======== ============== ============= ============= ============

The samples draw their mismatch in the order of the extracted netlist's devices, so the same
seed gives other offsets whenever a redrawn block renumbers them.

Input settling
~~~~~~~~~~~~~~

An input must have moved to its new value 0.85 ns before the sampling edge. ``make
short-margins`` runs the ``decide`` pattern at ss_cold with vcm 1.0 V, the slowest case, with
each input moving 0.95, 0.9, 0.85 and 0.8 ns before its edge. On the extracted macro it gave
0 errors down to 0.85 ns (latest valid 0.606 ns there) and 12 errors at 0.8 ns (one run outside
CI, 23 December 2026, on commit a5bad8b). The CI run holds the case at 1 ns, half a period at
500 MS/s, at every corner and both common modes.

Power
~~~~~

The macro draws 3.48 mW at tt while deciding at 500 MS/s (``function`` bench, reference current
included). The calibration logic adds 0.0615 mW at most while it holds the code, and 0.825 mW
at most while it searches or recalibrates, from the switching activity of each state on the
routed netlist (see "Clock gate"). Against the 5 mW of the specification, whose power row
covers the macro alone:

================================ ========
state                            total
================================ ========
deciding, logic holding the code 3.54 mW
calibrating or recalibrating     4.30 mW
================================ ========

The converter draws 152 uA with ``out`` low and 320 uA with ``out`` high at tt, its 25 uA bias
line included (the ``converter`` bench's static states, in a run of that bench while it was
redrawn). The drawn converter has one output inverter behind its differential stage; its
first stage swings to within 0.05 V of each rail at every corner.

Real-number model
-----------------

``model/cotlatch.sv`` is a SystemVerilog model of the macro for chip simulations. It has the
macro's signal ports (real ``inp`` and ``inn`` in volts, ``clkp``, ``clkn``, ``trim``,
``short_inputs`` and ``out``) and these parameters:

================ ========== ==================================================================
parameter        default    meaning
================ ========== ==================================================================
``CORNER``       ``"tt"``   ``"tt"``, ``"ss_cold"`` or ``"ff_hot"``; selects the fitted figures
``MISMATCH_MV``  0.0        this instance's offset before trim, added to the nominal core's
``SEED``         1          seed of the noise drawn for each decision
================ ========== ==================================================================

Compile it with ``iverilog -g2012 -I model model/cotlatch.sv`` and your bench. At each rising
edge of ``clkp && !clkn`` it takes the differential input (zero while ``short_inputs`` is high)
and compares it with the threshold

    threshold = offset + trim step(code) + short shift + noise,

where the trim step is the transistors' threshold at that code less the mean of codes 31 and 32,
the short shift applies only while ``short_inputs`` is high, and the noise is drawn from a normal
distribution for each decision. The short shift comes from the half unit of the trim DAC that
is steered to the other side while the inputs are shorted, so the search runs about half a step
below the held threshold and leaves it within half a step of zero. ``out`` takes the decision
after::

    decision time = fixed delay + tau ln(swing / |overdrive|),

with the fixed delay of the rising or the falling output, and no log term beyond the swing. An
output that has not resolved at the next sampling edge is x until the next decision resolves, as
is a decision with an unknown code or an overdrive of exactly zero. A testbench may write
``offset_mv`` and ``noise_sigma_mv`` inside the instance while it runs, and may call
``quiet_threshold_mv(code, shorted)`` for the threshold without noise.

The figures come from the ``model`` bench, which runs at each corner on the extracted macro. It
nulls the master at every code (as the ``trim`` bench does), refers the noise to the input (as
the ``noise`` bench does), bisects the threshold at code 32 to 2 uV and times decisions at 1, 2,
5 and 100 mV of either sign, each after 50 mV of the other sign. The short shift is the master's
output with the inputs shorted at code 32, referred to the input by the gain about that code's
null. Tau comes from 2 and 5 mV,
where the master is still linear when the clock rises, and the fixed delays from 100 mV. The
swing is where the log line through the 2 mV times meets the fixed delay. The bench then runs
the model in Icarus at the same overdrives and compares the decision times at 1 mV, which the
fit has not used. ``model/corners.tcl`` writes the corner file from a run's fits; the committed
file holds the fits of the CI run named above. In the table
below, pairs are for the rising and the falling output, and the second tau column is the slope
measured on the transistors between 1 and 2 mV, beside the fitted one.

======= ======= ============== =============== ========= ========== =============== ========= ==================== ============== ========
corner  tau, ps tau 1-2 mV, ps fixed delay, ps swing, mV offset, mV short shift, mV noise, mV 1 mV transistors, ps 1 mV model, ps error, %
======= ======= ============== =============== ========= ========== =============== ========= ==================== ============== ========
tt      26.8    30.9           362 / 355       11.5      0.182      -0.389          0.200     429 / 425            428 / 421      1.11
ss_cold 22.8    27.2           427 / 375       8.2       0.149      -0.360          0.171     478 / 427            476 / 423      0.89
ff_hot  32.8    36.9           310 / 333       14.7      0.212      -0.421          0.239     395 / 429            398 / 421      2.02
======= ======= ============== =============== ========= ========== =============== ========= ==================== ============== ========

The fitted tau is a slope of the whole macro's decision time against the log of its input,
which includes the preamplifier and the converter. It is shorter than the 44 to 60 ps that the
``latch`` bench measures on the master alone from its own input.

Long model runs
~~~~~~~~~~~~~~~

``make model-runs`` runs three records on the model at each corner, too long for CI, with the
corner file above. The figures below come from that target on commit 286f1a9 (9 s of wall
time with three jobs).

The first calibrates 1000 offsets drawn from a normal distribution of 3.36 mV rms, the rms of
the 24 offsets before trim of the CI run, with the model's noise in every vote. The
residual is the noiseless threshold at the held code:

======= ========= ========== ================= ========================== ================
corner  mean, mV  sigma, mV  median size, mV   99th percentile size, mV   worst size, mV
======= ========= ========== ================= ========================== ================
tt      -0.013    0.251      0.199             0.540                      0.638
ss_cold -0.013    0.231      0.186             0.494                      0.652
ff_hot  0.000     0.284      0.228             0.627                      0.752
======= ========= ========== ================= ========================== ================

No residual came near the 1.5 mV limit.

The second calibrates once and then recalibrates 1000 times in a row, each time after a drift
of the offset drawn evenly from -5 to +5 trim steps (the corner's mean step), with the model's
noise in every vote. A drift that would take the noiseless code within 6 codes of either end
is turned back. The residual is again the noiseless threshold at the held code, and the
noiseless code is the one that a noiseless search holds at the drifted offset:

======= ======== ========= ========== ========= ========== ========== ========== ==========
corner  step, mV mean, mV  sigma, mV  median    99th       worst      codes one  longest,
                                      size, mV  percentile size, mV   step off   cycles
                                                size, mV
======= ======== ========= ========== ========= ========== ========== ========== ==========
tt      0.798    0.008     0.254      0.202     0.542      0.639      117        46
ss_cold 0.735    0.007     0.226      0.187     0.456      0.600      77         52
ff_hot  0.867    -0.010    0.286      0.221     0.618      0.714      132        46
======= ======== ========= ========== ========= ========== ========== ========== ==========

About one recalibration in ten holds a code one step from the noiseless one, and none held a
code two steps away. Every residual lies within one step of zero. The recalibrations took 16 to
46 cycles at tt, 28.5 on average. One of them, at ss_cold, took 52 cycles, where noise had
carried a drift of five steps one step further, to the eight-trial end.

The second decides 100000 inputs of alternating sign at each overdrive, reading ``out`` just
before the next edge, and compares the error rate with the Gaussian tail of the model's noise:

=============== ========== ========== ========== ========== ========== ==========
overdrive, mV   tt         tt tail    ss_cold    ss_cold    ff_hot     ff_hot
                                                 tail                  tail
=============== ========== ========== ========== ========== ========== ==========
0.1             3.07e-1    3.08e-1    2.78e-1    2.79e-1    3.36e-1    3.38e-1
0.2             1.58e-1    1.59e-1    1.21e-1    1.21e-1    2.02e-1    2.01e-1
0.3             6.53e-2    6.67e-2    3.83e-2    3.94e-2    1.04e-1    1.05e-1
0.5             5.98e-3    6.19e-3    1.29e-3    1.70e-3    1.81e-2    1.81e-2
0.7             2.2e-4     2.3e-4     2e-5       2.1e-5     1.73e-3    1.69e-3
1.0             0          2.8e-7     0          2.3e-9     2e-5       1.4e-5
=============== ========== ========== ========== ========== ========== ==========

Each pair of columns gives the simulated error rate and the Gaussian tail. No decision was
late, because the decision time at 0.1 mV is still far from the next edge, so the errors follow
the noise alone. At 1 mV the counts are too small to compare: ff_hot had two errors in 100000
decisions where the tail predicts 1.4.

Calibration logic
-----------------

The logic's bench (``bench/logic.tcl``) runs ``rtl/cotlatch_calibration.sv`` around the model
at tt in Icarus, with the kit's Verilog model of the clock-gate cell, and checks ``trim``,
``short_inputs`` and ``done`` on every cycle against an expectation that the bench works out
from the sequence and the model's threshold. The noise cases judge the held code alone.
The bench gave 0 failures, and the reset test no unknown output, in the CI run.

====== =====================================================================================
case   what it shows
====== =====================================================================================
1      ``recalibrate`` before the first calibration is ignored: high at reset release, pulsed
       and held high
2      a rising ``enable`` calibrates in 46 cycles and holds the code, offsets of both signs
3      ``enable`` already high at reset release starts exactly one calibration in 300 cycles
4      a second rising ``enable`` after the offset moved gives the new code
5      ``enable`` falling and rising mid-search restarts at 100000
6      reset mid-search returns the reset outputs, and nothing starts until the next enable
7      offsets beyond the trim span end at code 0 or 63 with ``done`` high
8      noise in the votes moves the held code by one step at most (3 seeds, 8 offsets)
9      votes split three to two are kept by a majority of three, on set vote patterns
10     ``done`` rises one cycle after the edge that sets the final code and releases the short,
       after full searches and after recalibrations both ways
11     drifts of 0, +-1, +-3 and +-7 steps: the recalibration holds the full search's code, in
       16, 22, 16, 34, 28, 52 and 52 cycles
12     drifts of +-9 steps end after eight trials, seven steps along, in 52 cycles
13     recalibrations at and next to codes 0 and 63 end at the rail
14     ``recalibrate`` is ignored during a full search, during a recalibration, after a reset
       and while held high
15     a rising ``enable`` during a recalibration runs the full search in 46 cycles
16     reset during a recalibration, released with each level of ``enable`` and ``recalibrate``
17     noise in the votes of a recalibration (3 seeds, 4 drifts) moves the held code by one
       step at most
18     each start input on the first idle cycle after a search and after a recalibration, each
       high at reset release, and both rising in one cycle, where ``enable`` wins
19     votes of a recalibration split three to two, with the discarded decision set against
       the count
====== =====================================================================================

The reset test (same script) asserts ``rst_n`` at arbitrary times with a pseudo-random
``decision``: from power-up, 24 times mid-search, 24 times mid-recalibration and between random
``enable`` and ``recalibrate`` edges over 1600 cycles. It checks that no output is unknown on
any ``clk`` edge from then on.

The stock OpenROAD flow (``flow/run.sh``, ``flow/config.mk``, ``flow/constraint.sdc``) places
and routes the logic on sky130hd at 4 ns, and times it at the slow
(``sky130_fd_sc_hd__ss_100C_1v60``) and fast (``sky130_fd_sc_hd__ff_n40C_1v95``) Liberty corners
with a 5 % derate. ``recalibrate`` has the input delays of ``enable``. The logic has 30
flip-flops, 26 of them behind the clock gate, and 307 cells. The script checks that the gate
cell is in the routed netlist and clocks the search registers, and that its enable is timed.
Its figures are in the table above.

What was not shown
------------------

- The macro has no feedback amplifier and no self-biased block, so there is no stability or
  start-up row. The bias mirror is fed from the bench's reference current.
- Noise is an estimate from ``.noise`` with the master in track, not a periodic noise analysis.
  The transient benches are noiseless.
- The extraction has capacitance only. Wire resistance is not extracted, so the supply drop
  of a bank and the skew along its clock trunks are computed (see "Supply trunks in a bank"),
  not simulated. The logic's connection to the macro is behavioural through d_cosim.
- The flow's own LVS does not run on sky130hd as installed, and the flow's GDS was not taken
  through a DRC deck here. Magic's full rules report licon.8a errors inside some kit cells of
  that GDS (``dlygate4sd3_1``, ``clkdlybuf4s15_1``, ``conb_1``), which they report on those
  cells alone too.
- A master bias at half its current still passes every row. In one-off runs of the ``model``
  and ``decide`` benches on a copy with that bias, the fitted tau doubled (to 60 to 68 ps) and
  the latest valid time grew to 0.67 ns, within the 1 ns limit. The planted circuit fault takes
  the bias to a quarter of its current, which the ``decision_errors`` and ``decision_valid``
  rows catch at every corner.
- The logic's power comes from gate-level runs of the routed netlist with the kit's Verilog
  models, which have no timing, and a pseudo-random ``decision``. Glitches are not in it. The
  flow's default-activity estimate (1.50 mW slow, 2.17 mW fast) takes the gated clock as running
  all the time and is printed only for comparison.
- The logic's clock tree is drawn by the flow script itself: the gate cell and one
  ``sky130_fd_sc_hd__clkbuf_16`` behind it drive the 26 search registers, and the four
  free-running flip-flops sit on ``clk`` directly. The stock tree builder put two buffer levels
  behind the gate, which the 2.0 ns output budget could not spare at the slow corner.

Plots
-----

The curves are drawn by ``doc/plots/datasheet.py`` from the CI run's folder.

Decision time against overdrive, extracted macro (markers) and model (lines), from the CI run's
``model`` bench:

.. image:: plots/decision_time.png

Trim transfer of the nominal macro at the three corners, from the CI run's ``trim`` bench:

.. image:: plots/trim_transfer.png

Offset before and after calibration for each mismatch sample, from the CI run's ``calibrate``
bench:

.. image:: plots/offsets.png

Layout
------

The macro is one Magic cell, 93.6 by 141.1 um, and ``xschem/cotlatch.sym`` places it in your own
schematic. The symbol is a primitive that netlists to the macro's port order, so include
``spice/cotlatch.spice`` (or the extracted macro) in your netlist. The core (preamplifier, master and slave) sits at
the top with the trim DAC under the preamplifier, its outputs facing the loads. The bias mirror
and the converter sit in the column on the right, under the supply trunks, with the converter
next to the slave. Signals enter on the left edge and leave on the right edge. ``clkp``, ``clkn``,
``vdd`` and ``vss`` run top to bottom as metal4 trunks with pins at the same x on both edges, so
copies stacked in a bank abut and pass them on:

================= ====== ===================== =====================================
pin               layer  edge                  position, um from the preamplifier's
                                               centre
================= ====== ===================== =====================================
``inp``, ``inn``  met4   left                  y = 4.7, 3.9
``clkp``          met4   top and bottom        x = 24.2, trunk 0.6 um wide
``clkn``          met4   top and bottom        x = 25.4, trunk 0.6 um wide
``vdd``           met4   top and bottom        x = 41.0 to 47.0
``vss``           met4   top and bottom        x = 47.8 to 53.8
``short_inputs``  met3   right                 y = 12.0
``out``           met3   right                 y = -18.0
``trim[0:5]``     met2   right                 y = -61.4 to -65.9, 0.9 um apart
``iref``          met2   right                 y = -79.9
================= ====== ===================== =====================================

The macro's left edge is at x = -37.755 and its right edge at x = 55.8, its top at y = 19.095
and its bottom at y = -122.0. ``make layout`` writes its LEF abstract beside the GDS, with each
pin on its metal and the rest of the metal as obstructions. Metal5 is left free.

Supply trunks in a bank
~~~~~~~~~~~~~~~~~~~~~~~

Each trunk is 6 um of metal4, which carries one macro with no measurable drop. The extraction
has no resistance, so the figures here are computed from the kit's typical sheet resistance
(47 mohm a square for metal4, 29 mohm for metal5). Fifteen copies stacked into a bank are
2117 um long and draw about 28 mA. Fed from both ends, the copy in the middle sees
I R / 8 of drop on each rail, 58 mV with the trunks alone. The macro therefore leaves metal5
free over its whole area for straps that the bank draws over the trunks. With a metal5 strap of
18 um on each rail, the drop at the middle copy falls to 10 mV a rail. The clock trunks are fed
by the bank at its middle copy.

Areas
~~~~~

=================== ================ ============
cell                size, um          area, um²
=================== ================ ============
preamplifier        75.5 x 67.8       5120
latch (used twice)  11.0 x 39.9       439.8
trim DAC            73.2 x 65.1       4760.5
bias mirror         17.4 x 15.6       271.4
converter           14.2 x 17.6       249.9
core                91.6 x 72.3       6619
macro               93.6 x 141.1      13200
=================== ================ ============

The areas come from ``signoff run`` on each cell's own configuration in the CI run named under
"Performance". The macro is over the 8000 um² aimed at for a bank, which stays open in
``signoff/pending``; the trim DAC's dummy columns are left for the bank's floorplan, which sets
its width. Most of it is the preamplifier's input short (mainly
deep n-well spacing) and the trim DAC, where a ring of L = 16 um dummy units around four columns
takes 86 of its 164 units. A PMOS-only short, with no deep n-well, was not drawn: at ss, -40 C
and vcm 1.0 V a 10/0.15 um PMOS with its body on its source has a threshold of 1.02 V against
1.0 V of gate drive, and passed 0.10 uA at 1 mV across it, about 10 Mohm against the 1.5 kohm
budget (one ``.op`` run with the kit's ss models).

Drawn cells
~~~~~~~~~~~

.. image:: plots/cotlatch.png
.. image:: plots/cotlatch_core.png
.. image:: plots/cotlatch_preamp.png
.. image:: plots/cotlatch_latch.png
.. image:: plots/cotlatch_trim_dac.png
.. image:: plots/cotlatch_bias.png
.. image:: plots/cotlatch_converter.png

The pictures are made by ``doc/plots/layout.py`` from the GDS that ``make layout`` builds. The
preamplifier has a cross-quad input pair with dummies, side-by-side loads with dummy ends, and
the tail mirror and its diode in one array. Its input short is one row of four switches for each
side, drawn as mirror images, with the NMOS switches in isolated p-wells over one deep n-well
tied to ``vdd``. Each short switch takes its outer and every second inner source stripe to its
own side's pin and the others to the other pin, and the two pins cross over the axis on metal3
and metal4, so ``inp`` and ``inn`` see the same metal. The latch has an interdigitated track pair, a common-centroid cross pair, a
symmetric clock pair and neutralizing dummies, with the tail and its diode in one array, and is
drawn mirror-symmetric about its output axis. The trim DAC's unit sinks, its 13-unit reference
and its half unit form one array in two mirrored columns, each binary group spread so that its
centroid falls on the array's centre, ringed by dummy units, with the switches and inverters
along the edge that faces the loads. The bias mirror's legs share a centroid with their diode,
and the converter's pair and loads are interdigitated about its centre line.

Every drawn cell has its own configuration in ``signoff/`` with one row on that cell alone, DRC
and LVS. The cells are simulated from the project's own Magic extraction
(``layout/extract.tcl``), which merges the parallel fingers of each device into one kit device.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

``make wiring`` prints what the core and the macro add to each net that they wire between
blocks, over the blocks' own extraction, and fails when a pair is outside its bound. The core's
clock taps are extracted with the trunks cut away, so that each latch's taps come out apart.
From ``make wiring`` on the commit of the CI run:

==================================== ========= ========= ======== ======== ========= =========
pair                                 total +   total -   added +  added -  diff, fF  bound
==================================== ========= ========= ======== ======== ========= =========
``pre_p``, ``pre_n`` in the macro    28.36 fF  28.23 fF  5.35 fF  5.69 fF  0.33      0.5 fF,
                                                                                     10 fF each
``master_p``, ``master_n``           22.39 fF  22.28 fF  2.50 fF  2.68 fF  0.18      0.5 fF
slave outputs into the converter     22.14 fF  22.22 fF  1.57 fF  1.68 fF  0.10      0.5 fF
master ``clkp``, ``clkn`` taps       4.77 fF   5.17 fF   0.944 fF 0.942 fF 0.2 %     2 %
slave ``clkp``, ``clkn`` taps        5.14 fF   4.73 fF   0.910 fF 0.906 fF 0.5 %     2 %
==================================== ========= ========= ======== ======== ========= =========

The totals hold each block's own wiring, so they differ more than the added parts: the
preamplifier's outputs alone differ by 0.22 fF and a latch's clock buses by 0.40 fF.

Threshold at code 32
~~~~~~~~~~~~~~~~~~~~

Any change in the nominal threshold at code 100000 is offset that the drawn wiring and blocks
add. The ``decide`` bench bisects it to 10 uV. The first column is the CI run on commit 6eeff7f,
where ideal SPICE wires joined the drawn preamplifier and latch and the other blocks were
schematics, the second a run of that bench at tt on the drawn core with the other blocks as
schematics (``signoff sim``, 23 December 2026), and the third the CI run named under "Performance"
on the extracted macro:

============== =========== ========== =============
corner, vcm    ideal wires drawn core drawn macro
============== =========== ========== =============
tt, 1.0 V      0.621 mV    0.621 mV   0.559 mV
tt, 1.2 V      0.598 mV    0.629 mV   0.566 mV
ss_cold, 1.0 V 0.598 mV               0.512 mV
ss_cold, 1.2 V 0.574 mV               0.504 mV
ff_hot, 1.0 V  0.762 mV               0.598 mV
ff_hot, 1.2 V  0.731 mV               0.637 mV
============== =========== ========== =============

The largest change, 0.164 mV at ff_hot, is a fifth of a trim step, and the calibration removes
it with the rest of the offset.

Pin capacitance
~~~~~~~~~~~~~~~

The ``pins`` bench of ``signoff/cotlatch_macro.toml`` drives each pin straight from a source at
its bias (inputs at the corner's common mode, the clock held in track with ``clkp`` at 0.7 V) and
reads the capacitance at 100 MHz from the source current, on the extracted macro (CI run named
under "Performance"):

======== ======== ======== ========
pin      tt       ss_cold  ff_hot
======== ======== ======== ========
``inp``  612 fF   602 fF   611 fF
``inn``  612 fF   602 fF   611 fF
``clkp`` 84 fF    81 fF    89 fF
``clkn`` 70 fF    74 fF    71 fF
======== ======== ======== ========

The input pins are mirror images and differ by 0.13 fF at most (own row ``pin_imbalance``, at
most 5 fF), so a common-mode tone through two equal 50 ohm sources stays common. Behind 50 ohm
each pin is a 31 ps time constant. The clock pins differ with the clock's state, because the
clock pair's conducting side carries more gate capacitance; size the clock driver for the
larger.
