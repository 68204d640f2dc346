v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk, dp and dn arrive inverted from copies of the pulse-gate input inverter. Each drives one
restore inverter and one NAND input of the same size, so the three copies have equal delays.
The NAND that makes fire is split into two halves with the stack order swapped, so that clk and
dn load it alike and either can fire it first.} 300 -700 0 0 0.25 0.25 {}
T {The StrongARM fires on whichever of s4p and r0n rises first and compares the two restored
edges, so both edges see the same path and the sampler adds no aperture offset. dp only carries
a matching load: the fall of r0p crosses the buffer at its other threshold, which on a starved
ramp would add the buffer's rise-fall skew (40 to 90 ps over the corners) to the offset.} 300 -570 0 0 0.25 0.25 {}
T {The cross-coupled pair is low-threshold because near a tie the outputs hang at about 0.77 V.
At 1.62 V and -20 C regular devices have little overdrive there, and a tie of 0.01 ps took
1.3 ns to settle instead of 0.7 ns.} 300 -440 0 0 0.25 0.25 {}
T {outp and outn reach the SR latch through inverters whose inputs start every evaluation in the
same state. Loading them with the NAND inputs directly gave 2.8 ps of hysteresis.} 300 -330 0 0 0.25 0.25 {}
T {state is high when s4p rose before r0n (and r0p fell). It is retimed on the rise of r0n, which
gives the SR latch most of a reference period to resolve before fast moves.} 300 -240 0 0 0.25 0.25 {}
C {devices/iopin.sym} -280 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -280 -580 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -280 -560 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -280 -540 0 0 {name=p4 lab=dp}
C {devices/ipin.sym} -280 -520 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -280 -500 0 0 {name=p6 lab=rt}
C {devices/opin.sym} -280 -480 0 0 {name=p7 lab=fast}
T {Polarity restore} -300 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=phase}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=clk}
T {equal on clk, dp, dn} -40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=phase}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l8 lab=clk}
T {equal on clk, dp, dn} 360 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l10 lab=reference}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l12 lab=dn}
T {copy of M1} 760 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l13 lab=reference}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l16 lab=dn}
T {copy of M2} 1160 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l18 lab=spare}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l20 lab=dp}
T {copy of M1, load only} 1560 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l21 lab=spare}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l24 lab=dp}
T {copy of M2, load only} 1960 -155 0 0 0.2 0.2 {}
T {Evaluate on the first edge} -300 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 110 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=fire}
C {devices/lab_pin.sym} 20 140 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 140 0 0 {name=l28 lab=clk}
T {drives tail and resets} -40 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 420 110 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 170 0 1 {name=l30 lab=fire}
C {devices/lab_pin.sym} 420 140 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 380 140 0 0 {name=l32 lab=dn}
T {copy of M7} 360 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 820 110 0 1 {name=l33 lab=fire}
C {devices/lab_pin.sym} 820 170 0 1 {name=l34 lab=stacka}
C {devices/lab_pin.sym} 820 140 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 780 140 0 0 {name=l36 lab=clk}
T {half A, clk on top} 760 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l37 lab=stacka}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l40 lab=dn}
T {half A, dn below} 1160 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l41 lab=fire}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l42 lab=stackb}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l44 lab=dn}
T {half B, dn on top} 1560 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2020 110 0 1 {name=l45 lab=stackb}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l48 lab=clk}
T {half B, clk below} 1960 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 140 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l50 lab=sparefire}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l52 lab=dp}
T {copy of M7, load only} 2360 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l53 lab=sparefire}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l54 lab=sparestack}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l56 lab=dp}
T {copy of M9, load only} 2760 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 140 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 3220 110 0 1 {name=l57 lab=sparestack}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 3220 140 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 3180 140 0 0 {name=l60 lab=dp}
T {copy of M10, load only} 3160 185 0 0 0.2 0.2 {}
T {StrongARM} -300 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M16 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 450 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 20 510 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l64 lab=fire}
T {tail, sets resolution time} -40 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M17 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 420 450 0 1 {name=l65 lab=midp}
C {devices/lab_pin.sym} 420 510 0 1 {name=l66 lab=tail}
C {devices/lab_pin.sym} 420 480 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 380 480 0 0 {name=l68 lab=phase}
T {input pair} 360 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=M18 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 820 450 0 1 {name=l69 lab=midn}
C {devices/lab_pin.sym} 820 510 0 1 {name=l70 lab=tail}
C {devices/lab_pin.sym} 820 480 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 780 480 0 0 {name=l72 lab=reference}
T {input pair} 760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l74 lab=midp}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l76 lab=outn}
T {LVT, fast regeneration} 1160 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 480 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l78 lab=midn}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l80 lab=outp}
T {LVT, fast regeneration} 1560 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 480 0 0 {name=M21 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l82 lab=outp}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l84 lab=outn}
T {LVT, L = 0.35 minimum} 1960 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 480 0 0 {name=M22 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l86 lab=outn}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l88 lab=outp}
T {LVT, L = 0.35 minimum} 2360 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 480 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l90 lab=outp}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l92 lab=fire}
T {reset, minimum} 2760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 480 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 3220 450 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l94 lab=outn}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l96 lab=fire}
T {reset, minimum} 3160 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 670 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l98 lab=midp}
C {devices/lab_pin.sym} 20 700 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l100 lab=fire}
T {reset, minimum} -40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 420 670 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 420 730 0 1 {name=l102 lab=midn}
C {devices/lab_pin.sym} 420 700 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l104 lab=fire}
T {reset, minimum} 360 745 0 0 0.2 0.2 {}
T {Latch buffers} -300 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l106 lab=outpb}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l108 lab=outp}
T {minimum} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l109 lab=outpb}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l112 lab=outp}
T {minimum} 360 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l114 lab=setb}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l116 lab=outpb}
T {minimum} 760 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l117 lab=setb}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l120 lab=outpb}
T {minimum} 1160 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l122 lab=outnb}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l124 lab=outn}
T {minimum} 1560 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l125 lab=outnb}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2020 1040 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l128 lab=outn}
T {minimum} 1960 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1040 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l130 lab=resetb}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l132 lab=outnb}
T {minimum} 2360 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1040 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2820 1010 0 1 {name=l133 lab=resetb}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2820 1040 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2780 1040 0 0 {name=l136 lab=outnb}
T {minimum} 2760 1085 0 0 0.2 0.2 {}
T {SR latch} -300 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1380 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l138 lab=state}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l140 lab=setb}
T {minimum} -40 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1380 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l142 lab=state}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 380 1380 0 0 {name=l144 lab=stateb}
T {minimum} 360 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1380 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l145 lab=state}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l146 lab=stackp}
C {devices/lab_pin.sym} 820 1380 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 780 1380 0 0 {name=l148 lab=setb}
T {minimum} 760 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1380 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l149 lab=stackp}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1220 1380 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1180 1380 0 0 {name=l152 lab=stateb}
T {minimum} 1160 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1380 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l154 lab=stateb}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1580 1380 0 0 {name=l156 lab=resetb}
T {minimum} 1560 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1380 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l158 lab=stateb}
C {devices/lab_pin.sym} 2020 1380 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1980 1380 0 0 {name=l160 lab=state}
T {minimum} 1960 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1380 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2420 1350 0 1 {name=l161 lab=stateb}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l162 lab=stackn}
C {devices/lab_pin.sym} 2420 1380 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2380 1380 0 0 {name=l164 lab=resetb}
T {minimum} 2360 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1380 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2820 1350 0 1 {name=l165 lab=stackn}
C {devices/lab_pin.sym} 2820 1410 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2820 1380 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2780 1380 0 0 {name=l168 lab=state}
T {minimum} 2760 1425 0 0 0.2 0.2 {}
T {Retiming clock} -300 1640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l170 lab=retime}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l172 lab=rt}
T {P/N of 2, minimum N} -40 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1720 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 420 1690 0 1 {name=l173 lab=retime}
C {devices/lab_pin.sym} 420 1750 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 420 1720 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 380 1720 0 0 {name=l176 lab=rt}
T {minimum} 360 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1720 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 1690 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 820 1750 0 1 {name=l178 lab=retimeb}
C {devices/lab_pin.sym} 820 1720 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 780 1720 0 0 {name=l180 lab=retime}
T {P/N of 2, minimum N} 760 1765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1720 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1220 1690 0 1 {name=l181 lab=retimeb}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1180 1720 0 0 {name=l184 lab=retime}
T {minimum} 1160 1765 0 0 0.2 0.2 {}
T {Retiming flip-flop} -300 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l185 lab=master}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l186 lab=state}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l188 lab=retimeb}
T {minimum} -40 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2060 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l189 lab=state}
C {devices/lab_pin.sym} 420 2090 0 1 {name=l190 lab=master}
C {devices/lab_pin.sym} 420 2060 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 380 2060 0 0 {name=l192 lab=retime}
T {minimum} 360 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2060 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 820 2090 0 1 {name=l194 lab=masterb}
C {devices/lab_pin.sym} 820 2060 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 780 2060 0 0 {name=l196 lab=master}
T {minimum} 760 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2060 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l197 lab=masterb}
C {devices/lab_pin.sym} 1220 2090 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 1220 2060 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1180 2060 0 0 {name=l200 lab=master}
T {minimum} 1160 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2060 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1620 2090 0 1 {name=l202 lab=masterfb}
C {devices/lab_pin.sym} 1620 2060 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1580 2060 0 0 {name=l204 lab=masterb}
T {keeper, minimum} 1560 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2060 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l205 lab=masterfb}
C {devices/lab_pin.sym} 2020 2090 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2020 2060 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1980 2060 0 0 {name=l208 lab=masterb}
T {keeper, minimum} 1960 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2060 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l209 lab=master}
C {devices/lab_pin.sym} 2420 2090 0 1 {name=l210 lab=masterfb}
C {devices/lab_pin.sym} 2420 2060 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 2380 2060 0 0 {name=l212 lab=retime}
T {minimum} 2360 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2060 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l213 lab=masterfb}
C {devices/lab_pin.sym} 2820 2090 0 1 {name=l214 lab=master}
C {devices/lab_pin.sym} 2820 2060 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 2780 2060 0 0 {name=l216 lab=retimeb}
T {minimum} 2760 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2060 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 3220 2030 0 1 {name=l217 lab=slave}
C {devices/lab_pin.sym} 3220 2090 0 1 {name=l218 lab=masterb}
C {devices/lab_pin.sym} 3220 2060 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 3180 2060 0 0 {name=l220 lab=retime}
T {minimum} 3160 2105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2280 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l221 lab=masterb}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l222 lab=slave}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l224 lab=retimeb}
T {minimum} -40 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2280 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l226 lab=slaveb}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 380 2280 0 0 {name=l228 lab=slave}
T {minimum} 360 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2280 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l229 lab=slaveb}
C {devices/lab_pin.sym} 820 2310 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 780 2280 0 0 {name=l232 lab=slave}
T {minimum} 760 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2280 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l234 lab=slavefb}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1180 2280 0 0 {name=l236 lab=slaveb}
T {keeper, minimum} 1160 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2280 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l237 lab=slavefb}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1580 2280 0 0 {name=l240 lab=slaveb}
T {keeper, minimum} 1560 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2280 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2020 2250 0 1 {name=l241 lab=slave}
C {devices/lab_pin.sym} 2020 2310 0 1 {name=l242 lab=slavefb}
C {devices/lab_pin.sym} 2020 2280 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1980 2280 0 0 {name=l244 lab=retimeb}
T {minimum} 1960 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2280 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2420 2250 0 1 {name=l245 lab=slavefb}
C {devices/lab_pin.sym} 2420 2310 0 1 {name=l246 lab=slave}
C {devices/lab_pin.sym} 2420 2280 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2380 2280 0 0 {name=l248 lab=retime}
T {minimum} 2360 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2280 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2820 2250 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 2820 2310 0 1 {name=l250 lab=fast}
C {devices/lab_pin.sym} 2820 2280 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2780 2280 0 0 {name=l252 lab=slave}
T {bridge input and wire} 2760 2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2280 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 3220 2250 0 1 {name=l253 lab=fast}
C {devices/lab_pin.sym} 3220 2310 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3220 2280 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 3180 2280 0 0 {name=l256 lab=slave}
T {bridge input and wire} 3160 2325 0 0 0.2 0.2 {}
