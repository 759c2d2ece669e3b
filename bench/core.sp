* cotlatch core decision bench
.param vdd=1.8 vcm=1.1 edge=1n period=2n

* Gear integration, as in the macro benches, damps the latches' fast modes
.option method=gear maxord=2

* supply and bias lines
vdd vdd 0 {vdd}
ipreamp vdd ipreamp 25u
imaster vdd imaster 25u
islave vdd islave 20u

* mimic the trim DAC at mid code, which sinks half of its 95 uA from each load
ipre_p pre_p 0 47.5u
ipre_n pre_n 0 47.5u

* CML clock, 0.7 to 1.1 V a side through 50 ohm, 40 ps 10-90 % edges
vclkp clkp_source 0 pulse(0.7 1.1 {edge-25p} 50p 50p {period/2-50p} {period})
vclkn clkn_source 0 pulse(1.1 0.7 {edge-25p} 50p 50p {period/2-50p} {period})
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* differential input through 50 ohm: -50 mV, +1 mV, +50 mV, -1 mV on the first four edges
* Each level starts 0.2 ns after the edge before it.
vpattern pattern 0 pwl(0 -50m 1.2n -50m 1.25n 1m 3.2n 1m 3.25n 50m 5.2n 50m 5.25n -1m)
binp inp_source 0 v = {vcm} + v(pattern)/2
binn inn_source 0 v = {vcm} - v(pattern)/2
rinp inp_source inp 50
rinn inn_source inn 50

* short released, through the kit buffer that the logic drives it with
vshort short_source 0 0
xbuffer short_source 0 0 vdd vdd short_inputs sky130_fd_sc_hd__buf_1

xdut vdd 0 inp inn clkp clkn short_inputs ipreamp imaster islave pre_p pre_n qp qn cotlatch_core

* load the slave with the converter, its output with 10 fF
iconverter vdd iconverter 25u
xconverter vdd 0 iconverter qp qn out cotlatch_converter
cout out 0 10f

.control
save clkp clkn qp qn
tran 1p 8n 0 5p

* time the slave output to 0.2 V of the right sign after the +1 mV and -1 mV edges
let output = v(qp) - v(qn)
meas tran edge_up when v(clkp)=v(clkn) rise=2
meas tran edge_down when v(clkp)=v(clkn) rise=4
meas tran cross_up when output=0.2 rise=1 td=2.9n
meas tran cross_down when output=-0.2 fall=1 td=6.9n
let delay_up = (cross_up - edge_up) * 1e12
let delay_down = (cross_down - edge_down) * 1e12
let decision_ps = (delay_up + delay_down + abs(delay_up - delay_down))/2
print delay_up delay_down decision_ps
.endc
.end
