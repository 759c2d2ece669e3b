v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML D-latch, tracks while ck_track is high, regenerates while ck_hold is high} 0 -520 0 0 0.4 0.4 {}
T {wiring capacitance comes from the extracted layout} 0 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 -310 0 0 {name=p4 lab=dp}
C {devices/ipin.sym} 0 -280 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 0 -250 0 0 {name=p6 lab=ck_track}
C {devices/ipin.sym} 0 -220 0 0 {name=p7 lab=ck_hold}
C {devices/opin.sym} 0 -190 0 0 {name=p8 lab=qp}
C {devices/opin.sym} 0 -160 0 0 {name=p9 lab=qn}
T {loads 970 ohm at tt, 0.43 V swing at tt, 0.38 V at ff_hot} 200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R1 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l2 lab=qn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=R2 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l5 lab=qp}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 lab=vss}
T {track pair, gain 1.9 at tt, 1.6 at ff_hot into the loads} 200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l7 lab=qn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l8 lab=dp}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l9 lab=track}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M2 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l11 lab=qp}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l12 lab=dn}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l13 lab=track}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l14 lab=vss}
T {cross pair, loop gain 2.3 at tt, 2.0 at ff_hot, where mismatch must not outweigh it} 700 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M3 W=16 L=0.15 nf=4}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l15 lab=qn}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l16 lab=qp}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l17 lab=hold}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M4 W=16 L=0.15 nf=4}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l19 lab=qp}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l20 lab=qn}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l21 lab=hold}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l22 lab=vss}
T {neutralizing dummies, half the track pair with source and drain on the opposite output, so the
swing of this latch's outputs couples equally into both data inputs} 1200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M9 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l53 lab=qp}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l54 lab=dp}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l55 lab=qp}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M10 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l57 lab=qn}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l59 lab=qn}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l60 lab=vss}
T {clock pair, steered fully by 0.4 V of CML} 200 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 W=32 L=0.15 nf=8}
C {devices/lab_pin.sym} 320 70 0 1 {name=l23 lab=track}
C {devices/lab_pin.sym} 280 100 0 0 {name=l24 lab=ck_track}
C {devices/lab_pin.sym} 320 130 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 320 100 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M6 W=32 L=0.15 nf=8}
C {devices/lab_pin.sym} 520 70 0 1 {name=l27 lab=hold}
C {devices/lab_pin.sym} 480 100 0 0 {name=l28 lab=ck_hold}
C {devices/lab_pin.sym} 520 130 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 520 100 0 1 {name=l30 lab=vss}
T {tail mirror, 20 times the bias line} 700 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M7 W=80 L=0.5 nf=16}
C {devices/lab_pin.sym} 820 70 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 780 100 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 820 130 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M8 W=4 L=0.5 nf=1}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 980 100 0 0 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l38 lab=vss}
