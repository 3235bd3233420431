lirladder gain network's loop around the buffer at mid-scale, Tian's method at INN
.include stimulus.spice

.param gain=1

vdd vdd 0 {vdd}
vio vio 0 {vio}

* mid-scale through the ladder's output resistance, one unit
vinput input 0 {vref/2}
xsource input inp 0 rppd w=5e-6 l=384.8e-6 m=1 b=0

xrange vio 0 range rangeinput select={gain-1}
xbias vdd 0 ibias bias
xbuffer vdd 0 inp inn vout ibias buffer
xgainnet vdd 0 vout fb range gainnet
cload vout 0 10p

* wire loads between the blocks, as in the top level
xwinp inp 0 cparasitic C=20f
xwfb fb 0 cparasitic C=10f
xwinn inn 0 cparasitic C=5f
xwvout vout 0 cparasitic C=30f
xwibias ibias 0 cparasitic C=10f

* loop probe: series voltage and shunt current injection, one at a time
vprobe inn fb dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.include loopgain.spice
