RC with an undefined transistor model
vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p
m1 out in 0 0 nomodel w=1u l=1u
.end
