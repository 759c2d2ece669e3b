* cotlatch function bench
.include logic/cosim.sp

.param vdd=1.8 vcm=1.1
.param period=2n edge=1n offset=0

.include fixture/macro.sp

* calibration logic, on the logic clock, with recalibrate held low
xlogic vdd 0 clk rst_n enable 0 out trim0 trim1 trim2 trim3 trim4 trim5 short_inputs done cotlatch_logic

* reset released at 8.5 ns and enable raised at 16.5 ns, both on falling clk edges
vreset rst_n 0 pwl(0 0 8.475n 0 8.525n {vdd})
venable enable 0 pwl(0 0 16.475n 0 16.525n {vdd})

* +10 mV while calibrating, and +50 mV while the short releases at 194.5 ns
* Done rises at 198.5 ns, and the tests start on the first sampling edge after
* it: -2.5 mV at 199 ns, while the input chain is still leaving the short and
* the 50 mV, then 2.5 mV after 50 mV of the other sign on the 24 edges from 201 ns.
vpattern pattern 0 pwl(0 10m
+ 193.2n 10m 193.25n 50m
+ 197.2n 50m 197.25n -2.5m
+ 199.2n -2.5m 199.25n -50m
+ 201.2n -50m 201.25n 2.5m
+ 203.2n 2.5m 203.25n 50m
+ 205.2n 50m 205.25n -2.5m
+ 207.2n -2.5m 207.25n 50m
+ 209.2n 50m 209.25n -2.5m
+ 211.2n -2.5m 211.25n -50m
+ 213.2n -50m 213.25n 2.5m
+ 215.2n 2.5m 215.25n -50m
+ 217.2n -50m 217.25n 2.5m
+ 219.2n 2.5m 219.25n 50m
+ 221.2n 50m 221.25n -2.5m
+ 223.2n -2.5m 223.25n -50m
+ 225.2n -50m 225.25n 2.5m
+ 227.2n 2.5m 227.25n 50m
+ 229.2n 50m 229.25n -2.5m
+ 231.2n -2.5m 231.25n 50m
+ 233.2n 50m 233.25n -2.5m
+ 235.2n -2.5m 235.25n 50m
+ 237.2n 50m 237.25n -2.5m
+ 239.2n -2.5m 239.25n -50m
+ 241.2n -50m 241.25n 2.5m
+ 243.2n 2.5m 243.25n -50m
+ 245.2n -50m 245.25n 2.5m)

.control
tran 10p 249n 0 20p
meas tran supply_level find v(vdd) at=1n
let half = supply_level/2

* clk edges from the first one after enable to the one that raised done
meas tran done_at when v(done)=$&half rise=1
let cycles = floor((done_at - 18.5n)/4n) + 1
print cycles

* code held after calibration
meas tran bit0 find v(trim0) at=198n
meas tran bit1 find v(trim1) at=198n
meas tran bit2 find v(trim2) at=198n
meas tran bit3 find v(trim3) at=198n
meas tran bit4 find v(trim4) at=198n
meas tran bit5 find v(trim5) at=198n
let code = floor((bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5)/supply_level + 0.5)
print code

* supply power over the decisions, reference and buffers included
meas tran supply avg i(vdd) from=199n to=249n
let power_mw = -1000*supply*supply_level
print power_mw

* record clock and output for the decisions
let clock = v(clkp) - v(clkn)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt clock v(out)
.endc
.end
