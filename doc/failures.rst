Design failures
===============

Each entry is a design failure met while the circuit was built, with its cause and the fix. The
runs named are the project's own benches at the corner given. Each entry says whether a figure
came from the schematic or from the extracted layout of the preamplifier and the latch.

Master tail out of saturation
-----------------------------

The first noise bench operating point at tt, vcm 1.1 V, printed a master tail margin
(Vds - Vdsat) of -2 mV. The clock pair (16 um) needed 0.91 V of gate drive to carry 500 uA, so the
tail node sat at 0.19 V, which was the tail's own Vdsat at 40 um.

Fix: the clock pair was doubled to 32 um and the tail to 80 um with its diode at 4 um. The same
operating point then gave a margin of 101 mV at tt and 74 mV at ss_cold with vcm 1.2 V.

Decision memory from the slave's kickback
-----------------------------------------

The first decide run at tt (vcm 1.0 and 1.2 V) gave 6 errors of 24: every test 1 mV above the
threshold that followed 50 mV below it was decided low. Bisecting the threshold after each
polarity of a 50 mV input gave +1.59 mV and -0.64 mV, a band of 2.2 mV that followed the previous
decision. Probing the master output at the sampling edge showed the cause. When the slave turns
transparent its outputs start from the previous decision and swing toward the undecided master,
and that swing couples through the gate-drain capacitance of the slave's track pair into the
master outputs with the sign of the previous decision, about 10 mV within the first 60 ps.

Fix: each latch carries two neutralizing dummies, half the size of its track pair, with the gate
on one data input and source and drain on the output that the opposite track device does not
drive. The master trajectories after either previous decision then agreed within 0.5 mV, and the
decide bench at tt gave 0 errors of 24 with a latest valid time of 0.43 ns.

Master latch without regeneration at ff_hot
-------------------------------------------

The first CI run of ``calibrate`` held codes 20 and 40 in two of the eight mismatch samples at
ff_hot, 18.8 mV and 15.1 mV from zero. Repeating the held code of the first with the inputs
shorted, the preamplifier output stood at +44 mV while the master, on every rising clock edge,
moved away from the +48 mV it had tracked and ended between -0.2 V and +0.03 V. The latch was not
regenerating: a DC sweep of the cross-coupled pair with its gates driven from outside gave an
open-loop gain of 1.32 at tt, 1.15 at ff_hot and 1.54 at ss_cold (nominal devices). With a loop
gain near 1 the hold phase amplifies the cross pair's own mismatch and whatever the clock edge
leaves on the outputs, so the decision no longer followed the tracked input: the shorted search
and the bisection with the short released disagreed by about 18 mV at the same code, and the
offset before trim of that sample read 8.5 mV.

Fix: the cross pair was widened from 6 to 16 um and the loads lengthened from 2.3 to 3.0 um
(970 ohm at tt, 860 ohm at ff_hot in a DC run of one resistor), for a swing of 0.43 V at tt. The
same sweep gave a loop gain of 2.34 at tt, 1.97 at ff_hot and 2.72 at ss_cold, and the track gain
went from 1.6 to 1.9 at tt. ``calibrate`` at ff_hot, samples 1 and 2, with the half-unit sink of
the trim DAC also in place, then held codes 29 and 32 with 0.35 mV and 0.30 mV after trim (2.48
mV before trim in sample 2), and ``decide`` at tt gave 0 errors with a latest valid time of
0.387 ns.

Input that moves half a period before the edge
----------------------------------------------

A decide pattern whose inputs moved 1 ns before the sampling edge (``decide_settling``) gave 12
errors of 24 at ss_cold with vcm 1.0 V on the schematic, every one a 1 mV test after 50 mV of the
other sign. Probing one of them, the preamplifier gates still held +0.62 mV at the edge where
they needed -0.39 mV, and the master held +8.7 mV. An AC run put the gate-node pole at 636 MHz
(0.25 ns): about 1.1 kohm of switch resistance into 225 fF, of which the switches themselves gave
close to half.

First attempt: the eight switches of the short were widened from 24 to 64 um. The gate-node pole
moved to 985 MHz and ``decide_settling`` gave 0 errors at every corner and both common modes on
the schematic; ``decide_fast`` at ss_cold gave 0 errors too.

