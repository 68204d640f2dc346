v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=ictl}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=vn}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=vp}
C {sky130_fd_pr/res_generic_m1.sym} 20 100 0 0 {name=R1 W=0.5 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=ictl}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 lab=vn}
T {metal tie, ictl onto the diode} 80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=8 L=1 nf=2 mult=2 model=nfet_01v8}
C {devices/lab_pin.sym} 20 270 0 1 {name=l3 lab=vn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l4 lab=vn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l6 lab=vss}
T {diode, two starving nfets} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M2 W=12 L=1 nf=3 mult=1 model=nfet_01v8}
C {devices/lab_pin.sym} 720 270 0 1 {name=l7 lab=vp}
C {devices/lab_pin.sym} 680 300 0 0 {name=l8 lab=vn}
C {devices/lab_pin.sym} 720 330 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l10 lab=vss}
T {leg, 3/4 of the diode} 790 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M3 W=18 L=1 nf=6 mult=1 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 lab=vp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 lab=vp}
C {devices/lab_pin.sym} 720 0 0 1 {name=l14 lab=vdd}
T {diode, 1.5 starving pfets} 790 -10 0 0 0.2 0.2 {}
T {The leg runs at 3/4 of ictl rather than 1/2 because the extra current
in the pfet diode is what lets vp settle within the search step.} -100 -250 0 0 0.25 0.25 {}
