* cotlatch macro decision bench
.param vdd=1.8 vcm=1.1
.param period=2n edge=1n offset=0
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1 short=0

.include fixture/macro.sp
.include fixture/code.sp

* -50 mV, +2.5 mV, +50 mV, -2.5 mV, +200 mV and -200 mV on the first six sampling edges, at
* code 100000
* Each level starts 0.2 ns after the edge before it; 2.5 mV clears the untrimmed nominal
* threshold at this code.
vpattern pattern 0 pwl(0 -50m 1.2n -50m 1.25n 2.5m 3.2n 2.5m 3.25n 50m 5.2n 50m 5.25n -2.5m
+ 7.2n -2.5m 7.25n 200m 9.2n 200m 9.25n -200m)

.control
save clkp clkn out vdd xdut.xcore.qp xdut.xcore.qn
tran 1p 12.5n 0 5p

* time out to half the supply after the +2.5 mV and -2.5 mV edges
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran edge_up when v(clkp)=v(clkn) rise=2
meas tran edge_down when v(clkp)=v(clkn) rise=4
meas tran out_up when v(out)=$&half rise=1 td=2.9n
meas tran out_down when v(out)=$&half fall=1 td=6.9n
let valid_up = (out_up - edge_up) * 1e9
let valid_down = (out_down - edge_down) * 1e9
let valid_ns = (valid_up + valid_down + abs(valid_up - valid_down))/2

* split each valid time at the slave's outputs reaching 0.2 V of the right sign
let slave = v(xdut.xcore.qp) - v(xdut.xcore.qn)
meas tran slave_up when slave=0.2 rise=1 td=2.9n
meas tran slave_down when slave=-0.2 fall=1 td=6.9n
let core_up = (slave_up - edge_up) * 1e9
let core_down = (slave_down - edge_down) * 1e9
let converter_up = (out_up - slave_up) * 1e9
let converter_down = (out_down - slave_down) * 1e9
let core_ns = (core_up + core_down + abs(core_up - core_down))/2
let converter_ns = (converter_up + converter_down + abs(converter_up - converter_down))/2
print valid_up valid_down valid_ns

* time out leaving its rail after the 200 mV edges, the earliest change that the logic sees
meas tran edge_large_up when v(clkp)=v(clkn) rise=5
meas tran edge_large_down when v(clkp)=v(clkn) rise=6
let low_band = 0.1*supply
let high_band = 0.9*supply
meas tran leave_low when v(out)=$&low_band rise=1 td=8.9n
meas tran leave_high when v(out)=$&high_band fall=1 td=10.9n
let change_up = (leave_low - edge_large_up) * 1e9
let change_down = (leave_high - edge_large_down) * 1e9
let earliest_change_ns = (change_up + change_down - abs(change_up - change_down))/2
print change_up change_down earliest_change_ns
print core_up converter_up core_down converter_down core_ns converter_ns
.endc
.end
