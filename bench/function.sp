* cotlatch function bench
.include logic/cosim.sp

.param vdd=1.8 vcm=1.1
.param period=2n edge=1n offset=0

.include fixture/macro.sp

* calibration logic, on the logic clock
xlogic vdd 0 clk rst_n enable out trim0 trim1 trim2 trim3 trim4 trim5 short_inputs done cotlatch_logic

* reset released at 8.5 ns and enable raised at 16.5 ns, both on falling clk edges
vreset rst_n 0 pwl(0 0 8.475n 0 8.525n {vdd})
venable enable 0 pwl(0 0 16.475n 0 16.525n {vdd})

* +10 mV while calibrating, then tests of 2.5 mV each after 50 mV of the other sign,
* sampled on the 24 edges from 273 ns
vpattern pattern 0 pwl(0 10m
+ 271.2n 10m 271.25n -50m
+ 273.2n -50m 273.25n 2.5m
+ 275.2n 2.5m 275.25n 50m
+ 277.2n 50m 277.25n -2.5m
+ 279.2n -2.5m 279.25n 50m
+ 281.2n 50m 281.25n -2.5m
+ 283.2n -2.5m 283.25n -50m
+ 285.2n -50m 285.25n 2.5m
+ 287.2n 2.5m 287.25n -50m
+ 289.2n -50m 289.25n 2.5m
+ 291.2n 2.5m 291.25n 50m
+ 293.2n 50m 293.25n -2.5m
+ 295.2n -2.5m 295.25n -50m
+ 297.2n -50m 297.25n 2.5m
+ 299.2n 2.5m 299.25n 50m
+ 301.2n 50m 301.25n -2.5m
+ 303.2n -2.5m 303.25n 50m
+ 305.2n 50m 305.25n -2.5m
+ 307.2n -2.5m 307.25n 50m
+ 309.2n 50m 309.25n -2.5m
+ 311.2n -2.5m 311.25n -50m
+ 313.2n -50m 313.25n 2.5m
+ 315.2n 2.5m 315.25n -50m
+ 317.2n -50m 317.25n 2.5m)

.control
tran 10p 321n 0 20p
meas tran supply_level find v(vdd) at=1n
let half = supply_level/2

* clk edges from the first one after enable to the one that raised done
meas tran done_at when v(done)=$&half rise=1
let cycles = floor((done_at - 18.5n)/4n) + 1
print cycles

* code held after calibration
meas tran bit0 find v(trim0) at=270n
meas tran bit1 find v(trim1) at=270n
meas tran bit2 find v(trim2) at=270n
meas tran bit3 find v(trim3) at=270n
meas tran bit4 find v(trim4) at=270n
meas tran bit5 find v(trim5) at=270n
let code = floor((bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5)/supply_level + 0.5)
print code

* supply power over the decisions, reference and buffers included
meas tran supply avg i(vdd) from=273n to=321n
let power_mw = -1000*supply*supply_level
print power_mw

* record clock and output for the decisions
let clock = v(clkp) - v(clkn)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt clock v(out)
.endc
.end
