# cotlatch

cotlatch is a self-calibrating clocked comparator for the quantizer bank of a radio receiver's
baseband ADC, on SKY130 at 1.8 V. It resolves 1 mV at 500 MS/s. A resistively loaded NMOS
preamplifier drives two current-mode latches in series, the master-slave pair of a static
divider carried from bipolar ECL into MOS current-mode logic, and a CML-to-CMOS converter drives
the digital side. At start-up the calibration logic shorts the inputs and runs a
successive-approximation search on a 6-bit trim DAC that injects into the preamplifier loads.

```
 inp ──┬─[input short]─┐         clkp/clkn (CML)
 inn ──┘               │          │            │
                   [preamp]──[master latch]──[slave latch]──[CML to CMOS]──> out
                    │loads ^                                          │
                [trim DAC]<── trim[5:0] ──[calibration logic]<── decision
 iref ─>[bias mirror]─> tails          clk, rst_n, enable ──> short_inputs, done
```

## Results

The preamplifier and the latch are drawn in Magic and simulated from their extracted layouts
(devices and wiring capacitance); the bias mirror, the trim DAC and the converter are xschem
schematics with junction areas and estimated wire loads, and the logic runs in ngspice through
d_cosim with Icarus. The figures below come from the CI run of 22 December 2026 (`.ci/run` in a
fresh clone, which runs `make test`), whose full table `signoff run` writes to
`build/signoff/cotlatch/spec/table.md`. The decide, trim and noise benches run at vcm 1.0 and
1.2 V at each corner, and the offset rows and the trim mismatch row run 8 fixed-seed mismatch
samples at each corner.

| figure | limit | tt | worst over corners | source | bench |
|---|---|---|---|---|---|
| function errors at 500 MS/s after calibration | 0 | 0 | 0 | extracted core | `function` |
| calibration cycles from enable to done | 64 | 45 | 45 | extracted core | `function` |
| total power deciding at 500 MS/s | 5 mW | 3.41 mW | (tt only) | extracted core | `function` |
| decision errors, threshold ±1 mV | 0 | 0 | 0 | extracted core | `decide` |
| latest valid time after the sampling edge | 1 ns | 0.451 ns | 0.507 ns (ss_cold, vcm 1.0 V) | extracted core | `decide` |
| decision errors, input moving 1 ns before the edge | 0 (own row) | 0 | 0 | extracted core | `decide_settling` |
| decision errors at 1 GS/s (stretch) | 0 | 0 | 0 | extracted core | `decide_fast` |
| trim span, smaller side | at least 20 mV | 26.41 mV | 23.41 mV (ss_cold, vcm 1.2 V) | extracted core | `trim` |
| largest trim step, nominal | 1.2 mV | 0.897 mV | 0.998 mV (ff_hot, vcm 1.0 V) | extracted core | `trim` |
| largest trim step, worst of 8 samples | 1.2 mV (own row) | 0.919 mV | 0.990 mV (ff_hot) | extracted core | `trim` |
| trim monotonic | 1 | 1 | 1 | extracted core | `trim` |
| input-referred noise, estimate from .noise | 0.8 mV | 0.208 mV | 0.250 mV (ff_hot, vcm 1.0 V) | extracted core | `noise` |
| offset after calibration, worst of 8 samples | 1.5 mV (0.7 mV stretch) | 0.379 mV | 0.379 mV (tt, ff_hot) | extracted core | `calibrate` |
| offset before trim, range over 8 samples | printed | 0.41 to 6.32 mV | 7.29 mV (ff_hot) | extracted core | `calibrate` |
| offset after calibration with a 20 MHz tone of 50 mV peak on each pin | 1.5 mV (own row) | 0.254 mV | 0.285 mV (ff_hot) | extracted core | `calibrate_tone` |
| preamplifier gain, cell alone | at least 3.3 | 5.07 | 4.31 (ff_hot) | extracted preamplifier | `preamp` |
| latch regeneration time constant, master loaded by the slave | 70 ps | 51.0 ps | 59.9 ps (ff_hot) | extracted latch | `latch` |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench takes the
output noise of the preamplifier and the master in track, loaded by the slave, over the
low-frequency gain. Device noise is absent from the transient benches, so the calibrated offset
above holds no noise in its votes; `doc/design_review.rst` bounds that part by hand. The idle
calibration logic adds clock power that the flow will report; it is not in the power figure
above. The same benches also ran once at the crossings of the specification's ranges (slow
transistors hot, fast transistors hot at 1.71 V, and each passive corner against the other
transistor corner), with every row met; `doc/crossings.rst` has those figures.

### Input settling

An input must have moved to its new value by 0.85 ns before the sampling edge. The
`decide_settling` bench, with the input moving 0.85 ns before each edge, gave 0 errors at
ss_cold with vcm 1.0 V, the slowest case, and 12 errors with 0.8 ns; at tt and ff_hot 0.7 ns
still gave 0 errors (extracted core, single runs of that bench with its advance changed). CI holds
the case at 1 ns, half a period at 500 MS/s, at every corner and both common modes.

### Drawn cells

![preamplifier](doc/plots/cotlatch_preamp.png) ![latch](doc/plots/cotlatch_latch.png)

