v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The gap comes from a starved delay that the loop holds. Input a passes one inverter more than
input b, and that inverter (MS1 to MS3) takes its rising current from vp like the line's stages,
so its delay is a fixed share of T/8. The foot of the nand stack (MN5) is starved from vn, so
the falling edge of nand adds a share of the gap as well. A threshold skew is not possible here
because both inputs must be the shared input inverter.} -400 -700 0 0 0.2 0.2 {}
T {Apart from the starved edge, both paths pass the same number of NMOS, PMOS and LVT PMOS edges,
so their plain delays largely cancel in the gap.} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MA1 W=1.5 L=0.2 model=pfet_01v8}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=an}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=vdd}
T {input inverter on a, as bp8_buf} 90 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MA2 W=0.75 L=0.2 model=nfet_01v8}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=an}
C {devices/lab_pin.sym} -20 60 0 0 {name=l16 lab=a}
C {devices/lab_pin.sym} 20 90 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MB1 W=1.5 L=0.2 model=pfet_01v8}
C {devices/lab_pin.sym} 20 210 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l22 lab=bn}
C {devices/lab_pin.sym} 20 240 0 1 {name=l23 lab=vdd}
T {input inverter on b, as bp8_buf} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MB2 W=0.75 L=0.2 model=nfet_01v8}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=bn}
C {devices/lab_pin.sym} -20 360 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 20 390 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -120 0 0 {name=MS1 W=4.85 L=1 nf=2 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l32 lab=vp}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l33 lab=top}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l34 lab=vdd}
T {starving source sets the gap, LVT and L = 1 as in the line} 590 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MS2 W=1.4 L=0.35 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l37 lab=top}
C {devices/lab_pin.sym} 480 0 0 0 {name=l38 lab=an}
C {devices/lab_pin.sym} 520 30 0 1 {name=l39 lab=delayed}
C {devices/lab_pin.sym} 520 0 0 1 {name=l40 lab=vdd}
T {LVT switch keeps headroom at ss_cold} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MS3 W=0.6 L=0.15 model=nfet_01v8}
C {devices/lab_pin.sym} 520 90 0 1 {name=l43 lab=delayed}
C {devices/lab_pin.sym} 480 120 0 0 {name=l44 lab=an}
C {devices/lab_pin.sym} 520 150 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 520 120 0 1 {name=l46 lab=vss}
T {load on an equals load on bn} 590 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=MN1 W=0.42 L=0.15 model=pfet_01v8}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l50 lab=delayed}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l51 lab=nand}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l52 lab=vdd}
T {restores nand only, never timed} 1190 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MN2 W=1.4 L=0.35 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l56 lab=bn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l57 lab=nand}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l58 lab=vdd}
T {same device as MS2} 1190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MN3 W=0.9 L=0.15 model=nfet_01v8}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l61 lab=nand}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l62 lab=delayed}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l63 lab=stack}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l64 lab=vss}
T {late input at the output} 1190 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 240 0 0 {name=MN4 W=0.6 L=0.15 model=nfet_01v8}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l67 lab=stack}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l68 lab=bn}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l69 lab=foot}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l70 lab=vss}
T {same device as MS3} 1190 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MN5 W=20 L=1 nf=2 model=nfet_01v8}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l73 lab=foot}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l74 lab=vn}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l76 lab=vss}
T {starved foot on vn, L as the line's source} 1190 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 0 {name=MO1 W=1.62 L=0.35 model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l80 lab=nand}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l81 lab=y}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l82 lab=vdd}
T {LVT like MN2 and MS2, paths track} 1790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=MO2 W=0.71 L=0.15 model=nfet_01v8}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l85 lab=y}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l86 lab=nand}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l88 lab=vss}
T {balances rise and fall paths} 1790 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vn}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vp}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=a}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=b}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=y}