Second attempt, the same circuit with the preamplifier drawn: the extracted gate nodes carried
63 fF of wiring each, 47 fF of it from the switch fingers' straps to inp and inn, and
``decide_settling`` at ss_cold, vcm 1.0 V gave 6 errors. Removing the two off switches from each
gate node (the short gate and the always-open dummy) raised the schematic pole from 990 to
1319 MHz, so most of the load came from switches that carry no signal.

Third attempt: the series gates became switched 96 um gates, and the short now drives both
preamplifier gates from inp through two equal 16 um gates, so no dummy is needed. With the
wiring of the first layout added as capacitors, the pole was 1317 MHz. The ``calibrate_tone``
run then held code 30 at ss_cold, 0.97 mV from zero: while shorted, the open series gates couple
each gate node to its own pin, so the differential tone reached the gates through the short
gates' resistance, 1.87 mV peak with 16 um and 0.94 mV with 32 um.

Fix: short gates of 64 um, two thirds of the series gates (0.48 mV of tone at the gates), and a
redrawn short whose finger straps keep gate-node and pin metal apart (43 fF on each gate node).
On the schematic ``calibrate_tone`` held code 31 at every corner (at most 0.28 mV) and
``decide_settling`` gave 0 errors at every corner and both common modes. With the preamplifier
and the latch extracted, the CI run gave the same: code 31 and at most 0.285 mV with the tone,
0 errors in ``decide_settling`` and ``decide_fast`` everywhere, and 0 errors at ss_cold, vcm
1.0 V in a one-off run whose input moved 0.85 ns before the edge (12 errors at 0.8 ns).

Trim step at the major carry under mismatch
-------------------------------------------

With mismatch the step from code 31 to 32 ranged from 0.81 to 1.34 mV over 8 samples at each
corner, and 6 of the 24 exceeded 1.2 mV (trim bench with mismatch, schematic). A Monte-Carlo run
of the unit sinks gave a current sigma of 3.6 to 4.3 %, and the carry moves 63 units, so its
sigma is about 2 sqrt(63) times the unit's.

Fix: unit sinks of 1 by 16 um, deep in strong inversion at about 1.08 V of gate drive, with
0.35 to 0.47 % sigma. The largest step over the same 24 samples is 1.009 mV (ff_hot, vcm 1.2 V,
schematic), and 0.990 mV in the CI run with the core extracted.

Mismatch of merged devices
--------------------------

The first CI run with the drawn cells simulated from the project's own extraction, which merges
the fingers of each device into one kit device with ``m``, gave offsets before trim of up to
11.8 mV, against 4.7 mV on the schematic. The kit's models divide the mismatch sigma by the
square root of ``mult``, not ``m``: a one-off run of one 5 um finger over 12 seeds gave a current
sigma of 7.8 % both with ``m=8`` and with no multiplier, and 2.8 % with ``m=8 mult=8``. Each
merged device therefore drew the mismatch of a single finger.

Fix: the extraction writes ``mult`` beside ``m``. The next ``calibrate`` run gave at most
7.29 mV before trim (ff_hot) and 0.379 mV after.

A marginal last trial in the calibration bench
----------------------------------------------

In the same run, ``calibrate`` at ff_hot, sample 1, stopped with the error that its two runs did
not see the same sample: run 1 kept bit 0 at code 33 with all five votes high, and run 2 gave
all five low. The preamplifier output over the trial was -9.6945 mV in run 1 and -9.6944 mV in
run 2, so the sample was the same; the master's threshold at that code lay within microvolts of
that output, and the history of the votes before the trial decided them. The bench had compared
the decisions, which such a trial cannot repeat.

Fix: the bench compares the preamplifier output averaged over the trial, which two samples set
millivolts apart, and fails when the runs differ by more than 0.2 mV; a changed vote is printed
as a marginal trial. Rerun with that change, on the same netlist, the sample held code 33 with
0.551 mV after trim.

Model calibration one-sided
---------------------------

The first cut of the real-number model took its threshold from the trim bench's nulls alone. Its
long calibration run (``make model-runs``, 1000 offsets at tt) left a residual of -0.43 mV on
average and 1.19 mV at worst, always below zero, while the transistors' ``calibrate`` bench held
every sample within 0.38 mV of zero. The model had left out the half unit of the trim DAC that
is steered to the other side while the inputs are shorted, so its search ran half a step higher
than the circuit's.

Fix: the ``model`` bench measures the threshold shift with the inputs shorted at code 32
(-0.416 mV at tt, extracted core), and the model adds it while ``short_inputs`` is high.

