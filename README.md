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
drawn or extracted yet. The figures are those of the CI run of 22 December 2026 (`make test` in a
fresh clone, `signoff run signoff/cotlatch.toml`), which writes the full table to
`build/signoff/cotlatch/spec/table.md`; a single bench runs with
`signoff sim signoff/cotlatch.toml BENCH --corner tt`. The decide, trim and noise benches run at
vcm 1.0 and 1.2 V at each corner; the offset rows run 8 fixed-seed mismatch samples at each corner.

| figure | limit | tt | worst over corners | bench |
|---|---|---|---|---|
| function errors at 500 MS/s after calibration | 0 | 0 | 0 | `function` |
| calibration cycles from enable to done | 64 | 45 | 45 | `function` |
| total power deciding at 500 MS/s | 5 mW | 3.41 mW | (tt only) | `function` |
| decision errors, threshold ±1 mV | 0 | 0 | 0 | `decide` |
| latest valid time after the sampling edge | 1 ns | 0.387 ns | 0.437 ns (ss_cold, vcm 1.0 V) | `decide` |
| decision errors at 1 GS/s (stretch) | 0 | 0 | 12 (ss_cold, vcm 1.0 V), missed | `decide_fast` |
| trim span each way | at least 20 mV | 27.0 mV | 23.1 mV (ss_cold, vcm 1.2 V) | `trim` |
| largest trim step | 1.2 mV | 0.94 mV | 1.05 mV (ff_hot, vcm 1.0 V) | `trim` |
| trim monotonic | 1 | 1 | 1 | `trim` |
| input-referred noise (estimate from .noise) | 0.8 mV | 0.257 mV | 0.310 mV (ff_hot, vcm 1.0 V) | `noise` |
| offset after calibration, worst of 8 samples | 1.5 mV (0.7 mV stretch) | 0.493 mV | 0.591 mV (ff_hot) | `calibrate` |
| offset before trim, worst of 8 samples | printed | 3.54 mV | 4.72 mV (ff_hot) | `calibrate` |
| offset after calibration with a 20 MHz tone of 50 mV peak on each pin | 1.5 mV (own row) | | 0.308 mV (ff_hot) | `calibrate_tone` |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench takes the
output noise of the preamplifier and the master in track, loaded by the slave, over the
low-frequency gain. Device noise is absent from the transient benches, so the calibrated offset
above holds no noise in its votes; `doc/design_review.rst` bounds that part by hand. The idle
calibration logic adds clock power that the flow will report; it is not in the power figure
above.

## Using it

| port | dir | level |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V |
| `inp`, `inn` | in | 50 ohm source each, common mode 1.0 to 1.2 V |
| `clkp`, `clkn` | in | CML, 0.7 to 1.1 V each side, 500 MHz; the rising edge of clkp - clkn samples |
| `iref` | in | 50 uA from a source tied to `vdd` |
| `trim[5:0]`, `short_inputs` | in | CMOS from the logic |
| `out` | out | CMOS, 1 when inp - inn is above the threshold, valid from at most 0.44 ns after the sampling edge (schematic, every corner) until the next one |

The logic (`rtl/cotlatch_calibration.sv`) takes `clk` (250 MHz, rising 1.5 ns after every second
sampling edge), `rst_n`, `enable` and `decision` (from `out`) and drives `trim`, `short_inputs`
and `done`. A rising `enable` starts a calibration of 45 cycles; `done` stays high until the next
rising `enable`. While `short_inputs` is high the trim DAC moves the threshold down by half a
step, so the held code leaves the threshold within half a step of zero.

## Building and testing

You need the SKY130 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, xschem, Tcl 8.6
and `signoff`, the sign-off tool of this project. Only SIGNOFF PASS on the last line of
`signoff run` is signed off; SIGNOFF OPEN means that what failed is listed in `signoff/pending`.

    make sim     # the function bench at tt
    make test    # the tcltest suite, then signoff run on each configuration in signoff/

`signoff/pending` lists every row not met yet and every part not built yet, with its reason;
`make test` prints it before the sign-off.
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
