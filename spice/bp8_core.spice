.subckt bp8_core vdd vss ictl refp refn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ck dp dn rt

xctl vdd vss ictl vn vp bp8_ctl
xline vdd vss vn vp refp refn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck dp dn rt bp8_line

* PULSE GATES: lo_k = ph_k and not ph_k+1
xgate0 vdd vss vn vp ph0 ph1 y0 bp8_gate
xgate1 vdd vss vn vp ph1 ph2 y1 bp8_gate
xgate2 vdd vss vn vp ph2 ph3 y2 bp8_gate
xgate3 vdd vss vn vp ph3 ph4 y3 bp8_gate
xgate4 vdd vss vn vp ph4 ph5 y4 bp8_gate
xgate5 vdd vss vn vp ph5 ph6 y5 bp8_gate
xgate6 vdd vss vn vp ph6 ph7 y6 bp8_gate
xgate7 vdd vss vn vp ph7 ph0 y7 bp8_gate

* DRIVERS
xdrv0 vdd vss y0 lo0 bp8_drv
xdrv1 vdd vss y1 lo1 bp8_drv
xdrv2 vdd vss y2 lo2 bp8_drv
xdrv3 vdd vss y3 lo3 bp8_drv
xdrv4 vdd vss y4 lo4 bp8_drv
xdrv5 vdd vss y5 lo5 bp8_drv
xdrv6 vdd vss y6 lo6 bp8_drv
xdrv7 vdd vss y7 lo7 bp8_drv

* ESTIMATED WIRE
* Phase routes of about 25 um to two gates each, equal length for all eight.
cw_ph0 ph0 vss 4f
cw_ph1 ph1 vss 4f
cw_ph2 ph2 vss 4f
cw_ph3 ph3 vss 4f
cw_ph4 ph4 vss 4f
cw_ph5 ph5 vss 4f
cw_ph6 ph6 vss 4f
cw_ph7 ph7 vss 4f
* Control lines run the length of the line and the gate row.
cw_vn vn vss 20f
cw_vp vp vss 20f
cw_y0 y0 vss 1f
cw_y1 y1 vss 1f
cw_y2 y2 vss 1f
cw_y3 y3 vss 1f
cw_y4 y4 vss 1f
cw_y5 y5 vss 1f
cw_y6 y6 vss 1f
cw_y7 y7 vss 1f
.ends bp8_core
