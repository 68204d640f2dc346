v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vn}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=vp}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=outn}
T {outp is driven from inn, so the stage does not invert differentially} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=12 L=1 nf=4 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=pa}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {starving source, 2/3 of the ctl diode, low Vt for headroom} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=pa}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {switch, strong so the source sets the edge} 90 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=na}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {switch, strong so the source sets the edge} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=8 L=1 nf=2 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=na}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {starving source, 1/2 of the ctl diode} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M5 W=12 L=1 nf=4 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l18 lab=vp}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l20 lab=vdd}
T {starving source, 2/3 of the ctl diode, low Vt for headroom} 1090 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l21 lab=pb}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l24 lab=vdd}
T {switch, strong so the source sets the edge} 1090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 980 100 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l27 lab=nb}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l28 lab=vss}
T {switch, strong so the source sets the edge} 1090 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M8 W=8 L=1 nf=2 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l29 lab=nb}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 lab=vn}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 lab=vss}
T {starving source, 1/2 of the ctl diode} 1090 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -300 0 0 {name=M9 W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 2470 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2430 -300 0 0 {name=l34 lab=vp}
C {devices/lab_pin.sym} 2470 -270 0 1 {name=l35 lab=pl}
C {devices/lab_pin.sym} 2470 -300 0 1 {name=l36 lab=vdd}
T {latch tail, 1/4 of the starving pfet} 2540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M10 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l37 lab=pl}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l40 lab=vdd}
T {weak latch pair} 2290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=M11 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l41 lab=pl}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l44 lab=vdd}
T {weak latch pair} 2790 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l47 lab=nl}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l48 lab=vss}
T {weak latch pair} 2290 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l50 lab=outp}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l51 lab=nl}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l52 lab=vss}
T {weak latch pair} 2790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 300 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 2470 270 0 1 {name=l53 lab=nl}
C {devices/lab_pin.sym} 2430 300 0 0 {name=l54 lab=vn}
C {devices/lab_pin.sym} 2470 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2470 300 0 1 {name=l56 lab=vss}
T {latch tail, 1/4 of the starving nfet} 2540 290 0 0 0.2 0.2 {}
T {The latch pairs run from their own tails on vn and vp, so they can never
outpull the starving sources and the delay follows the control current.} 2100 -480 0 0 0.25 0.25 {}
