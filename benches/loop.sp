lirladder buffer loop gain at code 512, Tian's method at INN
.include ../spice/lirladder.spice
.include stimulus.spice

.param gain=1

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2

xcode vio 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 codeinput code=512
xrange vio 0 range rangeinput select={gain-1}
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout fb inn lirladder_open
cload vout 0 10p

* loop probe: series voltage and shunt current injection, one at a time
vprobe inn fb dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.include loopgain.spice
