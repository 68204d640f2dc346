.subckt brephase8 vdd vss iref refp refn code5 code4 code3 code2 code1 code0 fast
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7

xbias vdd vss iref vbp vbpc bp8_bias
xdac vdd vss vbp vbpc code5 code4 code3 code2 code1 code0 ictl bp8_dac
xcore vdd vss ictl refp refn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ck dp dn rt bp8_core
xpd vdd vss ck dp dn rt fast bp8_pd

* ESTIMATED WIRE
cw_vbp vbp vss 5f
cw_vbpc vbpc vss 5f
cw_ictl ictl vss 10f
* Buffered detector inputs leave the core on routes of equal length.
cw_ck ck vss 5f
cw_dp dp vss 5f
cw_dn dn vss 5f
cw_rt rt vss 5f
cw_fast fast vss 2f
.ends brephase8
