* eight LO phases with chosen skews, for the edge procedures
.param period=2.5n width=240p edge=50p
.param skew0=0 skew1=0 skew2=0 skew3=0 skew4=0 skew5=0 skew6=0 skew7=0

v0 lo0 0 pulse(0 1.8 {1n + 0*period/8 + skew0} {edge} {edge} {width} {period})
v1 lo1 0 pulse(0 1.8 {1n + 1*period/8 + skew1} {edge} {edge} {width} {period})
v2 lo2 0 pulse(0 1.8 {1n + 2*period/8 + skew2} {edge} {edge} {width} {period})
v3 lo3 0 pulse(0 1.8 {1n + 3*period/8 + skew3} {edge} {edge} {width} {period})
v4 lo4 0 pulse(0 1.8 {1n + 4*period/8 + skew4} {edge} {edge} {width} {period})
v5 lo5 0 pulse(0 1.8 {1n + 5*period/8 + skew5} {edge} {edge} {width} {period})
v6 lo6 0 pulse(0 1.8 {1n + 6*period/8 + skew6} {edge} {edge} {width} {period})
v7 lo7 0 pulse(0 1.8 {1n + 7*period/8 + skew7} {edge} {edge} {width} {period})
r0 lo0 0 1meg
r1 lo1 0 1meg
r2 lo2 0 1meg
r3 lo3 0 1meg
r4 lo4 0 1meg
r5 lo5 0 1meg
r6 lo6 0 1meg
r7 lo7 0 1meg

.control
set num_threads=1

* one phase late by 7 ps
alterparam skew3=7p
reset
tran 1p 50n
write skew.raw v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

* two unequal skews, small one first
alterparam skew3=0
alterparam skew2=4p
alterparam skew5=-9p
reset
tran 1p 50n
write skews_ab.raw v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

* the same two skews, large one first
alterparam skew2=-9p
alterparam skew5=4p
reset
tran 1p 50n
write skews_ba.raw v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

* phases 3 and 4 swapped
alterparam skew2=0
alterparam skew5=0
alterparam skew3=312.5p
alterparam skew4=-312.5p
reset
tran 1p 50n
write swapped.raw v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
.end
