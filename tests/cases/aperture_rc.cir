RC chains sampled by an ideal clock
* A ramp through one pole of rval*cval (150 ps at the defaults), and through
* two buffered poles of 100 ps and 80 ps. The clock crosses zero rising at
* 3 ns.
.param rval=1k cval=150f
.param slope=50meg crossing=3n span=0.2
vclkp clkp 0 pulse(0.7 1.1 2.975n 50p 50p 0.95n 2n)
vclkn clkn 0 pulse(1.1 0.7 2.975n 50p 50p 0.95n 2n)
bramp in 0 v = max(-{span}, min({span}, {slope}*(time - {crossing})))
r1 in one {rval}
c1 one 0 {cval}
r2 in first 1k
c2 first 0 100f
e2 buffered 0 first 0 1
r3 buffered two 1k
c3 two 0 80f
.end
