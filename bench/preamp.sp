* cotlatch preamplifier gain bench
.param vdd=1.8 vcm=1.1

* supply and tail bias
vdd vdd 0 {vdd}
ibias vdd ibias 25u

* inputs at the common mode through 50 ohm, driven on the inp side for .ac
* and stepped 50 mV apart at 1 ns for the gate-node settling
vinp inp_source 0 dc {vcm} ac 1 pulse({vcm} {vcm+0.025} 1n 20p 20p 10n 20n)
vinn inn_source 0 dc {vcm} pulse({vcm} {vcm-0.025} 1n 20p 20p 10n 20n)
rinp inp_source inp 50
rinn inn_source inn 50

* short released, through the kit buffer that the logic drives it with
vshort short_source 0 0
xbuffer short_source 0 0 vdd vdd short_inputs sky130_fd_sc_hd__buf_1

xdut vdd 0 ibias inp inn short_inputs outp outn cotlatch_preamp

.control
* differential gain at low frequency
ac dec 1 1k 1k
let gain = mag(v(outp) - v(outn))
print gain

* time for the gate nodes to reach 63 percent of a 50 mV step, printed only
tran 2p 4n
let gate_difference = v(xdut.gp) - v(xdut.gn)
meas tran crossing when gate_difference=0.0316 rise=1
let gate_settling_ps = (crossing - 1.01n) * 1e12
print gate_settling_ps
.endc
.end
