v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=2.2 L=0.15 model=pfet_01v8}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l10 lab=vdd}
T {first stage, sized with the gate for the gap} 90 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=1.24 L=0.15 model=nfet_01v8}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 20 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M3 W=10 L=0.15 model=pfet_01v8}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l20 lab=y}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l21 lab=vdd}
T {drives the 10 um switch gate and 30 fF} 590 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M4 W=4 L=0.15 model=nfet_01v8}
C {devices/lab_pin.sym} 520 30 0 1 {name=l24 lab=y}
C {devices/lab_pin.sym} 480 60 0 0 {name=l25 lab=mid}
C {devices/lab_pin.sym} 520 90 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 60 0 1 {name=l27 lab=vss}
T {P/N of 2.5 for equal edges} 590 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=a}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=y}
