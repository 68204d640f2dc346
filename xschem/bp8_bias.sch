v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=vbpc}
C {sky130_fd_pr/res_high_po.sym} 20 -150 0 0 {name=R1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 lab=ng}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l3 lab=vss}
T {about 20k, gives the diode its Vds} 80 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 70 0 1 {name=l4 lab=ng}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 20 130 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
T {cascode} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 W=8 L=2 nf=2 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 lab=n1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 lab=vss}
T {diode, L = 2 for matching} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M3 W=8 L=0.5 nf=2 mult=2 model=nfet_01v8}
C {devices/lab_pin.sym} 820 70 0 1 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 780 100 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} 820 130 0 1 {name=l14 lab=n2}
C {devices/lab_pin.sym} 820 100 0 1 {name=l15 lab=vss}
T {cascode, twice M1} 890 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4 W=8 L=2 nf=2 mult=2 model=nfet_01v8}
C {devices/lab_pin.sym} 820 270 0 1 {name=l16 lab=n2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l17 lab=ng}
C {devices/lab_pin.sym} 820 330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l19 lab=vss}
T {mirror, 20 uA} 890 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M5 W=4 L=2 nf=1 mult=9 model=pfet_01v8}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l22 lab=p1}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l23 lab=vdd}
T {nine DAC units} 890 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M6 W=2 L=0.5 nf=1 mult=9 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l24 lab=p1}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l27 lab=vdd}
T {nine DAC cascodes, low Vt for headroom} 890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -130 0 0 {name=R2 W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l28 lab=vbpc}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l30 lab=vss}
T {about 10k, sets the source Vsd} 880 -140 0 0 0.2 0.2 {}
