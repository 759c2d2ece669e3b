* cotlatch trim bench
.include ../spice/cotlatch_core.spice
.include ../spice/cotlatch.spice

.param vdd=1.8 vcm=1.1
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 short=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* clock held low, so the master tracks and the slave holds
vclkp clkp_source 0 0.7
vclkn clkn_source 0 1.1
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* differential input through 50 ohm
vdiff diff 0 0
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

* trim code and short through the kit buffers
.include fixture/code.sp

xdut vdd 0 inp inn clkp clkn iref trim0 trim1 trim2 trim3 trim4 trim5 short_inputs out cotlatch
cout out 0 10f

.control
* read the supply once, since the code levels follow it
op
let measured = v(vdd)
set supply = "$&measured"
destroy all

* find the null of code 0 on a coarse sweep
dc vdiff -60m 60m 1m
let master = v(xdut.xcore.master_p) - v(xdut.xcore.master_n)
meas dc coarse when master=0
set guess = "$&coarse"
set step = "0"
destroy all

* null the master output for every code, near the last null plus the last step
let code = 0
while code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  let level = b0*$supply
  alter vcode0 dc = $&level
  let level = b1*$supply
  alter vcode1 dc = $&level
  let level = b2*$supply
  alter vcode2 dc = $&level
  let level = b3*$supply
  alter vcode3 dc = $&level
  let level = b4*$supply
  alter vcode4 dc = $&level
  let level = b5*$supply
  alter vcode5 dc = $&level
  let center = $guess + $step
  let low = center - 3m
  let high = center + 3m
  dc vdiff $&low $&high 1m
  let master = v(xdut.xcore.master_p) - v(xdut.xcore.master_n)
  let last = length(master) - 1
  let ends = master[0]*master[last]

  * sweep the whole range where the code moved the null out of the window
  if ends > 0
    destroy all
    dc vdiff -60m 60m 1m
    let master = v(xdut.xcore.master_p) - v(xdut.xcore.master_n)
  end
  meas dc near when master=0
  let low = near - 0.2m
  let high = near + 0.2m
  dc vdiff $&low $&high 0.1m
  let master = v(xdut.xcore.master_p) - v(xdut.xcore.master_n)
  meas dc null when master=0
  echo "trim_code $&code $&null"
  let moved = null - $guess
  if code > 0
    set step = "$&moved"
  end
  set guess = "$&null"
  destroy all
  let code = code + 1
end
.endc
.end
