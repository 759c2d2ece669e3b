Design failures
===============

Each entry is a design failure met while the circuit was built, with its cause and the fix. The
runs named are the project's own benches at the corner given.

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
