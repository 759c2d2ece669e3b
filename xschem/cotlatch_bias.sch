v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} 0 -620 0 0 0.4 0.4 {}
T {wiring capacitance comes from the extracted layout} 0 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -490 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -460 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 0 -430 0 0 {name=p4 lab=preamp}
C {devices/opin.sym} 0 -400 0 0 {name=p5 lab=dac}
C {devices/opin.sym} 0 -370 0 0 {name=p6 lab=master}
C {devices/opin.sym} 0 -340 0 0 {name=p7 lab=slave}
C {devices/opin.sym} 0 -310 0 0 {name=p8 lab=converter}
T {Each block gets its own current line into its own diode, so no bias voltage is shared
across the macro and a ground drop in one block moves no other.} 200 -560 0 0 0.25 0.25 {}
T {reference diode, 50 uA from
the bench, sized and fingered
as M2} 200 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M1 W=8 L=1 nf=2}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l4 lab=vss}
T {1:1 into the PMOS diode; W 8 keeps Vdsat at 0.16 V
under its 0.32 V at ss, -40 C, 1.71 V, in 4 um fingers
since 2 um ones lose more current at that drain voltage} 500 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=M2 W=8 L=1 nf=2}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l8 lab=vss}
T {PMOS diode, W 16 holds its drop to 1.38 V
at ss, -40 C, 1.71 V, leaving M2 in saturation} 900 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=M3 W=16 L=1 nf=2}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l12 lab=vdd}
T {legs of 25 uA, half the diode's width each, and 20 uA for the slave, which swings 0.32 V on the same loads.
The DAC's leg gives 23.1 uA, so that the trim step stays under 1.2 mV with mismatch at ss and 85 C,
where the preamplifier's gm is lowest, while the span at ss, -40 C keeps 20 mV.} 200 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M4 W=8 L=1 nf=1}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l15 lab=preamp}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M5 W=7.4 L=1 nf=1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l19 lab=dac}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=M6 W=8 L=1 nf=1}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l23 lab=master}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=M7 W=6.4 L=1 nf=1}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l27 lab=slave}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=M8 W=8 L=1 nf=1}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l31 lab=converter}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l32 lab=vdd}
