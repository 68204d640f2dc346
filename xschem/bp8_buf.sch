v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {This is the input inverter of every pulse gate. The detector sees the line only through
copies of it, and every other phase node carries one as a dummy.} -240 -250 0 0 0.2 0.2 {}
T {L = 0.2 for threshold matching} 60 -80 0 0 0.2 0.2 {}
T {P/N of 2 puts the threshold near VDD/2} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=1.5 L=0.2 model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=0.75 L=0.2 model=nfet_01v8}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
C {devices/iopin.sym} -220 -160 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -220 -140 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -220 -120 0 0 {name=p3 lab=a}
C {devices/opin.sym} -220 -100 0 0 {name=p4 lab=y}
