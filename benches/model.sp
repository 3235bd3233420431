lirladder model bench, all 1024 codes in Gray order with the ladder's labelled nets, and a replica buffer swept alone
* lirladder.bench puts the corner's header and the cells ahead of this deck, and reads sweep.txt

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2
vindex index 0 0

xcode vio 0 index code d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 graysweep
xrange vio 0 range rangeinput select={gain-1}
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout lirladder
cload vout 0 10p

* replica of the buffer, gain network and bias, whose transfer the model takes. Its input steps by one LSB
* with the index through the ladder's output resistance R. R is one kit rppd unit of the ladder's geometry
* and not an ideal resistor, so that it follows the corner's sheet resistance and temperature as the ladder does
breplica replica_source 0 v={vref}*v(index)/1024
xsource replica_source replica_in 0 rppd w=5e-6 l=384.8e-6 m=1 b=0
xreplica vdd 0 replica_in range replica_out replica_fb replica_fb lirladder_output
creplica replica_out 0 10p
.save v(replica_in) v(replica_out)

* the ladder's nets as the layout labels them; its devices are renumbered in the extraction
.save v(code) v(vout) i(vsource) v(vref) v(xdut.xcore.vlad)
.save v(xdut.xcore.xladder.n0) v(xdut.xcore.xladder.n1) v(xdut.xcore.xladder.n2) v(xdut.xcore.xladder.n3)
.save v(xdut.xcore.xladder.n4) v(xdut.xcore.xladder.n5) v(xdut.xcore.xladder.n6) v(xdut.xcore.xladder.n7)
.save v(xdut.xcore.xladder.n8) v(xdut.xcore.xladder.leg0_mid) v(xdut.xcore.xladder.leg1_mid)
.save v(xdut.xcore.xladder.leg2_mid) v(xdut.xcore.xladder.leg3_mid) v(xdut.xcore.xladder.leg4_mid)
.save v(xdut.xcore.xladder.leg5_mid) v(xdut.xcore.xladder.leg6_mid) v(xdut.xcore.xladder.leg7_mid)
.save v(xdut.xcore.xladder.leg8_mid) v(xdut.xcore.xladder.leg9_mid) v(xdut.xcore.xladder.s0)
.save v(xdut.xcore.xladder.s1) v(xdut.xcore.xladder.s2) v(xdut.xcore.xladder.s3) v(xdut.xcore.xladder.s4)
.save v(xdut.xcore.xladder.s5) v(xdut.xcore.xladder.s6) v(xdut.xcore.xladder.s7) v(xdut.xcore.xladder.s8)
.save v(xdut.xcore.xladder.s9) v(xdut.xcore.xladder.arm0) v(xdut.xcore.xladder.arm1)
.save v(xdut.xcore.xladder.arm2) v(xdut.xcore.xladder.arm3) v(xdut.xcore.xladder.arm4)
.save v(xdut.xcore.xladder.arm5) v(xdut.xcore.xladder.arm6) v(xdut.xcore.xladder.arm7)
.save v(xdut.xcore.xladder.arm8) v(xdut.xcore.xladder.term_mid) v(xdut.xcore.xladder.term_sw)

.control
set wr_vecnames
set wr_singlescale
dc vindex 0 1023 1
wrdata sweep.txt all
.endc
