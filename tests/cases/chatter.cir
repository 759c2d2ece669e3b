Feedback with no solution
* the source drives its own input through an RC, with a step at 0.5 V
b1 y 0 v = v(x) > 0.5 ? 0 : 1
r1 y x 1k
c1 x 0 1p
.end
