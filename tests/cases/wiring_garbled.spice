* a capacitor whose value is not a number
.subckt garbled a b
C0 a b 1.5ff
.ends
