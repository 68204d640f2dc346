v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=code5}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=code4}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=code0}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=ictl}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=4 L=2 nf=1 mult=58 model=pfet_01v8}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=b0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {base I0, 58 units, r = 1/58} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 W=2 L=0.5 nf=1 mult=58 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=b0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=ictl}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {cascode, 58 units} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l11 lab=u0}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l12 lab=vdd}
T {1 unit, as the bias diode} 890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l13 lab=u0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l15 lab=c0}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l16 lab=vdd}
T {1 cascode unit} 890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 720 120 0 1 {name=l17 lab=c0}
C {devices/lab_pin.sym} 680 150 0 0 {name=l18 lab=cb0}
C {devices/lab_pin.sym} 720 180 0 1 {name=l19 lab=ictl}
C {devices/lab_pin.sym} 720 150 0 1 {name=l20 lab=vdd}
T {steer to ictl} 790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 920 270 0 1 {name=l21 lab=c0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l22 lab=ct0}
C {devices/lab_pin.sym} 920 330 0 1 {name=l23 lab=dump}
C {devices/lab_pin.sym} 920 300 0 1 {name=l24 lab=vdd}
T {steer to dump} 990 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 470 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l26 lab=code0}
C {devices/lab_pin.sym} 820 530 0 1 {name=l27 lab=cb0}
C {devices/lab_pin.sym} 820 500 0 1 {name=l28 lab=vdd}
T {input inverter} 890 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 820 670 0 1 {name=l29 lab=cb0}
C {devices/lab_pin.sym} 780 700 0 0 {name=l30 lab=code0}
C {devices/lab_pin.sym} 820 730 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 700 0 1 {name=l32 lab=vss}
T {input inverter} 890 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 950 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 920 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 950 0 0 {name=l34 lab=cb0}
C {devices/lab_pin.sym} 820 980 0 1 {name=l35 lab=ct0}
C {devices/lab_pin.sym} 820 950 0 1 {name=l36 lab=vdd}
T {second inverter} 890 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l37 lab=ct0}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l38 lab=cb0}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l40 lab=vss}
T {second inverter} 890 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M11 W=4 L=2 nf=1 mult=2 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l43 lab=u1}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l44 lab=vdd}
T {2 units, as the bias diode} 1690 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=M12 W=2 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l45 lab=u1}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l46 lab=vbpc}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l47 lab=c1}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l48 lab=vdd}
T {2 cascode units} 1690 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=2 model=pfet_01v8}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l49 lab=c1}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l50 lab=cb1}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l51 lab=ictl}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l52 lab=vdd}
T {steer to ictl} 1590 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=2 model=pfet_01v8}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l53 lab=c1}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l54 lab=ct1}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l55 lab=dump}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l56 lab=vdd}
T {steer to dump} 1790 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l58 lab=code1}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l59 lab=cb1}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l60 lab=vdd}
T {input inverter} 1690 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l61 lab=cb1}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l62 lab=code1}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l64 lab=vss}
T {input inverter} 1690 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l66 lab=cb1}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l67 lab=ct1}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l68 lab=vdd}
T {second inverter} 1690 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1150 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l69 lab=ct1}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l70 lab=cb1}
C {devices/lab_pin.sym} 1620 1180 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l72 lab=vss}
T {second inverter} 1690 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M19 W=4 L=2 nf=1 mult=4 model=pfet_01v8}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l75 lab=u2}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l76 lab=vdd}
T {4 units, as the bias diode} 2490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -100 0 0 {name=M20 W=2 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l77 lab=u2}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l78 lab=vbpc}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l79 lab=c2}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l80 lab=vdd}
T {4 cascode units} 2490 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 150 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=4 model=pfet_01v8}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l81 lab=c2}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l82 lab=cb2}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l83 lab=ictl}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l84 lab=vdd}
T {steer to ictl} 2390 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=4 model=pfet_01v8}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l85 lab=c2}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l86 lab=ct2}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l87 lab=dump}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l88 lab=vdd}
T {steer to dump} 2590 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l90 lab=code2}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l91 lab=cb2}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l92 lab=vdd}
T {input inverter} 2490 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l93 lab=cb2}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l94 lab=code2}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l96 lab=vss}
T {input inverter} 2490 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 950 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l98 lab=cb2}
C {devices/lab_pin.sym} 2420 980 0 1 {name=l99 lab=ct2}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l100 lab=vdd}
T {second inverter} 2490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1150 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2420 1120 0 1 {name=l101 lab=ct2}
C {devices/lab_pin.sym} 2380 1150 0 0 {name=l102 lab=cb2}
C {devices/lab_pin.sym} 2420 1180 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l104 lab=vss}
T {second inverter} 2490 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M27 W=4 L=2 nf=1 mult=8 model=pfet_01v8}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l107 lab=u3}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l108 lab=vdd}
T {8 units, as the bias diode} 3290 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -100 0 0 {name=M28 W=2 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 3220 -130 0 1 {name=l109 lab=u3}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l110 lab=vbpc}
C {devices/lab_pin.sym} 3220 -70 0 1 {name=l111 lab=c3}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l112 lab=vdd}
T {8 cascode units} 3290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 150 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=8 model=pfet_01v8}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l113 lab=c3}
C {devices/lab_pin.sym} 3080 150 0 0 {name=l114 lab=cb3}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l115 lab=ictl}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l116 lab=vdd}
T {steer to ictl} 3190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 300 0 0 {name=M30 W=0.5 L=0.15 nf=1 mult=8 model=pfet_01v8}
C {devices/lab_pin.sym} 3320 270 0 1 {name=l117 lab=c3}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l118 lab=ct3}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l119 lab=dump}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l120 lab=vdd}
T {steer to dump} 3390 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l122 lab=code3}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l123 lab=cb3}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l124 lab=vdd}
T {input inverter} 3290 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l125 lab=cb3}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l126 lab=code3}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l128 lab=vss}
T {input inverter} 3290 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 950 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 3220 920 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 3180 950 0 0 {name=l130 lab=cb3}
C {devices/lab_pin.sym} 3220 980 0 1 {name=l131 lab=ct3}
C {devices/lab_pin.sym} 3220 950 0 1 {name=l132 lab=vdd}
T {second inverter} 3290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1150 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 3220 1120 0 1 {name=l133 lab=ct3}
C {devices/lab_pin.sym} 3180 1150 0 0 {name=l134 lab=cb3}
C {devices/lab_pin.sym} 3220 1180 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3220 1150 0 1 {name=l136 lab=vss}
T {second inverter} 3290 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -300 0 0 {name=M35 W=4 L=2 nf=1 mult=16 model=pfet_01v8}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l138 lab=vbp}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l139 lab=u4}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l140 lab=vdd}
T {16 units, as the bias diode} 4090 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -100 0 0 {name=M36 W=2 L=0.5 nf=1 mult=16 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 4020 -130 0 1 {name=l141 lab=u4}
C {devices/lab_pin.sym} 3980 -100 0 0 {name=l142 lab=vbpc}
C {devices/lab_pin.sym} 4020 -70 0 1 {name=l143 lab=c4}
C {devices/lab_pin.sym} 4020 -100 0 1 {name=l144 lab=vdd}
T {16 cascode units} 4090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 150 0 0 {name=M37 W=0.5 L=0.15 nf=1 mult=16 model=pfet_01v8}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l145 lab=c4}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l146 lab=cb4}
C {devices/lab_pin.sym} 3920 180 0 1 {name=l147 lab=ictl}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l148 lab=vdd}
T {steer to ictl} 3990 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 300 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=16 model=pfet_01v8}
C {devices/lab_pin.sym} 4120 270 0 1 {name=l149 lab=c4}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l150 lab=ct4}
C {devices/lab_pin.sym} 4120 330 0 1 {name=l151 lab=dump}
C {devices/lab_pin.sym} 4120 300 0 1 {name=l152 lab=vdd}
T {steer to dump} 4190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 500 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 4020 470 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l154 lab=code4}
C {devices/lab_pin.sym} 4020 530 0 1 {name=l155 lab=cb4}
C {devices/lab_pin.sym} 4020 500 0 1 {name=l156 lab=vdd}
T {input inverter} 4090 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 700 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 4020 670 0 1 {name=l157 lab=cb4}
C {devices/lab_pin.sym} 3980 700 0 0 {name=l158 lab=code4}
C {devices/lab_pin.sym} 4020 730 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 4020 700 0 1 {name=l160 lab=vss}
T {input inverter} 4090 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 950 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 4020 920 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 3980 950 0 0 {name=l162 lab=cb4}
C {devices/lab_pin.sym} 4020 980 0 1 {name=l163 lab=ct4}
C {devices/lab_pin.sym} 4020 950 0 1 {name=l164 lab=vdd}
T {second inverter} 4090 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1150 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 4020 1120 0 1 {name=l165 lab=ct4}
C {devices/lab_pin.sym} 3980 1150 0 0 {name=l166 lab=cb4}
C {devices/lab_pin.sym} 4020 1180 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 4020 1150 0 1 {name=l168 lab=vss}
T {second inverter} 4090 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=M43 W=4 L=2 nf=1 mult=32 model=pfet_01v8}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l170 lab=vbp}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l171 lab=u5}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l172 lab=vdd}
T {32 units, as the bias diode} 4890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -100 0 0 {name=M44 W=2 L=0.5 nf=1 mult=32 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l173 lab=u5}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l174 lab=vbpc}
C {devices/lab_pin.sym} 4820 -70 0 1 {name=l175 lab=c5}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l176 lab=vdd}
T {32 cascode units} 4890 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 150 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=32 model=pfet_01v8}
C {devices/lab_pin.sym} 4720 120 0 1 {name=l177 lab=c5}
C {devices/lab_pin.sym} 4680 150 0 0 {name=l178 lab=cb5}
C {devices/lab_pin.sym} 4720 180 0 1 {name=l179 lab=ictl}
C {devices/lab_pin.sym} 4720 150 0 1 {name=l180 lab=vdd}
T {steer to ictl} 4790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 300 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=32 model=pfet_01v8}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l181 lab=c5}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l182 lab=ct5}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l183 lab=dump}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l184 lab=vdd}
T {steer to dump} 4990 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 500 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 4820 470 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 4780 500 0 0 {name=l186 lab=code5}
C {devices/lab_pin.sym} 4820 530 0 1 {name=l187 lab=cb5}
C {devices/lab_pin.sym} 4820 500 0 1 {name=l188 lab=vdd}
T {input inverter} 4890 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 700 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 4820 670 0 1 {name=l189 lab=cb5}
C {devices/lab_pin.sym} 4780 700 0 0 {name=l190 lab=code5}
C {devices/lab_pin.sym} 4820 730 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 4820 700 0 1 {name=l192 lab=vss}
T {input inverter} 4890 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 950 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 4820 920 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 4780 950 0 0 {name=l194 lab=cb5}
C {devices/lab_pin.sym} 4820 980 0 1 {name=l195 lab=ct5}
C {devices/lab_pin.sym} 4820 950 0 1 {name=l196 lab=vdd}
T {second inverter} 4890 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1150 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 4820 1120 0 1 {name=l197 lab=ct5}
C {devices/lab_pin.sym} 4780 1150 0 0 {name=l198 lab=cb5}
C {devices/lab_pin.sym} 4820 1180 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 4820 1150 0 1 {name=l200 lab=vss}
T {second inverter} 4890 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 150 0 0 {name=M51 W=8 L=1 nf=2 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 5820 120 0 1 {name=l201 lab=dump}
C {devices/lab_pin.sym} 5780 150 0 0 {name=l202 lab=dump}
C {devices/lab_pin.sym} 5820 180 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 5820 150 0 1 {name=l204 lab=vss}
T {dump diode, holds the cascodes near the ictl level} 5890 140 0 0 0.2 0.2 {}
T {Every group always conducts, to ictl or to the dump diode, so a code
change never has to restart a source or recharge its cascode.} -100 -500 0 0 0.25 0.25 {}
