Crossing corners
================

The CI corners put slow transistors with the cold end and fast ones with the hot end. The
specification's ranges also allow the crossings below, which ``make crossings`` runs once,
outside CI, with each block's shortest benches. The corners are defined in
``bench/crossings/corners.toml``; the preamplifier and the latch are simulated from their
extracted layouts, every other block from its schematic. The figures are those of the run of
22 December 2026 on the design as committed with this page.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_hot``
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ``ff_hot_low_supply``
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.8 V
     - 27 C
     - high
   * - ``ss_rc_low``
     - ss
     - 1.8 V
     - 27 C
     - low

Every bench ran at vcm 1.0 and 1.2 V except the latch bench, which has no input common mode.
The trim bench also ran its 8 mismatch samples at each corner and common mode, since its
``trim_step_mismatch`` row has samples.

Results
-------

Every row held at every crossing. The figures are the worst of the two common modes unless a
column says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ``ss_hot``
     - ``ff_hot_low_supply``
     - ``ff_rc_high``
     - ``ss_rc_low``
   * - ``decide`` errors (0)
     - 0
     - 0
     - 0
     - 0
   * - ``decide`` latest valid time (1 ns)
     - 0.537 ns
     - 0.473 ns
     - 0.408 ns
     - 0.517 ns
   * - ``decide_settling`` errors, input 1 ns before the edge (0)
     - 0
     - 0
     - 0
     - 0
   * - ``decide_settling`` latest valid time
     - 0.547 ns
     - 0.474 ns
     - 0.410 ns
     - 0.521 ns
   * - Threshold at code 32, vcm 1.0 / 1.2 V
     - 0.770 / 0.684 mV
     - 0.660 / 0.699 mV
     - 0.613 / 0.629 mV
     - 0.699 / 0.606 mV
   * - Trim span, smaller side (20 mV)
     - 29.17 mV
     - 28.82 mV
     - 26.13 mV
     - 26.74 mV
   * - Largest trim step, nominal (1.2 mV)
     - 1.020 mV
     - 0.982 mV
     - 0.889 mV
     - 0.909 mV
   * - Largest trim step, worst of 8 samples (1.2 mV)
     - 1.125 mV
     - 1.022 mV
     - 0.927 mV
     - 0.972 mV
   * - Trim monotonic (1)
     - 1
     - 1
     - 1
     - 1
   * - Input-referred noise, estimate from .noise (0.8 mV)
     - 0.223 mV
     - 0.256 mV
     - 0.192 mV
     - 0.229 mV
   * - Preamplifier gain, ``noise`` operating point, vcm 1.0 V
     - 4.85
     - 3.96
     - 5.47
     - 4.12
   * - Preamplifier output common mode, lowest
     - 1.213 V
     - 1.319 V
     - 1.290 V
     - 1.429 V
   * - Preamplifier gain alone, ``preamp`` (3.3)
     - 5.14
     - 4.15
     - 5.66
     - 4.30
   * - Gate-node settling, 63 % of a 50 mV step
     - 56 ps
     - 49 ps
     - 51 ps
     - 59 ps
   * - Latch regeneration time constant, ``latch`` (70 ps)
     - 55.0 ps
     - 61.2 ps
     - 44.1 ps
     - 58.8 ps

The largest step under mismatch comes closest to its limit at ``ss_hot``, where the
preamplifier's transconductance is lowest and each unit current moves the threshold most
(1.125 mV in sample 2 at vcm 1.0 V, against 1.009 mV at ``ff_hot`` in CI). The regeneration
time constant is longest with fast transistors at low supply, where the latch's loop gain is
lowest. No block stopped working and no row was missed, so no crossing was added to the CI
corners.
