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

.control
ac dec 40 10 1g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
let tloop = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(inn) - ac1.v(inn)*ac2.i(vprobe)) + ac1.v(inn) + ac2.i(vprobe)))
let loop_mag = mag(tloop)
let loop_phase = 180/pi*cph(tloop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_phase at=$&ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = db(tloop[0])
print pm_deg dc_gain_db

* loop gain for the datasheet's plot
set wr_vecnames
set wr_singlescale
wrdata loop.txt loop_mag loop_phase
.endc
