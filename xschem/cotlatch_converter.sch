v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} 0 -620 0 0 0.4 0.4 {}
T {wiring capacitance comes from the extracted layout} 0 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -490 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -460 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 -430 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 0 -400 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 0 -370 0 0 {name=p6 lab=out}
T {The first stage mirrors both sides to one node, which swings from rail to rail because
each side of it turns fully off, so the inverter never sits near its threshold.} 200 -560 0 0 0.25 0.25 {}
T {input pair, equal gates on both slave outputs, 3 um so that it loads the slave lightly
and still steers the whole tail on a 0.4 V swing; inn drives the side that pulls stage up} 200 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M1 W=3 L=0.15 nf=2}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l1 lab=left}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l3 lab=source}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=M2 W=3 L=0.15 nf=2}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l5 lab=right}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l7 lab=source}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l8 lab=vss}
T {tail, 4 times the 25 uA bias line} 700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=M3 W=8 L=0.5 nf=2}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l9 lab=source}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 0 0 {name=M4 W=2 L=0.5 nf=1}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l16 lab=vss}
T {diode loads} 200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M5 W=4 L=0.15 nf=2}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l18 lab=left}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l19 lab=left}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M6 W=4 L=0.15 nf=2}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l22 lab=right}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l23 lab=right}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l24 lab=vdd}
T {mirrors, twice the side current, so the stage slews at 200 uA} 700 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=M7 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l26 lab=left}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l27 lab=stage}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=M8 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l30 lab=right}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l31 lab=turn}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l32 lab=vdd}
T {turn mirror, 2 um, small for the node that crosses the cell} 700 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=M9 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l33 lab=stage}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l34 lab=turn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M10 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l37 lab=turn}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l38 lab=turn}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l40 lab=vss}
T {one inverter for a flip-flop D pin and 10 fF, the PMOS four times the NMOS because
the rise to 90 % of vdd follows stage through both mirrors} 200 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M11 W=6 L=0.15 nf=2}
C {devices/lab_pin.sym} 320 70 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l42 lab=stage}
C {devices/lab_pin.sym} 320 130 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 320 100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M12 W=1.5 L=0.15 nf=1}
C {devices/lab_pin.sym} 320 170 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 280 200 0 0 {name=l46 lab=stage}
C {devices/lab_pin.sym} 320 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l48 lab=vss}