The pictures are made by `doc/plots/layout.py` from the GDS that `make layout` builds. The
preamplifier (5120 um²) has a cross-quad input pair with dummies, side-by-side loads with dummy
ends, and the tail mirror and its diode in one array. Its input short is one row of four
switches for each side, drawn as mirror images, with the NMOS switches in isolated p-wells over
one deep n-well tied to `vdd`. The latch (440 um², used twice) has an interdigitated track pair,
a common-centroid cross pair, a symmetric clock pair and neutralizing dummies, with the tail and
its diode in one array, and is drawn mirror-symmetric about its output axis.

Extracted wiring capacitance of the core's signal nets, from `make layout`:

| net | positive side | negative side |
|---|---|---|
| preamplifier outputs (`pre_p`, `pre_n`) | 17.39 fF | 17.17 fF |
| preamplifier gates (`gp`, `gn`) | 43.00 fF | 43.08 fF |
| latch outputs (`qp`, `qn`; the master's `master_p`, `master_n`) | 17.21 fF | 17.17 fF |
| latch inputs (`dp`, `dn`) | 2.68 fF | 2.43 fF |

The threshold at code 32 of the nominal core, from the `decide` bench on the schematic
(`signoff sim signoff/cotlatch.toml decide --schematic`) and on the extracted layout (CI run),
differs by at most 0.063 mV, which is the offset that the layout adds:

| corner, vcm | schematic | extracted |
|---|---|---|
| tt, 1.0 V | 0.645 mV | 0.621 mV |
| tt, 1.2 V | 0.621 mV | 0.598 mV |
| ss_cold, 1.0 V | 0.598 mV | 0.598 mV |
| ss_cold, 1.2 V | 0.559 mV | 0.574 mV |
| ff_hot, 1.0 V | 0.699 mV | 0.762 mV |
| ff_hot, 1.2 V | 0.668 mV | 0.731 mV |

The drawn cells are simulated from the project's own Magic extraction (`layout/extract.tcl`),
which merges the parallel fingers of each device into one kit device, so a run takes a fraction
of the time of one device for each finger. `signoff` checks that netlist against the schematic
and against the capacitance of its own extraction.

## Using it

| port | dir | level |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `inp`, `inn` | in | 50 ohm source each, common mode 1.0 to 1.2 V, settled 0.85 ns before the sampling edge |
| `clkp`, `clkn` | in | CML, 0.7 to 1.1 V each side, 500 MHz; the rising edge of clkp - clkn samples |
| `iref` | in | 50 uA from a source tied to `vdd` |
| `trim[5:0]`, `short_inputs` | in | CMOS from the logic |
| `out` | out | CMOS, 1 when inp - inn is above the threshold, valid from at most 0.51 ns after the sampling edge (extracted core, every corner) until the next one |

The logic (`rtl/cotlatch_calibration.sv`) takes `clk` (250 MHz, rising 1.5 ns after every second
sampling edge), `rst_n`, `enable` and `decision` (from `out`) and drives `trim`, `short_inputs`
and `done`. A rising `enable` starts a calibration of 45 cycles; `done` stays high until the next
rising `enable`. While `short_inputs` is high both series gates of the input are open, both
preamplifier gates follow `inp`, and the trim DAC moves the threshold down by half a step, so the
held code leaves the threshold within half a step of zero. The trim DAC's bias line carries about
10 pF of unit gates: in a one-off power-up transient at tt (a 100 ns supply ramp from 0 V) it
reached 0.1 % of its final level 0.7 us after the ramp started, so start a calibration no sooner.

## Building and testing

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic,
Netgen, KLayout, Tcl 8.6 and `signoff`, the sign-off tool of this project. Only SIGNOFF PASS on
the last line of `signoff run` is signed off; SIGNOFF OPEN means that what failed is listed in
`signoff/pending`.

    make sim        # the function bench at tt
    make test       # the tcltest suite, then signoff run on each configuration in signoff/
    make crossings  # the shortest benches at the crossing corners, outside CI

`.ci/run` installs what it needs, runs `make test` and prints its own wall and CPU time. The CI
run named above, on commit 35ed64b, took 57.5 minutes of user and 1.0 minute of system CPU time,
8 min 18 s of wall time on 8 cores; on 2 cores that CPU time would take about half an hour
(an estimate, not a run on such a machine).

`signoff/pending` lists every row not met yet and every part not built yet, with its reason;
`make test` prints it before the sign-off. `doc/design_review.rst` keeps the review findings and
the runs that cover them, `doc/failures.rst` the design failures met so far, and
`doc/crossings.rst` the crossing runs.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bias, preamplifier with input short, trim DAC, latch, converter |
| `spice/` | `cotlatch_core` and the macro `cotlatch` |
| `layout/` | Magic scripts of the preamplifier and the latch, and their extraction |
| `rtl/` | calibration logic |
| `bench/` | benches, their fixtures, the logic's co-simulation subcircuit and the crossing corners |
| `tcl/` | measurement helpers, the ngspice driver, deck writing |
| `tests/` | tcltest suite, its cases, and the planted faults |
| `signoff/` | configurations, the specification's limits, the pending list |
| `doc/` | design review, design failure notes, crossing runs, layout pictures |
