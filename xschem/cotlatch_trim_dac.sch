v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC, 63 unit sinks in binary groups steered to outp or outn, and a half unit steered by short_inputs} 0 -620 0 0 0.4 0.4 {}
T {wiring capacitance comes from the extracted layout} 0 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -490 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -460 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 -430 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} 0 -400 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} 0 -370 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} 0 -340 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} 0 -310 0 0 {name=p8 lab=trim4}
C {devices/ipin.sym} 0 -280 0 0 {name=p9 lab=trim5}
C {devices/ipin.sym} 0 -265 0 0 {name=p12 lab=short_inputs}
C {devices/iopin.sym} 0 -250 0 0 {name=p10 lab=outp}
C {devices/iopin.sym} 0 -220 0 0 {name=p11 lab=outn}
T {A set bit sinks its group from outp, which lowers outp and moves the threshold up. Every unit
lands in one load at every code, so the common mode does not move with the code.} 200 -560 0 0 0.25 0.25 {}
T {reference, 13 units fed by the 23.1 uA bias line, so a unit sinks 1.78 uA} 200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M1[12:0] W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l4 lab=vss}
T {unit sinks 1/16 um, deep in strong inversion so that threshold mismatch weighs little. Each unit is sized
for a current sigma of 0.4 %. The step at the 31 to 32 carry moves by 2 sqrt(63) unit sigmas, 3.2 % of the step} 200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M10 W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l10 lab=group0}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=M11 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l14 lab=outp}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l15 lab=trim0}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l16 lab=group0}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=M12 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l18 lab=outn}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l19 lab=trim0_b}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l20 lab=group0}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M13 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l23 lab=trim0}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l24 lab=trim0_b}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=M14 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l26 lab=trim0_b}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l27 lab=trim0}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M15[1:0] W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l34 lab=group1}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 320 10 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M16 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l38 lab=outp}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l39 lab=trim1}
C {devices/lab_pin.sym} 520 10 0 1 {name=l40 lab=group1}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=M17 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l42 lab=outn}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l43 lab=trim1_b}
C {devices/lab_pin.sym} 720 10 0 1 {name=l44 lab=group1}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M18 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l47 lab=trim1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l48 lab=trim1_b}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=M19 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l50 lab=trim1_b}
C {devices/lab_pin.sym} 880 20 0 0 {name=l51 lab=trim1}
C {devices/lab_pin.sym} 920 50 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 920 20 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M20[3:0] W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 150 0 1 {name=l58 lab=group2}
C {devices/lab_pin.sym} 280 180 0 0 {name=l59 lab=ibias}
C {devices/lab_pin.sym} 320 210 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=M21 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 150 0 1 {name=l62 lab=outp}
C {devices/lab_pin.sym} 480 180 0 0 {name=l63 lab=trim2}
C {devices/lab_pin.sym} 520 210 0 1 {name=l64 lab=group2}
C {devices/lab_pin.sym} 520 180 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=M22 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 150 0 1 {name=l66 lab=outn}
C {devices/lab_pin.sym} 680 180 0 0 {name=l67 lab=trim2_b}
C {devices/lab_pin.sym} 720 210 0 1 {name=l68 lab=group2}
C {devices/lab_pin.sym} 720 180 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 140 0 0 {name=M23 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 110 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 880 140 0 0 {name=l71 lab=trim2}
C {devices/lab_pin.sym} 920 170 0 1 {name=l72 lab=trim2_b}
C {devices/lab_pin.sym} 920 140 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M24 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 190 0 1 {name=l74 lab=trim2_b}
C {devices/lab_pin.sym} 880 220 0 0 {name=l75 lab=trim2}
C {devices/lab_pin.sym} 920 250 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M25[7:0] W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 350 0 1 {name=l82 lab=group3}
C {devices/lab_pin.sym} 280 380 0 0 {name=l83 lab=ibias}
C {devices/lab_pin.sym} 320 410 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 320 380 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=M26 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 350 0 1 {name=l86 lab=outp}
C {devices/lab_pin.sym} 480 380 0 0 {name=l87 lab=trim3}
C {devices/lab_pin.sym} 520 410 0 1 {name=l88 lab=group3}
C {devices/lab_pin.sym} 520 380 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M27 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 350 0 1 {name=l90 lab=outn}
C {devices/lab_pin.sym} 680 380 0 0 {name=l91 lab=trim3_b}
C {devices/lab_pin.sym} 720 410 0 1 {name=l92 lab=group3}
C {devices/lab_pin.sym} 720 380 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=M28 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 310 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 880 340 0 0 {name=l95 lab=trim3}
C {devices/lab_pin.sym} 920 370 0 1 {name=l96 lab=trim3_b}
C {devices/lab_pin.sym} 920 340 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=M29 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 390 0 1 {name=l98 lab=trim3_b}
C {devices/lab_pin.sym} 880 420 0 0 {name=l99 lab=trim3}
C {devices/lab_pin.sym} 920 450 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 920 420 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=M30[15:0] W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 550 0 1 {name=l106 lab=group4}
C {devices/lab_pin.sym} 280 580 0 0 {name=l107 lab=ibias}
C {devices/lab_pin.sym} 320 610 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 320 580 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=M31 W=1 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 550 0 1 {name=l110 lab=outp}
C {devices/lab_pin.sym} 480 580 0 0 {name=l111 lab=trim4}
C {devices/lab_pin.sym} 520 610 0 1 {name=l112 lab=group4}
C {devices/lab_pin.sym} 520 580 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=M32 W=1 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 550 0 1 {name=l114 lab=outn}
C {devices/lab_pin.sym} 680 580 0 0 {name=l115 lab=trim4_b}
C {devices/lab_pin.sym} 720 610 0 1 {name=l116 lab=group4}
C {devices/lab_pin.sym} 720 580 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 540 0 0 {name=M33 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 510 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 880 540 0 0 {name=l119 lab=trim4}
C {devices/lab_pin.sym} 920 570 0 1 {name=l120 lab=trim4_b}
C {devices/lab_pin.sym} 920 540 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=M34 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 590 0 1 {name=l122 lab=trim4_b}
C {devices/lab_pin.sym} 880 620 0 0 {name=l123 lab=trim4}
C {devices/lab_pin.sym} 920 650 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 920 620 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M35[31:0] W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 750 0 1 {name=l130 lab=group5}
C {devices/lab_pin.sym} 280 780 0 0 {name=l131 lab=ibias}
C {devices/lab_pin.sym} 320 810 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 780 0 0 {name=M36 W=2 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l134 lab=outp}
C {devices/lab_pin.sym} 480 780 0 0 {name=l135 lab=trim5}
C {devices/lab_pin.sym} 520 810 0 1 {name=l136 lab=group5}
C {devices/lab_pin.sym} 520 780 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=M37 W=2 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 750 0 1 {name=l138 lab=outn}
C {devices/lab_pin.sym} 680 780 0 0 {name=l139 lab=trim5_b}
C {devices/lab_pin.sym} 720 810 0 1 {name=l140 lab=group5}
C {devices/lab_pin.sym} 720 780 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 740 0 0 {name=M38 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 710 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 880 740 0 0 {name=l143 lab=trim5}
C {devices/lab_pin.sym} 920 770 0 1 {name=l144 lab=trim5_b}
C {devices/lab_pin.sym} 920 740 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=M39 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 790 0 1 {name=l146 lab=trim5_b}
C {devices/lab_pin.sym} 880 820 0 0 {name=l147 lab=trim5}
C {devices/lab_pin.sym} 920 850 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 920 820 0 1 {name=l149 lab=vss}
T {steering pair, 0.42 um up to bit 3, wider for the 30 and 61 uA groups so they stay out of the load's way.
0.3 um long, because at 0.15 um each group node moved 15 mV with a full preamplifier swing, and its
drawn track recharged through the switch for longer than a 1 GS/s period} 440 -300 0 0 0.25 0.25 {}
T {complement inverter, minimum size, it only drives two small gates} 840 -300 0 0 0.25 0.25 {}
T {half unit, two unit sinks in series, steered to outn while the inputs are shorted and to outp otherwise: the search then
runs half a step below the held threshold, so the calibrated threshold lands within half a step of zero} 200 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=M40 W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 890 0 1 {name=l160 lab=grouph}
C {devices/lab_pin.sym} 280 920 0 0 {name=l161 lab=ibias}
C {devices/lab_pin.sym} 320 950 0 1 {name=l162 lab=halfway}
C {devices/lab_pin.sym} 320 920 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M41 W=1 L=16 nf=1}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l164 lab=halfway}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l165 lab=ibias}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 980 0 0 {name=M42 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 520 950 0 1 {name=l168 lab=outp}
C {devices/lab_pin.sym} 480 980 0 0 {name=l169 lab=short_inputs_b}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l170 lab=grouph}
C {devices/lab_pin.sym} 520 980 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 980 0 0 {name=M43 W=0.42 L=0.3 nf=1}
C {devices/lab_pin.sym} 720 950 0 1 {name=l172 lab=outn}
C {devices/lab_pin.sym} 680 980 0 0 {name=l173 lab=short_inputs}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l174 lab=grouph}
C {devices/lab_pin.sym} 720 980 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 940 0 0 {name=M44 W=0.84 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 910 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 880 940 0 0 {name=l177 lab=short_inputs}
C {devices/lab_pin.sym} 920 970 0 1 {name=l178 lab=short_inputs_b}
C {devices/lab_pin.sym} 920 940 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=M45 W=0.42 L=0.15 nf=1}
C {devices/lab_pin.sym} 920 990 0 1 {name=l180 lab=short_inputs_b}
C {devices/lab_pin.sym} 880 1020 0 0 {name=l181 lab=short_inputs}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l183 lab=vss}
