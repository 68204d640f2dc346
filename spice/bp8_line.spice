.subckt bp8_line vdd vss vn vp refp refn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck dp dn rt

* INPUT STAGE
xin vdd vss vn vp refp refn r0p r0n bp8_stage

* STAGES
xs1 vdd vss vn vp r0p r0n ph1 ph5 bp8_stage
xs2 vdd vss vn vp ph1 ph5 ph2 ph6 bp8_stage
xs3 vdd vss vn vp ph2 ph6 ph3 ph7 bp8_stage
xs4 vdd vss vn vp ph3 ph7 ph4 ph0 bp8_stage

* DUMMY STAGE
xsd vdd vss vn vp ph4 ph0 tp tn bp8_stage
xbtp1 vdd vss tp tp1 bp8_buf
xbtp2 vdd vss tp tp2 bp8_buf
xbtp3 vdd vss tp tp3 bp8_buf
xbtn1 vdd vss tn tn1 bp8_buf
xbtn2 vdd vss tn tn2 bp8_buf
xbtn3 vdd vss tn tn3 bp8_buf

* DETECTOR BUFFERS AND DUMMIES ON r0
xbdp vdd vss r0p dp bp8_buf
xbr0p1 vdd vss r0p r0p1 bp8_buf
xbr0p2 vdd vss r0p r0p2 bp8_buf
xbdn vdd vss r0n dn bp8_buf
xbrt vdd vss r0n rt bp8_buf
xbr0n1 vdd vss r0n r0n1 bp8_buf

* CLOCK BUFFER AND PHASE DUMMIES
xbck vdd vss ph4 ck bp8_buf
xbph0 vdd vss ph0 ph0d bp8_buf
xbph1 vdd vss ph1 ph1d bp8_buf
xbph2 vdd vss ph2 ph2d bp8_buf
xbph3 vdd vss ph3 ph3d bp8_buf
xbph5 vdd vss ph5 ph5d bp8_buf
xbph6 vdd vss ph6 ph6d bp8_buf
xbph7 vdd vss ph7 ph7d bp8_buf

.ends
