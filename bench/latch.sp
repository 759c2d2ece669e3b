* cotlatch latch regeneration bench
.param vdd=1.8 overdrive=2m edge=0.5n
.param resistance=1350 side=347u

* Each preamplifier side carries half its 600 uA tail and half the trim DAC's 95 uA.

* feed the supply and the bias lines of master and slave
vdd vdd 0 {vdd}
imaster vdd imaster 25u
islave vdd islave 20u

* drive the CML clock, 0.7 to 1.1 V a side through 50 ohm, one rising edge of 40 ps 10-90 %
vclkp clkp_source 0 pwl(0 0.7 {edge-25p} 0.7 {edge+25p} 1.1)
vclkn clkn_source 0 pwl(0 1.1 {edge-25p} 1.1 {edge+25p} 0.7)
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* mimic the preamplifier outputs: its kit loads to vdd, each drawing its side current
* The overdrive is set by current, so the two runs keep their exact ratio at every
* resistor corner while the volts follow the load.
xloadp pre_p vdd 0 sky130_fd_pr__res_high_po W=1.41 L=4.7 mult=1 m=1
xloadn pre_n vdd 0 sky130_fd_pr__res_high_po W=1.41 L=4.7 mult=1 m=1
ipre_p pre_p 0 {side - overdrive/(2*resistance)}
ipre_n pre_n 0 {side + overdrive/(2*resistance)}

* load the master, which regenerates on the rising clkp edge, with the slave turning transparent
xmaster vdd 0 imaster pre_p pre_n clkn clkp master_p master_n cotlatch_latch
xslave vdd 0 islave master_p master_n clkp clkn slave_p slave_n cotlatch_latch

* start the slave holding the opposite decision
* Left balanced by the operating point, the slave resolves at a time set by numerical
* noise and moves the master's delays by several ps.
.ic v(slave_p)={vdd - 0.2 - 0.2*sgn(overdrive)} v(slave_n)={vdd - 0.2 + 0.2*sgn(overdrive)}

.control
* Each overdrive runs in both signs, so a small offset of the drawn cell cancels to
* first order in the sum of delays.
set level = 0.2

* time the master output to 0.2 V at 2 mV of overdrive
set small_total = 0
foreach drive 2m -2m
  alterparam overdrive = $drive
  reset
  tran 0.5p 1.5n 0 1p
  meas tran clock_edge when v(clkp)=v(clkn) rise=1
  let output = abs(v(master_p) - v(master_n))
  meas tran crossing when output=$level rise=1
  let total = $small_total + crossing - clock_edge
  set small_total = "$&total"
end

* time the same level at 5 mV
set large_total = 0
foreach drive 5m -5m
  alterparam overdrive = $drive
  reset
  tran 0.5p 1.5n 0 1p
  meas tran clock_edge when v(clkp)=v(clkn) rise=1
  let output = abs(v(master_p) - v(master_n))
  meas tran crossing when output=$level rise=1
  let total = $large_total + crossing - clock_edge
  set large_total = "$&total"
end

* fit the exponential growth from the delay difference
let delay_2mv_ps = 1e12*$small_total/2
let delay_5mv_ps = 1e12*$large_total/2
let tau_ps = (delay_2mv_ps - delay_5mv_ps)/log(2.5)
print delay_2mv_ps delay_5mv_ps tau_ps
.endc
.end
