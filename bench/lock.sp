* brephase8 locking from enable, lock logic co-simulated
.include $ROOT/spice/bp8_line.spice
.include $ROOT/spice/bp8_core.spice
.include $ROOT/spice/brephase8.spice

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* REFERENCE
vsp sp 0 pulse(0 1.8 0.2n 50p 50p 1.2n 2.5n)
vsn sn 0 pulse(1.8 0 0.2n 50p 50p 1.2n 2.5n)
rsp sp refp 200
rsn sn refn 200

* LOGIC CLOCK AND CONTROLS
* clk50 rises with every eighth rising edge of the reference.
vclk clk50 0 pulse(0 {vdd} 0.2n 50p 50p 9.95n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
ven en 0 pwl(0 0 25n 0 25.1n {vdd})

xdut vdd 0 iref refp refn code5 code4 code3 code2 code1 code0 fast
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 brephase8

.include $ROOT/bench/rated_load.spice

* LOCK LOGIC
.model tologic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model logic d_cosim(delay=300p simulation="$ROOT/build/rtl/brephase8_lock_cosim.so")
abridge_in [clk50 rst_n en fast] [d_clk d_rst_n d_en d_fast] tologic
alogic [d_clk d_rst_n d_en d_fast] [d_locked d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
abridge_out [d_locked d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [locked code5 code4 code3 code2 code1 code0] fromlogic

.control
set num_threads=1
save v(clk50) v(en) v(locked) v(fast) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
tran 5p 525n
write lock.raw v(clk50) v(en) v(locked) v(fast) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
.endc
.end
