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

Every row of the specification is met at tt, ss_cold and ff_hot, with the whole macro simulated
from the flat extraction of its drawn layout: the core (preamplifier, master and slave), the trim
DAC, the bias mirror and the converter, with every wire between them. The comparator decides
1 mV at 500 MS/s with no error, calibrates in 46 cycles, follows a drift of the offset with a
recalibration from the held code, and gates its logic's clock while it holds the code. The
real-number model agrees with the extracted transistors within 2.1 % on the decision time at
1 mV. The logic passes its own bench, its reset test and the stock OpenROAD flow with no
violation and no negative slack. Every drawn cell, the core and the macro are DRC and LVS clean,
and the macro (93.6 by 141.1 um) comes with a LEF abstract and an xschem symbol. Its input pins
are mirror images, so a common-mode tone through two equal sources stays common.

| figure | limit | worst of tt, ss_cold, ff_hot | source |
|---|---|---|---|
| decision errors, 1 mV after 50 mV, 500 MS/s | 0 | 0 | extracted macro |
| output valid after the sampling edge | 1 ns | 0.534 ns | extracted macro |
| decision errors at 1 GS/s | 0, stretch | 0 | extracted macro |
| decision errors with a 100 mV common-mode tone at 241 MHz | 0, own row | 0 | extracted macro |
| that tone's differential disturbance at the pins | 0.2 mV, own row | 0.069 mV | extracted macro |
| `inp` and `inn` capacitance, difference | 744 fF and 5 fF, own rows | 612 fF, 0.13 fF | extracted macro |
| aperture delay | printed, own row | 156 to 268 ps | extracted macro |
| calibration, enable to done | 64 cycles | 46 cycles | extracted macro with the logic |
| offset after calibration, 24 mismatch samples | 1.5 mV | 0.441 mV | extracted macro with the logic |
| recalibration after a drift of four steps up | 40 cycles, own row | 40 cycles | extracted macro with the logic |
| offset after that recalibration | 1.5 mV, own row | 0.285 mV | extracted macro with the logic |
| the same with a 20 MHz tone of 50 mV peak on each pin | 1.5 mV, own row | 0.996 mV | extracted macro with the logic |
| trim step, worst of 8 mismatch samples | 1.2 mV, own row | 0.945 mV | extracted macro |
| input-referred noise (estimate) | 0.8 mV rms | 0.243 mV rms | extracted macro |
| converter delay from a CML step | 0.4 ns, own row | 0.301 ns | extracted converter |
| macro power at tt | 5 mW | 3.48 mW | extracted macro |
| logic power, holding / calibrating | printed, 0.05 mW aimed at holding | 0.0615 / 0.825 mW | routed logic, gate-level activity |
| model decision time error at 1 mV | 20 % | 2.02 % | model against extracted macro |

At the crossing corners outside CI (`make crossings`, see "Crossing corners") the output is valid
within 0.554 ns at ss and 85 C, and the trim step under mismatch stays within 0.995 mV. The
0.45 ns aimed at for a bank's copy is not reached; it stays in `signoff/pending`.

With the logic, the macro and logic draw 3.54 mW at tt while the code is held and 4.30 mW at
most while it calibrates, against the specification's 5 mW. The logic's power while holding
misses the 0.05 mW aimed at with the fast Liberty, because the four flip-flops that stay on the
free clock draw 48 uW there.

`doc/datasheet.rst` is the user guide: ports, timing, calibration, every figure at each corner
with its limit, source and bench, the offset of each sample before and after trim, the model and
its long runs, and the plots. The figures come from the CI run of 23 December 2026 on commit
a5bad8b (`.ci/run` in a fresh clone, which runs `make test`), whose full table `signoff run`
writes to `build/signoff/cotlatch/spec/table.md`. The model's long records come from
`make model-runs` on commit 286f1a9, and the calibrations and recalibrations with faster tones
and the later inputs from one run each of `make recalibration-tones` and `make short-margins`.

## Building and testing

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic,
Netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD, Tcl 8.6 and
`signoff`, the sign-off tool of this project. Only SIGNOFF PASS on the last line of
`signoff run` is signed off; SIGNOFF OPEN means that what failed is listed in `signoff/pending`.

    make layout       # the drawn cells, the core and the macro, with the macro's LEF abstract
    make wiring       # the wiring capacitance that the core and the macro add, with its bounds
    make sim          # the function bench at tt
    make test         # the tcltest suite, the wiring bounds, then signoff run on each configuration in signoff/
    make crossings    # the shortest benches at the crossing corners, outside CI
    make model-runs   # the model's long calibration, recalibration and error-rate records, outside CI
    make recalibration-tones  # recalibrations with 50 mV tones at 20, 60 and 125 MHz at tt, outside CI
    make short-margins        # calibrations with 60 and 125 MHz tones, and inputs moving 0.95 to 0.8 ns before the edge, outside CI

`.ci/run` installs what it needs, runs `make test` and prints its own wall and CPU time. The CI
run named above, on commit a5bad8b with an empty home folder, took 36.5 minutes of user and
1.2 minutes of system CPU time, 6 min 25 s of wall time on 8 cores. On 2 cores that CPU time
would take about 19 minutes (an estimate, not a run on such a machine).

The model's corner file is written by `tclsh model/corners.tcl build/signoff/cotlatch` after a
sign-off run. The datasheet's curves are drawn by `python3 doc/plots/datasheet.py` from the same
folder and need matplotlib (`pip install matplotlib`); the layout pictures by
`python3 doc/plots/layout.py` after `make layout`, with KLayout's Python module.

`signoff/pending` lists every row not met yet and every part not built yet, with its reason;
`make test` prints it before the sign-off. `doc/design_review.rst` keeps the review findings and
the runs that cover them, `doc/failures.rst` the design failures met so far, and
`doc/crossings.rst` the crossing runs.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bias, preamplifier with input short, trim DAC, latch, converter; the macro's symbol |
| `spice/` | `cotlatch_core` and the macro `cotlatch` |
| `layout/` | Magic scripts of every block, the core and the macro, their extraction, and the wiring capacitance report |
| `rtl/` | calibration logic |
| `model/` | real-number model of the macro, its corner file and the generator of that file |
| `flow/` | stock OpenROAD flow of the logic on sky130hd |
| `bench/` | benches, their fixtures, the logic's benches, the model's benches and the crossing corners |
| `tcl/` | measurement helpers, the ngspice driver, deck writing, the model fit |
| `tests/` | tcltest suite, its cases, and the planted faults |
| `signoff/` | configurations, the specification's limits, the pending list |
| `doc/` | datasheet, design review, design failure notes, crossing runs, plots |