Bias mirror legs short at ss_cold
---------------------------------

The first drawn bias mirror missed its own row, each leg within 10 % of its design current, at
ss, -40 C and 1.71 V: the legs ran 14.2 % low on the extracted cell and 12.8 % low on the
schematic (``bias`` bench). The 8/1 um PMOS diode needed 1.47 V of the supply there, which left
the NMOS mirror that feeds it 0.23 V against a saturation voltage of 0.21 V, and the pair's 2 um
fingers added output conductance.

Fix: every PMOS width doubled (diode 16/1 um, legs 8/1 um, slave leg 6.4/1 um) and the NMOS pair
drawn at 8 um in 4 um fingers. The diode then needs 1.38 V and the mirror has 0.32 V against
0.16 V, and the row reads 4.3 % at tt, 7.5 % at ss_cold and 2.1 % at ff_hot, extracted.

Converter delay of the first drawn cut
--------------------------------------

The first drawn converter spread its output stage across the cell, so the stage and middle nets
ran 14 um side by side and middle carried 8.7 fF; its delay from a CML step to ``out`` was
0.380 ns at tt (``converter`` bench, extracted). Moving the output stage into columns next to
its driver gave 0.300 ns at tt and 0.346 ns at ss_cold, against 0.252 ns on the schematic. The
rest is the devices' own drain and gate capacitance. The row's first limit, 0.3 ns, had no
budget behind it. It now takes the converter's share of the specification's 1 ns from the
sampling edge to a valid ``out``: 0.4 ns for the converter beside 0.6 ns for the core's own
``core_decision`` row.

Trim DAC taps and output balance
--------------------------------

The first drawn trim DAC failed Magic's LU.2 rule (every diffusion within 15 um of a tap) in 126
places, because the ring alone leaves the middle rows of a 65 by 73 um array about 17 um from a
tap. A tap column now runs between each dummy column and its active column and one on the axis.
Its first extraction also gave 2.90 fF on ``outp`` against 2.72 fF on ``outn``, because the
metal2 gate lines of the ``outp`` switches coupled into the ``outp`` bus. A vss shield under the
switch row and metal3 gate lines continued on both sides of the axis left 3.108 fF against
3.109 fF.

Macro supply and probe faults
-----------------------------

The first drawn macro passed LVS, but the sign-off's check of hidden opens found the trim DAC's
devices joined to ``vss`` only through the substrate. The via stacks meant for the DAC's vss ring
sat 0.44 um above the ring's metal1, which is 0.23 um high, and met nothing. They now sit on the
ring's centre line. The same run found the ``noise`` and ``trim`` benches unable to probe the
master's outputs, because the project's extraction named inner nets ``xcore.master_p`` where the
sign-off rewrites a probe to ``xcore_master_p``. The extraction now names them as the sign-off
does. The ``model`` bench, which writes its own decks from the ``trim`` deck and so gets no such
rewrite, then failed to load at every corner in a full sign-off run. It now maps those probes
to the flat names itself. The macro's own bench first gave no value at any corner, because it
saved the supply's current but read the supply's voltage; it now saves ``vdd``.

Clock taps of the drawn core unequal
------------------------------------

The first drawn core tapped each latch's clock buses with wires of 6.3 to 7.0 um, and the slave's
track tap ran 1.1 um from its hold tap. The extracted taps differed by 4 % on the master and 9 %
on the slave (``make wiring``), against 2 %. The taps were moved along their buses until each is
6.5 um long, and the slave's track tap was raised 1.4 um, which left 0.2 % and 0.5 %.

Drawing rule failures of the core and the blocks
------------------------------------------------

The first drawn core failed 16 of KLayout's checks (6 metal3 widths, 4 metal3 spacings, 2 metal3
areas, 4 metal4 widths), with Magic agreeing: metal3 slivers under 0.3 um
where a clock tap's riser met its line, metal3 spacing where the carried-down ``pre_p`` and
``pre_n`` met the preamplifier's load trunks, metal3 islands under the 0.24 um² minimum area in
the via stacks onto the slave's data buses, and metal4 slivers where a data line met its
riser. Each wire now runs 0.2 um past its joint, the trunks overlap by 1 um and the stacks carry
a taller metal3 pad. The first drawn macro failed KLayout on 28 metal3 islands of the same kind
and one metal2 spacing next to the trim DAC's pins, mended the same way and by moving the
``short_inputs`` via clear of the DAC; the next run found 7 more islands, under via3s that
joined a metal4 line to a metal4 trunk for nothing, which were removed. The first cuts of the converter (metal1 slivers, a tap at
the well edge, fingers placed with the wrong origin) and of the trim DAC (metal1 enclosure of a
tap contact) failed DRC too, each mended by redrawing that piece. The core's own row was first
judged on the converter's schematic, which an analog configuration does not sign off; the core's
configuration now loads the slave with the drawn converter.

