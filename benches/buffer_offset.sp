lirladder buffer offset as a follower at mid-scale, biased by the bias cell
.include stimulus.spice

vdd vdd 0 {vdd}
vio vio 0 {vio}

* mid-scale through the ladder's output resistance, one unit
vinput input 0 {vref/2}
xsource input inp 0 rppd w=5e-6 l=384.8e-6 m=1 b=0

* range 1, where the gain network's upper resistor ties VOUT to INN and carries no current
xrange vio 0 range rangeinput select=0
xbias vdd 0 ibias bias
xbuffer vdd 0 inp inn vout ibias buffer
xgainnet vdd 0 vout inn range gainnet
cload vout 0 10p

* wire loads between the blocks, as in the top level
xwinp inp 0 cparasitic C=20f
xwinn inn 0 cparasitic C=15f
xwvout vout 0 cparasitic C=30f
xwibias ibias 0 cparasitic C=10f

.control
op
let vos_abs_mv = 1e3*abs(v(vout) - v(inp))
print vos_abs_mv
.endc
