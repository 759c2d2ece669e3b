Crossing corners
================

The CI corners put slow transistors with the cold end and fast ones with the hot end. The
specification's ranges also allow the crossings below, which ``make crossings`` runs once,
outside CI, with each block's shortest benches. The corners are defined in
``bench/crossings/corners.toml``. The macro's benches simulate the flat extraction of the drawn
macro, and the ``preamp`` and ``latch`` benches the extracted preamplifier and latch. The figures
are those of the run of 23 December 2026 on commit d02e1ba; the later commits with this page
change no extracted netlist.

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
     - 0.554 ns
     - 0.496 ns
     - 0.438 ns
     - 0.544 ns
   * - ``decide_settling`` errors, input 1 ns before the edge (0)
     - 0
     - 0
     - 0
     - 0
   * - ``decide_settling`` latest valid time
     - 0.564 ns
     - 0.499 ns
     - 0.442 ns
     - 0.547 ns
   * - Threshold at code 32, vcm 1.0 / 1.2 V
     - 0.668 / 0.613 mV
     - 0.652 / 0.566 mV
     - 0.551 / 0.527 mV
     - 0.606 / 0.543 mV
   * - Trim span, smaller side (20 mV)
     - 27.52 mV
     - 27.01 mV
     - 24.40 mV
     - 25.05 mV
   * - Largest trim step, nominal (1.2 mV)
     - 0.936 mV
     - 0.918 mV
     - 0.828 mV
     - 0.850 mV
   * - Largest trim step, worst of 8 samples (1.2 mV)
     - 0.995 mV
     - 0.981 mV
     - 0.887 mV
     - 0.910 mV
   * - Trim monotonic (1)
     - 1
     - 1
     - 1
     - 1
   * - Input-referred noise, estimate from .noise (0.8 mV)
     - 0.213 mV
     - 0.247 mV
     - 0.187 mV
     - 0.221 mV
   * - Preamplifier gain, ``noise`` operating point, vcm 1.0 V
     - 5.00
     - 4.06
     - 5.55
     - 4.20
   * - Preamplifier output common mode, lowest
     - 1.193 V
     - 1.309 V
     - 1.284 V
     - 1.421 V
   * - Preamplifier gain alone, ``preamp`` (3.3)
     - 5.14
     - 4.15
     - 5.66
     - 4.30
   * - Gate-node settling, 63 % of a 50 mV step
     - 54 ps
     - 48 ps
     - 51 ps
     - 56 ps
   * - Latch regeneration time constant, ``latch`` (70 ps)
     - 55.0 ps
     - 61.2 ps
     - 44.1 ps
     - 58.8 ps

The largest step under mismatch comes closest to its limit at ``ss_hot``, where the
preamplifier's transconductance is lowest and each unit current moves the threshold most
(0.995 mV in sample 7 at vcm 1.0 V). The latest valid time is longest there too, 0.554 ns. The
regeneration time constant is longest with fast transistors at low supply, where the latch's
loop gain is lowest. No block stopped working and no row was missed, so no crossing was added
to the CI corners.
