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

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated
wire loads, SPICE upper levels, the logic in ngspice through d_cosim with Icarus). Nothing is
drawn or extracted yet. Each figure names the bench run that made it, through
`signoff sim signoff/cotlatch.toml BENCH`; CI repeats every one of them through `signoff run`,
which writes the full table to `build/signoff/cotlatch/spec/table.md`.

| figure | limit | tt | worst over corners | source and run |
|---|---|---|---|---|
| function errors at 500 MS/s after calibration | 0 | 0 | | schematic, `function` at tt |
| calibration cycles from enable to done | 64 | 45 | | schematic, `function` at tt |
| total power deciding at 500 MS/s | 5 mW | 3.45 mW | | schematic, `function` at tt |
| decision errors, threshold ±1 mV | 0 | 0 | 0 | schematic, `decide` at every corner, vcm 1.0 and 1.2 V |
| latest valid time after the sampling edge | 1 ns | 0.434 ns | 0.578 ns (ff_hot) | schematic, `decide` |
| decision errors at 1 GS/s (stretch) | 0 | 0 | 12 (ss_cold, vcm 1.0 V) | schematic, `decide_fast`, missed |
| trim span each way | at least 20 mV | 27.0 mV | 23.1 mV (ss_cold) | schematic, `trim` |
| largest trim step | 1.2 mV | 0.94 mV | 1.05 mV (ff_hot) | schematic, `trim` |
| trim monotonic | 1 | 1 | 1 | schematic, `trim` |
| input-referred noise (estimate from .noise) | 0.8 mV | 0.29 mV | 0.353 mV (ff_hot) | schematic, `noise` |
| offset after calibration, nominal sample | 1.5 mV | 0.483 mV | | schematic, `calibrate` at tt without mismatch |
| offset after calibration with a 20 MHz tone of 50 mV on each pin | 1.5 mV | | 0.454 mV at ss_cold | schematic, `calibrate_tone` at ss_cold without mismatch |
| offset before trim, nominal sample | printed | 0.020 mV | | schematic, `calibrate` at tt without mismatch |

The offset rows are judged on 8 fixed-seed mismatch samples at tt, ss_cold and ff_hot by
`signoff run`; their figures are in its table. The noise figure is an estimate: ngspice has no
periodic noise analysis, so the bench takes the output noise of the preamplifier and the master
in track, loaded by the slave, over the low-frequency gain. The idle calibration logic adds clock
power that the flow will report; it is not in the power figure above.

## Using it

| port | dir | level |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `inp`, `inn` | in | 50 ohm source each, common mode 1.0 to 1.2 V |
| `clkp`, `clkn` | in | CML, 0.7 to 1.1 V each side, 500 MHz; the rising edge of clkp - clkn samples |
| `iref` | in | 50 uA from a source tied to `vdd` |
| `trim[5:0]`, `short_inputs` | in | CMOS from the logic |
| `out` | out | CMOS, 1 when inp - inn is above the threshold, valid from at most 0.6 ns after the sampling edge (schematic, every corner) until the next one |

The logic (`rtl/cotlatch_calibration.sv`) takes `clk` (250 MHz, rising 1.5 ns after every second
sampling edge), `rst_n`, `enable` and `decision` (from `out`) and drives `trim`, `short_inputs`
and `done`. A rising `enable` starts a calibration of 45 cycles; `done` stays high until the next
rising `enable`.

## Building and testing

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, xschem, Tcl 8.6
and `signoff`, the sign-off tool of this project. Only SIGNOFF PASS on the last line of
`signoff run` is signed off; SIGNOFF OPEN means that what failed is listed in `signoff/pending`.

    make sim     # the function bench at tt
    make test    # the tcltest suite, then signoff run on each configuration in signoff/

`signoff/pending` lists every row not met yet and every part not built yet, with its reason.
`doc/design_review.rst` keeps the review findings and the runs that cover them, and
`doc/failures.rst` the design failures met so far.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bias, preamplifier with input short, trim DAC, latch, converter |
| `spice/` | `cotlatch_core` and the macro `cotlatch` |
| `rtl/` | calibration logic |
| `bench/` | benches, their fixtures and the logic's co-simulation subcircuit |
| `tcl/` | measurement helpers, the ngspice driver, deck writing |
| `tests/` | tcltest suite, its cases, and the planted faults |
| `signoff/` | configuration, the specification's limits, the pending list |
| `doc/` | design review and design failure notes |
