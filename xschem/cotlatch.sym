v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 130 -160 130 160 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 135 -180 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} -10 -155 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {vss} -10 143 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=inp dir=in}
L 4 -150 -140 -130 -140 {}
T {inp} -125 -146 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=inn dir=in}
L 4 -150 -120 -130 -120 {}
T {inn} -125 -126 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=clkp dir=in}
L 4 -150 -80 -130 -80 {}
T {clkp} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=clkn dir=in}
L 4 -150 -60 -130 -60 {}
T {clkn} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=iref dir=in}
L 4 -150 -20 -130 -20 {}
T {iref} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=trim0 dir=in}
L 4 -150 20 -130 20 {}
T {trim0} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=trim1 dir=in}
L 4 -150 40 -130 40 {}
T {trim1} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=trim2 dir=in}
L 4 -150 60 -130 60 {}
T {trim2} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=trim3 dir=in}
L 4 -150 80 -130 80 {}
T {trim3} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=trim4 dir=in}
L 4 -150 100 -130 100 {}
T {trim4} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=trim5 dir=in}
L 4 -150 120 -130 120 {}
T {trim5} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=short_inputs dir=in}
L 4 -150 140 -130 140 {}
T {short_inputs} -125 134 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=out}
L 4 130 0 150 0 {}
T {out} 125 -6 0 1 0.2 0.2 {}
