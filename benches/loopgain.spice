* loop gain at INN by Tian's method, from the including deck's vprobe (inn to fb) and iprobe (into inn)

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
