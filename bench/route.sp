* brephase8 phase spacing with and without route load on the detector inputs
.include $ROOT/spice/bp8_line.spice
.include $ROOT/spice/bp8_core.spice
.include $ROOT/spice/brephase8.spice

* typical lock value: the lock bench at tt tracks between codes 29 and 30
.param code=29

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* REFERENCE
vsp sp 0 pulse(0 1.8 0.2n 50p 50p 1.2n 2.5n)
vsn sn 0 pulse(1.8 0 0.2n 50p 50p 1.2n 2.5n)
rsp sp refp 200
rsn sn refn 200

* CODE
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
vc5 code5 0 {vdd * bit(code, 32)}
vc4 code4 0 {vdd * bit(code, 16)}
vc3 code3 0 {vdd * bit(code, 8)}
vc2 code2 0 {vdd * bit(code, 4)}
vc1 code1 0 {vdd * bit(code, 2)}
vc0 code0 0 {vdd * bit(code, 1)}

xdut vdd 0 iref refp refn code5 code4 code3 code2 code1 code0 fast
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 brephase8
cfast fast 0 2f

.include $ROOT/bench/rated_load.spice

* ROUTES FROM THE CORE TO THE DETECTOR
* About 20 um each, on top of the estimated wire in brephase8.
.param route=0
croute_ck xdut.ck 0 {route}
croute_dp xdut.dp 0 {route}
croute_dn xdut.dn 0 {route}
croute_rt xdut.rt 0 {route}

.control
set num_threads=1
set appendwrite
tran 5p 22.7n
write route.raw v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
alterparam route = 3f
reset
tran 5p 22.7n
write route.raw v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
.end
