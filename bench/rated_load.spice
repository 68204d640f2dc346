* Mixer switch gate and its estimated wire on every LO output
xsw0 0 lo0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1 0 lo1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2 0 lo2 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3 0 lo3 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4 0 lo4 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw5 0 lo5 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw6 0 lo6 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw7 0 lo7 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw0 lo0 0 30f
cw1 lo1 0 30f
cw2 lo2 0 30f
cw3 lo3 0 30f
cw4 lo4 0 30f
cw5 lo5 0 30f
cw6 lo6 0 30f
cw7 lo7 0 30f
