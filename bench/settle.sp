* brephase8 delay settling after a 16-LSB code step
.include $ROOT/spice/bp8_line.spice
.include $ROOT/spice/bp8_core.spice
.include $ROOT/spice/brephase8.spice

.param before=22 after=38 change=10n

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* REFERENCE
vsp sp 0 pulse(0 1.8 0.2n 50p 50p 1.2n 2.5n)
vsn sn 0 pulse(1.8 0 0.2n 50p 50p 1.2n 2.5n)
rsp sp refp 200
rsn sn refn 200

* CODE STEP
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
vc5 code5 0 pwl(0 {vdd * bit(before, 32)} {change} {vdd * bit(before, 32)} {change + 100p} {vdd * bit(after, 32)})
vc4 code4 0 pwl(0 {vdd * bit(before, 16)} {change} {vdd * bit(before, 16)} {change + 100p} {vdd * bit(after, 16)})
vc3 code3 0 pwl(0 {vdd * bit(before, 8)} {change} {vdd * bit(before, 8)} {change + 100p} {vdd * bit(after, 8)})
vc2 code2 0 pwl(0 {vdd * bit(before, 4)} {change} {vdd * bit(before, 4)} {change + 100p} {vdd * bit(after, 4)})
vc1 code1 0 pwl(0 {vdd * bit(before, 2)} {change} {vdd * bit(before, 2)} {change + 100p} {vdd * bit(after, 2)})
vc0 code0 0 pwl(0 {vdd * bit(before, 1)} {change} {vdd * bit(before, 1)} {change + 100p} {vdd * bit(after, 1)})

xdut vdd 0 iref refp refn code5 code4 code3 code2 code1 code0 fast
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 brephase8
cfast fast 0 2f

.include $ROOT/bench/rated_load.spice

.control
set num_threads=1
tran 10p 50n
write settle.raw v(code5) v(xdut.xcore.xline.r0p) v(xdut.xcore.xline.r0n) v(xdut.xcore.ph4) v(xdut.xcore.ph0)
.endc
.end