Logic timing behind the clock gate
----------------------------------

The first flow run of the logic with its search registers behind ``sky130_fd_sc_hd__dlclkp_1``
and the ``recalibrate`` input ended at -1.55 ns of setup slack and -0.23 ns of hold slack, where
the ungated logic had met both. The same settings run again (``flow/config.mk`` of commit
a69f430 on the new logic) gave -1.52 and -0.22 ns, and its timing report shows both paths. The
setup path runs at the slow corner from the vote counter ``ones[0]`` through four of the kit's
half-adder cells, which synthesis had mapped the counter and the code's step onto, into
``trim[5]``, a set flip-flop (``dfstp_2``): 5.3 ns from its clock to that D pin in a 4 ns cycle.
The hold path runs from the ``decision`` port into ``decision_q``, whose clock arrives 1.25 ns
after ``clk`` through two buffers ahead of the gate, the gate and two buffers behind it, against
the 0.6 ns minimum input delay of ``decision``. A second run without the adder cells and with
Yosys's area script met the register paths and left -0.66 ns on the output ``trim[5]``: 1.26 ns
of clock latency, 1.18 ns from clock to output of its set flip-flop (``dfstp_1``) and 0.22 ns
through the output port's buffer, against the 2.0 ns after ``clk`` that ``trim``,
``short_inputs`` and ``done`` are given, and -0.26 ns of hold on ``decision`` as before.

Fix, in ``flow/``: the gated net is driven by the gate and one ``clkbuf_16`` placed at its
registers' centre (0.66 to 0.75 ns of latency), the tree builder skips ``clk``, set flip-flops
are not used, synthesis maps without the adder cells with the area script, and only the inputs
get port buffers. The flow then gave 0.141 ns of setup slack at the slow corner and 0.196 ns of
hold slack at the fast one, with no routing violation.

Logic power while holding
-------------------------

The gate-level activity of the routed logic while it holds the code gave 0.0615 mW with the
fast Liberty (1.95 V, -40 C), over the 0.05 mW aimed at, and 0.0445 mW with the slow one. Of
the 0.0615 mW, the four flip-flops that stay on the free-running ``clk`` (the reset
synchronizer and the two edge detectors) draw 12 uW each by their clock pins, the gate cell
7.6 uW and the ``decision`` input buffer 5.7 uW. The kit's flip-flops without reset draw the
same clock power as those with it (0.026 against 0.029 pJ a rising clock edge in the fast
Liberty), so no choice of cell reaches the aim while those four stay ungated, which they must
for a second start edge to be seen. It stays open in ``signoff/pending`` with its figure.

Common-mode tone through unequal pins
-------------------------------------

The decide pattern with both 50 ohm sources carrying a common-mode tone of 100 mV peak at
241 MHz around 1.1 V gave 5 wrong decisions of 24 at tt, ss_cold and ff_hot on the drawn macro
of commit a69f430. The ``pins`` bench gave 744 fF on ``inp`` and 460 fF on ``inn``, because both
short gates and their pin-side wells hung on ``inp``. Through the two sources the 284 fF of
difference turned the tone into 2.05 mV of differential input at the pins.

First attempt: each short gate split its fingers between the pins, so that each preamplifier gate
is driven from both, with the gn pair's bodies on ``inp`` and the gp pair's on ``inn``. The pins
then measured 721 fF each, within 0.4 fF, and the tone left 0.04 mV at the pins. But an input
that moved 0.9 ns before its edge at ss_cold, vcm 1.0 V gave 12 errors of 24 where the previous
short gave none (0.71 ns valid on commit ebe7597). With nothing changed but the bodies, moved to
their own gate's pin, the same run gave 0 errors (0.59 ns valid), so the margin went with the
wells on the opposite pin, whose node-side junctions tie each gate node to that pin.

