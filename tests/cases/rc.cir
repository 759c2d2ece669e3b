RC step response
* time constant rval*cval, 1 ns at the defaults
.param rval=1k
.param cval=1p
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out {rval}
c1 out 0 {cval}
.meas tran trise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.end
