Design failures
===============

Each entry is a design failure met while the circuit was built, with its cause and the fix. The
runs named are the project's own benches at the corner given, all on the schematic, since
nothing is drawn or modelled yet.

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
