* cotlatch noise bench

.param vdd=1.8 vcm=1.1
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1 short=0

* KLU gives wrong .noise results, so use the sparse solver
.option sparse

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* clock held low, so the master tracks the preamplifier and the slave loads it
vclkp clkp_source 0 0.7
vclkn clkn_source 0 1.1
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* input through 50 ohm, driven on the inp side
vinp inp_source 0 dc {vcm} ac 1
vinn inn_source 0 dc {vcm}
rinp inp_source inp 50
rinn inn_source inn 50

* trim code and short through the kit buffers
.include fixture/code.sp

xdut vdd 0 inp inn clkp clkn iref trim0 trim1 trim2 trim3 trim4 trim5 short_inputs out cotlatch
cout out 0 10f

.control
* operating point of the preamplifier
op
let preamp_cm = (v(xdut.pre_p) + v(xdut.pre_n))/2
print preamp_cm

* low-frequency gains
ac dec 1 1k 1k
let preamp_gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
let master_gain = mag(v(xdut.xcore.master_p) - v(xdut.xcore.master_n))
print preamp_gain master_gain
let gain = master_gain
set gain = "$&gain"

* output noise of the master in track, referred to the input
noise v(xdut.xcore.master_p, xdut.xcore.master_n) vinp dec 10 1k 100G
setplot noise2
let input_mv_rms = 1000*onoise_total/$gain
print onoise_total input_mv_rms
.endc
.end
