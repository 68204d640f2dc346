* brephase8 four-stage delay against code, all 64 codes
.include $ROOT/spice/bp8_line.spice
.include $ROOT/spice/bp8_core.spice
.include $ROOT/spice/brephase8.spice

.param code=0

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

.control
set num_threads=1
set appendwrite
let step = 0
while step < 64
  alterparam code = $&step
  reset
  tran 10p 16n
  write delay.raw v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xcore.xline.r0p) v(xdut.xcore.xline.r0n) v(xdut.xcore.ph4) v(xdut.xcore.ph0)
  destroy all
  setplot const
  let step = step + 1
end
.endc
.end