Fix: the same split with each pair's bodies on its own gate's pin, as its series gate has them.
The pins measure 612 fF each (0.13 fF apart at tt), the tone leaves 0.04 to 0.07 mV at the pins
with no error at any corner, and inputs moving 0.85 ns before the edge decide without error
again at ss_cold (12 errors at 0.8 ns, as on the extracted core). The planted fault
``short_on_one_pin`` puts the short back on ``inp`` alone and gives 744 and 460 fF, 5 errors and
2.05 mV again (runs of 23 December 2026 on a copy of commit 5f3ad97).

Wrong decisions at 1 GS/s from the trim DAC
-------------------------------------------

``decide_fast`` gave 9 errors at ss_cold, vcm 1.0 V on the drawn macro, each a 1 mV test after
50 mV of the other sign, and ``out`` held the previous rail through the whole period. At a
failing edge the master held +4.15 mV where the input asked for -13 mV. With one block at a time
put back to its schematic, only the trim DAC (and the core) cleared the errors: 8 errors with the
macro's wires removed, 8 with the bias mirror or the converter from its schematic, 0 with the DAC
from its schematic, and 0 with the extracted DAC less its 137 capacitors on the group nodes.

Each steering switch of 0.15 um is a cascode with a gain of about 10, so each group node moved
14 to 16 mV with every swing of ``pre_p`` and ``pre_n``. In the drawn array those nodes carry
tracks the array's height, 8.6 to 36 fF each, recharged through the switch at 1.5 to 48 uA, so
50 ps before the edge the DAC's differential current was still 0.71 uA short (0.23 uA with the
schematic DAC), about 1 mV at the loads.

Fix: steering switches 0.3 um long. The group nodes move 5.7 to 6.1 mV and the shortfall falls
to 0.37 uA. Lengths of 0.25 to 0.5 um gave the same shortfall, and 1 um gave 3 errors again from
its own gate capacitance. ``decide_fast`` then gave 0 errors at every corner and common mode.

Trim step at ss and 85 C
------------------------

``make crossings`` on commit a69f430 gave a largest step under mismatch of 1.269 mV at ss_hot,
vcm 1.0 V, 2 of 64 values over 1.2 mV, with a nominal step of 1.052 mV. The preamplifier's gm is
lowest there, while the DAC's unit current is fixed by ``iref``, and the step at the 31 to 32
carry sat 7 % above the others (1.052 mV against about 0.98 mV). With nothing changed but the
0.3 um switches above, the nominal carry step fell to 1.012 mV and the largest step under
mismatch to 1.051 mV (runs of the ``trim`` bench at ss_hot on commits a0365ec and 91a6732); the
sinks' drain voltages were not probed.

Fix: the DAC's bias leg gives 23.1 uA instead of 25 uA (a 7.4 um leg), so every step is 7.5 %
smaller. ``make crossings`` on commit d02e1ba gave at most 0.995 mV under mismatch at ss_hot, and
the smallest span at ss_cold in CI stays above 20 mV (figures under "Performance" in the
datasheet).

Converter share of the valid time
---------------------------------

The drawn converter took 0.346 ns of the 0.552 ns valid time at ss_cold on its 100 uA tail, and
about 90 ps more than its schematic. A worst valid time of 0.45 ns was aimed at, without more
current. Four cuts fell short:

- an output inverter sized for ``out`` at half the supply, whose 3 um PMOS slowed the rise to
  90 % that the decision benches time: 0.544 ns at ss_cold, 0.568 ns at ss_hot;
- cross-coupled PMOS devices on the diode loads, 30 to 75 ps slower, since their hysteresis
  delays the switch on the slave's slow ramp;
- the mirror's output device halved, which saved static current and no time;
- two resized output inverters, 35 to 40 ps slower than one.

The kept cut has one inverter (6 um PMOS, 1.5 um NMOS), a 3 um input pair and a tighter drawing,
with the same currents. It took 17 to 38 ps off every corner and crossing: 0.534 ns at ss_cold
and 0.554 ns at ss_hot remain. On the ``converter`` bench the drawn cell is still 70 to 80 ps
slower than its schematic (0.191, 0.222 and 0.166 ns). Schematic runs with the extracted node
capacitances added one at a time gave about 8 ps/fF on the first stage's output and 3 ps/fF on
each diode node and on ``out``; adding the core's time, they put ss_hot near 0.45 ns even with
no wiring at all, an estimate from those runs rather than a run of the macro. The rest therefore
needs current in the core or the converter. The aim stays open in ``signoff/pending``.
