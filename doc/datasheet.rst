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
sample rate                                             500 MS/s (1 GS/s stretch target, missed at ss_cold)
input settled before the sampling edge                  0.85 ns
``out`` valid after the sampling edge, 1 mV overdrive   0.552 ns at most, until the next edge
``out`` crossing half the supply, 1 mV overdrive        0.43 to 0.53 ns (model bench, all corners)
``clk`` rising after a sampling edge                    1.5 ns, on every second edge
``trim``, ``short_inputs``, ``done`` settled after clk  2.0 ns at most (the flow's output budget)
======================================================= ==========================================

A code set on a ``clk`` edge is sampled by the comparator 0.5 ns and 2.5 ns later. The
``decision`` flip-flop takes ``out`` on the next ``clk`` edge, when it holds the decision of the
2.5 ns sample, so the trim DAC and the kit buffers have 0.5 ns after the logic's 2.0 ns output
budget. ``out`` changes as soon as 0.65 ns after a ``clk`` edge at ff_hot, which sets the 0.6 ns
minimum input delay of ``decision`` in the flow's constraints.

Calibration
-----------

Release ``rst_n``, then raise ``enable``. On the first ``clk`` edge that sees ``enable`` high,
the logic asserts ``short_inputs`` and sets the code to 100000. While ``short_inputs`` is high,
both series switches of the input are open and both preamplifier gates follow ``inp``, so a
signal at the pins does not disturb the search. After two cycles of settling the logic tries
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

While the inputs are shorted, the open series switch of ``inn`` still couples its pin onto the
preamplifier's ``inn``-side gate, and that coupling grows with frequency. A recalibration, like
the start-up search, therefore needs quiet or slow pins. The ``recalibrate_tone`` bench runs a 20 MHz tone of 50 mV peak on each
pin through a recalibration at every corner, and ``make recalibration-tones`` repeats the
recalibration at tt with 50 mV peak at 20, 60 and 125 MHz, on the extracted macro with the
logic (one run outside CI, 23 December 2026, each tone starting at one phase, with the drift of
the ``recalibrate`` bench):

============= ========== ===== ================
tone          held code  steps offset after, mV
============= ========== ===== ================
none          35         4     0.066
20 MHz        35         4     0.066
60 MHz        35         4     0.066
125 MHz       34         3     0.785
============= ========== ===== ================

At ss_cold the 20 MHz tone also held one code lower than the quiet run, with 0.848 mV of offset
(``recalibrate_tone`` in the CI run named under "Performance"). Keep any differential signal at the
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

Each figure below comes from the CI run of 23 December 2026 on commit ae0556c (``.ci/run`` in a
fresh clone, whose ``make test`` runs ``signoff run`` on each configuration), which gave the
same figures as the earlier CI run on commit 9a2eac8 in every row that both hold, at the three
corners of the specification: tt (1.8 V, 27 C, vcm 1.1 V), ss_cold (ss, 1.71 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 1.89 V, 85 C, low resistors and capacitors). Where a
bench runs at vcm 1.0 and 1.2 V, the worse of the two is given. The source column says what was
simulated. "Extracted macro" means the flat extraction of the drawn macro, with every block and
every wire between them, with the logic through d_cosim with Icarus where the bench has it. The
kit's buffers and flip-flop that the benches put around the macro are the kit's SPICE netlists,
which is why ``signoff`` reports these rows as met "on the schematic".

================================================== ========================= ===== ======= ====== ============================ ===================
figure                                             limit                     tt    ss_cold ff_hot source                       bench
================================================== ========================= ===== ======= ====== ============================ ===================
function errors after calibration                  at most 0                 0     0       0      extracted macro              ``function``
calibration cycles, enable to done                 at most 64                46    46      46     extracted macro              ``function``
power deciding at 500 MS/s, mW                     at most 5                 3.52                 extracted macro              ``function``
decision errors, threshold +-1 mV                  at most 0                 0     0       0      extracted macro              ``decide``
latest valid time after the edge, ns               at most 1                 0.501 0.552   0.492  extracted macro              ``decide``
decision errors, input moving 1 ns before the edge at most 0, own row        0     0       0      extracted macro              ``decide_settling``
decision errors at 1 GS/s                          at most 0, stretch        0     9       0      extracted macro              ``decide_fast``
trim span below the centre, mV                     at least 20               26.64 23.83   29.46  extracted macro              ``trim``
trim span above the centre, mV                     at least 20               26.65 23.84   29.47  extracted macro              ``trim``
trim monotonic                                     at least 1                1     1       1      extracted macro              ``trim``
largest trim step, nominal, mV                     at most 1.2               0.904 0.812   1.004  extracted macro              ``trim``
largest trim step, worst of 8 samples, mV          at most 1.2, own row      0.920 0.886   0.987  extracted macro              ``trim``
input-referred noise, mV rms (estimate)            at most 0.8               0.200 0.170   0.241  extracted macro              ``noise``
offset after calibration, worst of 8 samples, mV   at most 1.5 (0.7 stretch) 0.434 0.371   0.449  extracted macro              ``calibrate``
offset before trim, largest of 8 samples, mV       printed                   5.16  4.76    5.77   extracted macro              ``calibrate``
offset after calibration with a 20 MHz tone, mV    at most 1.5, own row      0.223 0.238   0.223  extracted macro              ``calibrate_tone``
recalibration cycles, four steps up                at most 40, own row       40    40      40     extracted macro              ``recalibrate``
offset after recalibration, mV                     at most 1.5, own row      0.066 0.051   0.168  extracted macro              ``recalibrate``
offset after recalibration with a 20 MHz tone, mV  at most 1.5, own row      0.066 0.848   0.168  extracted macro              ``recalibrate_tone``
model decision time error at 1 mV, %               at most 20                0.96  1.02    1.38   model, extracted macro       ``model``
macro decision, 2.5 mV at code 100000, ns          at most 1, own row        0.435 0.491   0.422  extracted macro              ``macro``
core decision to 0.2 V at the slave, ps            at most 600, own row      252   226     301    extracted core               ``core``
preamplifier gain, cell alone                      at least 3.3, own row     5.07  5.88    4.31   extracted preamplifier       ``preamp``
latch regeneration time constant, ps               at most 70, own row       51.0  44.0    59.9   extracted latch              ``latch``
trim DAC step error, worst of 8 samples, units     at most 0.5, own row      0.168 0.249   0.130  extracted trim DAC           ``trim_dac``
bias leg current error, worst leg, %               at most 10, own row       4.32  7.50    2.07   extracted bias mirror        ``bias``
converter delay from a CML step, ns                at most 0.4, own row      0.300 0.346   0.262  extracted converter          ``converter``
logic bench failures                               at most 0                 0                    RTL and model                ``logic``
unknown logic outputs after reset                  at most 0                 0                    RTL                          ``logic``
routing violations                                 at most 0                 0                    stock flow                   ``flow``
setup slack, slow and fast, ns                     at least 0                0.141                stock flow                   ``flow``
hold slack, slow and fast, ns                      at least 0                0.196                stock flow                   ``flow``
logic power holding the code, fast Liberty, uW     printed, 50 aimed at      61.5                 gate-level activity          ``flow``
logic power calibrating, fast Liberty, uW          printed                   774                  gate-level activity          ``flow``
================================================== ========================= ===== ======= ====== ============================ ===================

The 1 GS/s pattern, a stretch target that gates nothing, gave 9 errors at ss_cold with vcm 1.0 V
on the extracted macro. On the extracted core with schematic blocks it had given none. The
record of that run shows wrong decisions, not late ones: after each failing 1 mV test, ``out``
stays at the rail of the 50 mV decision before it through the whole period. The cause is not
found yet, and the row stands in ``signoff/pending``.

The logic's and the flow's figures come from one run each, which no transistor corner bears
on. The flow's slacks are the worst of its slow and fast Liberty corners.

The noise is an estimate. ngspice has no periodic noise analysis, so the ``noise`` bench takes
the output noise of the preamplifier and the master in track, loaded by the slave, from
``.noise`` and refers it to the input by the low-frequency gain. Devices are noiseless in
ngspice's transient, so the calibrated offsets above have no noise in their votes. The model's
long calibration run below has it.

Offset before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``calibrate`` bench runs 8 fixed-seed mismatch samples at each corner. It calibrates from
reset with +10 mV at the pins, then holds the final code and bisects the threshold there and at
codes 31 and 32. The offset before trim is the mean of the thresholds at codes 31 and 32.
Magnitudes in mV, extracted macro:

====== ========= ======== ============== ============= ============= ============
sample tt before tt after ss_cold before ss_cold after ff_hot before ff_hot after
====== ========= ======== ============== ============= ============= ============
1      1.65      0.410    1.66           0.223         1.73          0.449
2      2.57      0.434    2.59           0.160         2.41          0.098
3      1.47      0.168    1.36           0.152         1.48          0.043
4      1.99      0.121    2.30           0.363         1.47          0.098
5      5.16      0.395    4.76           0.371         5.77          0.262
6      2.01      0.184    1.84           0.184         2.41          0.043
7      0.46      0.059    0.48           0.098         0.33          0.137
8      1.61      0.356    1.74           0.207         1.45          0.074
====== ========= ======== ============== ============= ============= ============

The samples draw their mismatch in the order of the extracted netlist's devices, so the same
seed gives other offsets on the macro than it gave on the earlier extracted core.

Input settling
~~~~~~~~~~~~~~

An input must have moved to its new value 0.85 ns before the sampling edge. With the input
moving 0.85 ns before each edge, the ``decide_settling`` bench gave 0 errors at ss_cold with
vcm 1.0 V, the slowest case, and 12 errors with 0.8 ns. At tt and ff_hot 0.7 ns still gave
0 errors. These are single runs of that bench with its advance changed, on the extracted core
of commit 6eeff7f with schematic blocks around it; they were not repeated on the macro.
The CI run holds the case at 1 ns, half a period at 500 MS/s, at every corner and both
common modes.

Power
~~~~~

The macro draws 3.52 mW at tt while deciding at 500 MS/s (``function`` bench, reference current
included). The calibration logic adds 0.0615 mW at most while it holds the code, and 0.825 mW
at most while it searches or recalibrates, from the switching activity of each state on the
routed netlist (see "Clock gate"). In normal operation that is 3.58 mW together, and 4.35 mW at
most during a calibration, against the 5 mW of the specification, whose power row covers the
macro alone.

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
tt      26.6    31.0           381 / 401       11.5      0.203      -0.420          0.198     450 / 468            446 / 466      0.96
ss_cold 22.9    27.8           419 / 471       8.1       0.165      -0.388          0.170     472 / 521            467 / 519      1.02
ff_hot  32.7    36.8           350 / 348       14.7      0.237      -0.454          0.237     444 / 435            438 / 435      1.38
======= ======= ============== =============== ========= ========== =============== ========= ==================== ============== ========

The fitted tau is a slope of the whole macro's decision time against the log of its input,
which includes the preamplifier and the converter. It is shorter than the 44 to 60 ps that the
``latch`` bench measures on the master alone from its own input.

Long model runs
~~~~~~~~~~~~~~~

``make model-runs`` runs three records on the model at each corner, too long for CI, with the
corner file above. The figures below come from that target on commit f18dfda (13 s of wall
time with three jobs).

The first calibrates 1000 offsets drawn from a normal distribution of 2.49 mV rms, the rms of
the 24 offsets before trim of the CI run, with the model's noise in every vote. The
residual is the noiseless threshold at the held code:

======= ========= ========== ================= ========================== ================
corner  mean, mV  sigma, mV  median size, mV   99th percentile size, mV   worst size, mV
======= ========= ========== ================= ========================== ================
tt      -0.005    0.267      0.209             0.560                      0.719
ss_cold -0.005    0.244      0.200             0.498                      0.595
ff_hot  0.002     0.296      0.233             0.637                      0.791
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
tt      0.860    0.004     0.271      0.218     0.571      0.653      104        46
ss_cold 0.792    0.009     0.246      0.203     0.505      0.642      93         52
ff_hot  0.935    0.003     0.304      0.242     0.653      0.820      125        52
======= ======== ========= ========== ========= ========== ========== ========== ==========

About one recalibration in ten holds a code one step from the noiseless one, and none held a
code two steps away. Every residual lies within one step of zero. The recalibrations took 16 to
46 cycles at tt, 28.4 on average. Three of them, one at ss_cold and two at ff_hot, took 52
cycles, where noise had carried a drift of five steps one step further, to the eight-trial end.

The second decides 100000 inputs of alternating sign at each overdrive, reading ``out`` just
before the next edge, and compares the error rate with the Gaussian tail of the model's noise:

=============== ========== ========== ========== ========== ========== ==========
overdrive, mV   tt         tt tail    ss_cold    ss_cold    ff_hot     ff_hot
                                                 tail                  tail
=============== ========== ========== ========== ========== ========== ==========
0.1             3.06e-1    3.07e-1    2.77e-1    2.78e-1    3.35e-1    3.36e-1
0.2             1.57e-1    1.57e-1    1.19e-1    1.19e-1    2.00e-1    1.99e-1
0.3             6.39e-2    6.53e-2    3.74e-2    3.85e-2    1.02e-1    1.02e-1
0.5             5.63e-3    5.87e-3    1.20e-3    1.60e-3    1.71e-2    1.73e-2
0.7             1.9e-4     2.1e-4     2e-5       1.8e-5     1.52e-3    1.55e-3
1.0             0          2.3e-7     0          1.9e-9     1e-5       1.2e-5
=============== ========== ========== ========== ========== ========== ==========

Each pair of columns gives the simulated error rate and the Gaussian tail. No decision was
late, because the decision time at 0.1 mV is still far from the next edge, so the errors follow
the noise alone. At 1 mV the counts are too small to compare: ff_hot had one error in 100000
decisions where the tail predicts 1.2.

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

The macro is one Magic cell, 93.6 by 141.1 um. The core (preamplifier, master and slave) sits at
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

The areas come from ``signoff run`` on each cell's own configuration in the CI run on commit
9a2eac8. The macro is
over the 8000 um² aimed at for a bank. Most of it is the preamplifier's input short (mainly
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
tied to ``vdd``. The latch has an interdigitated track pair, a common-centroid cross pair, a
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
``pre_p``, ``pre_n`` in the macro    28.53 fF  28.40 fF  5.35 fF  5.69 fF  0.33      0.5 fF,
                                                                                     10 fF each
``master_p``, ``master_n``           22.39 fF  22.28 fF  2.50 fF  2.68 fF  0.18      0.5 fF
slave outputs into the converter     22.18 fF  22.25 fF  1.55 fF  1.70 fF  0.15      0.5 fF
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
schematics (``signoff sim``, 23 December 2026), and the third the CI run on the extracted macro:

============== =========== ========== =============
corner, vcm    ideal wires drawn core drawn macro
============== =========== ========== =============
tt, 1.0 V      0.621 mV    0.621 mV   0.652 mV
tt, 1.2 V      0.598 mV    0.629 mV   0.598 mV
ss_cold, 1.0 V 0.598 mV               0.566 mV
ss_cold, 1.2 V 0.574 mV               0.543 mV
ff_hot, 1.0 V  0.762 mV               0.668 mV
ff_hot, 1.2 V  0.731 mV               0.699 mV
============== =========== ========== =============

The largest change, 0.094 mV at ff_hot, is a tenth of a trim step, and the calibration removes
it with the rest of the offset.

Pin capacitance
~~~~~~~~~~~~~~~

The ``pins`` bench of ``signoff/cotlatch_macro.toml`` drives each pin straight from a source at
its bias (inputs at the corner's common mode, the clock held in track with ``clkp`` at 0.7 V) and
reads the capacitance at 100 MHz from the source current, on the extracted macro as drawn in
commit 46f4ec9 (``signoff sim signoff/cotlatch_macro.toml pins``, 23 December 2026):

======== ======== ======== ========
pin      tt       ss_cold  ff_hot
======== ======== ======== ========
``inp``  744 fF   739 fF   741 fF
``inn``  460 fF   444 fF   461 fF
``clkp`` 84 fF    81 fF    89 fF
``clkn`` 70 fF    75 fF    71 fF
======== ======== ======== ========

``inp`` carries the shorting switch's wells and the strap that feeds the shorting switch, so it
presents about 280 fF more than ``inn``; behind 50 ohm that is 14 ps of extra time constant. The
clock pins differ with the clock's state, because the clock pair's conducting side carries more
gate capacitance; size the clock driver for the larger.
