* a lock logic's code record and a supply current, for the lock and power procedures
.param step=0.2n

vclk clk50 0 pulse(0 1.8 0 100p 100p 9.9n 20n)
ven en 0 pwl(0 0 50n 0 50.1n 1.8)

* locks: 32 until the search, then tracking between 30 and 31
vlocked locked 0 pwl(0 32 {80n+step} 32 {80n+step+100p} 48 {100n+step} 48 {100n+step+100p} 40
+ {120n+step} 40 {120n+step+100p} 36 {140n+step} 36 {140n+step+100p} 34
+ {160n+step} 34 {160n+step+100p} 33 {180n+step} 33 {180n+step+100p} 32
+ {200n+step} 32 {200n+step+100p} 31 {220n+step} 31 {220n+step+100p} 30
+ {240n+step} 30 {240n+step+100p} 31 {260n+step} 31 {260n+step+100p} 30
+ {280n+step} 30 {280n+step+100p} 31 {300n+step} 31 {300n+step+100p} 30
+ {320n+step} 30 {320n+step+100p} 31 {340n+step} 31 {340n+step+100p} 30
+ {360n+step} 30 {360n+step+100p} 31 {380n+step} 31 {380n+step+100p} 30
+ {400n+step} 30 {400n+step+100p} 31 {420n+step} 31 {420n+step+100p} 30
+ {440n+step} 30 {440n+step+100p} 31 {460n+step} 31 {460n+step+100p} 30
+ {480n+step} 30 {480n+step+100p} 31 {500n+step} 31 {500n+step+100p} 30
+ {520n+step} 30 {520n+step+100p} 31 {540n+step} 31 {540n+step+100p} 30
+ {560n+step} 30 {560n+step+100p} 31)

* drifts: the code walks down one LSB a clock and never settles
vdrift drift 0 pwl(0 32 {200n+step} 32 {580n+step} 13)

bl5 l5 0 v = 1.8 * (floor(v(locked) / 32) - 2 * floor(v(locked) / 64))
bl4 l4 0 v = 1.8 * (floor(v(locked) / 16) - 2 * floor(v(locked) / 32))
bl3 l3 0 v = 1.8 * (floor(v(locked) / 8) - 2 * floor(v(locked) / 16))
bl2 l2 0 v = 1.8 * (floor(v(locked) / 4) - 2 * floor(v(locked) / 8))
bl1 l1 0 v = 1.8 * (floor(v(locked) / 2) - 2 * floor(v(locked) / 4))
bl0 l0 0 v = 1.8 * (floor(v(locked)) - 2 * floor(v(locked) / 2))
bd5 d5 0 v = 1.8 * (floor(v(drift) / 32) - 2 * floor(v(drift) / 64))
bd4 d4 0 v = 1.8 * (floor(v(drift) / 16) - 2 * floor(v(drift) / 32))
bd3 d3 0 v = 1.8 * (floor(v(drift) / 8) - 2 * floor(v(drift) / 16))
bd2 d2 0 v = 1.8 * (floor(v(drift) / 4) - 2 * floor(v(drift) / 8))
bd1 d1 0 v = 1.8 * (floor(v(drift) / 2) - 2 * floor(v(drift) / 4))
bd0 d0 0 v = 1.8 * (floor(v(drift)) - 2 * floor(v(drift) / 2))

* detector output: changes 0.6, 1.1 and 1.95 ns after a reference edge once enabled,
* and once before
vfast fast 0 pwl(0 0 29.95n 0 30.05n 1.8 61.95n 1.8 62.05n 0 98.6n 0 98.7n 1.8
+ 130.6n 1.8 130.7n 0)

* supply: 1 mA steady plus a 2 mA pulse of exactly half duty, 3.6 mW on average
vdd vdd 0 1.8
rload vdd 0 1.8k
iload vdd 0 pulse(0 2m 0.3n 100p 100p 1.15n 2.5n)

.control
set num_threads=1
tran 100p 600n
write codes.raw v(clk50) v(en) v(fast) v(l5) v(l4) v(l3) v(l2) v(l1) v(l0) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd)
.endc
.end
