* two nets with known capacitance, written in Magic's form
.subckt pair vdd vss left right
C0 left vss 1.5f
C1 right vss 1.25f
C2 left right 0.5f
C3 left vdd 250a
C4 right vdd 0
C5 vss vss 3f
.ends
