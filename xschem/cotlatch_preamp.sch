v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier with calibration input short} 0 -620 0 0 0.4 0.4 {}
T {wiring capacitance comes from the extracted layout} 0 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -490 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -460 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 -430 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 0 -400 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} 0 -370 0 0 {name=p6 lab=short_inputs}
C {devices/opin.sym} 0 -340 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 0 -310 0 0 {name=p8 lab=outn}
T {Every switch has its bodies tied to its pin-side terminal, the PMOS in its own n-well and the NMOS in an
isolated p-well over deep n-well. With bodies at the rails the gates do not conduct at ss, -40 C and vcm 1.0 V.
96/0.15 pairs give 0.3 kohm there.} 200 -560 0 0 0.25 0.25 {}
T {series gate, inp side, open while shorted} 200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M1 W=96 L=0.15 nf=12}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l2 lab=run}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l3 lab=inp}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l4 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=M2 W=96 L=0.15 nf=12}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l5 lab=inp}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l6 lab=calibrate}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l7 lab=gp}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l8 lab=inp}
T {series gate, inn side, open while shorted} 700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=M3 W=96 L=0.15 nf=12}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l10 lab=run}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l11 lab=inn}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l12 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 0 {name=M4 W=96 L=0.15 nf=12}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l13 lab=inn}
C {devices/lab_pin.sym} 980 -380 0 0 {name=l14 lab=calibrate}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l15 lab=gn}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l16 lab=inn}
T {The short opens both series gates and drives each preamplifier gate from both pins at once, half its fingers
from inp and half from inn, so both gates sit at the pins' mean and a moving input gives no difference between them.
Each short pair has its bodies on its own gate's pin, as the series gate beside it has, so each pin carries one
series gate and one short pair with their wells, the pins stay mirror images, and a common-mode tone gives no
differential current through the two 50 ohm sources. With the bodies on the other pin, an input moving 0.9 ns
before its edge at ss, -40 C gave 12 errors of 24, and none with the bodies on their own pin. Each gate sees 64 um of short gate, two thirds of the
series gate, because smaller ones let a differential tone through while shorted and larger ones slow the gate node.} 200 -300 0 0 0.25 0.25 {}
T {short pair on gn, bodies on inn, half the fingers from each pin} 200 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M5 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l17 lab=gn}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l18 lab=calibrate}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l19 lab=inp}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l20 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M17 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l71 lab=gn}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l72 lab=calibrate}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l73 lab=inn}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l74 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=M6 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l21 lab=inp}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l22 lab=run}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l23 lab=gn}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l24 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M18 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l75 lab=inn}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l76 lab=run}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l77 lab=gn}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l78 lab=inn}
T {short pair on gp, bodies on inp, the mirror image} 700 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M7 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l25 lab=gp}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l26 lab=calibrate}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l27 lab=inn}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l28 lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M19 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l79 lab=gp}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l80 lab=calibrate}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l81 lab=inp}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l82 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=M8 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l29 lab=inn}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l30 lab=run}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l31 lab=gp}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l32 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=M20 W=32 L=0.15 nf=4}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l83 lab=inp}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l84 lab=run}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l85 lab=gp}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l86 lab=inp}
T {control inverters, sized for the series gates of 96 um on each output} 1200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -410 0 0 {name=M9 W=4 L=0.15 nf=2}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1280 -410 0 0 {name=l34 lab=short_inputs}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l35 lab=run}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -330 0 0 {name=M10 W=2 L=0.15 nf=1}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l37 lab=run}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l38 lab=short_inputs}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -410 0 0 {name=M11 W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1480 -410 0 0 {name=l42 lab=run}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l43 lab=calibrate}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -330 0 0 {name=M12 W=4 L=0.15 nf=1}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l45 lab=calibrate}
C {devices/lab_pin.sym} 1480 -330 0 0 {name=l46 lab=run}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l48 lab=vss}
T {input pair, gm about 4.7 mS a side at tt, source stays 0.16 V up at ss, -40 C, vcm 1.0 V} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=M13 W=40 L=0.2 nf=8}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 280 20 0 0 {name=l50 lab=gp}
C {devices/lab_pin.sym} 320 50 0 1 {name=l51 lab=source}
C {devices/lab_pin.sym} 320 20 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=M14 W=40 L=0.2 nf=8}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 480 20 0 0 {name=l54 lab=gn}
C {devices/lab_pin.sym} 520 50 0 1 {name=l55 lab=source}
C {devices/lab_pin.sym} 520 20 0 1 {name=l56 lab=vss}
T {loads, 1.35 kohm keeps the output common mode near 1.3 V at ss, -40 C} 700 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 20 0 0 {name=R1 W=1.41 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -10 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 800 50 0 1 {name=l58 lab=outn}
C {devices/lab_pin.sym} 780 20 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 20 0 0 {name=R2 W=1.41 L=4.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} 980 20 0 0 {name=l62 lab=vss}
T {tail mirror, 24 times the 25 uA bias line, Vdsat 0.11 V} 200 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M15 W=120 L=0.5 nf=24}
C {devices/lab_pin.sym} 320 170 0 1 {name=l63 lab=source}
C {devices/lab_pin.sym} 280 200 0 0 {name=l64 lab=ibias}
C {devices/lab_pin.sym} 320 230 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M16 W=5 L=0.5 nf=1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l67 lab=ibias}
C {devices/lab_pin.sym} 480 200 0 0 {name=l68 lab=ibias}
C {devices/lab_pin.sym} 520 230 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l70 lab=vss}
