lirladder input thresholds of D9 and RANGE, and the capacitance of every code and range input
.include ../spice/lirladder.spice
.include stimulus.spice

.csparam vdd_used={vdd}
.csparam vio_used={vio}

vdd vdd 0 {vdd}
vsource vsource 0 {vref}
rsource vsource vref 2

* every host driver has its input at vlevel and its supply at host. With vlevel high each pin follows the
* host supply through its driver's pull-up, and that supply falls slowly to 0 and rises back
vlevel level 0 {vio}
vhost host 0 pwl(0 {vio} 1u {vio} 11u 0 12u 0 22u {vio})
xhost0 host 0 level h0 codedriver
xhost1 host 0 level h1 codedriver
xhost2 host 0 level h2 codedriver
xhost3 host 0 level h3 codedriver
xhost4 host 0 level h4 codedriver
xhost5 host 0 level h5 codedriver
xhost6 host 0 level h6 codedriver
xhost7 host 0 level h7 codedriver
xhost8 host 0 level h8 codedriver
xhost9 host 0 level h9 codedriver
xhostrange host 0 level hrange codedriver

* ammeters into the pins, which also carry the excitation of the capacitance runs
vsense_d0 h0 d0 dc 0 ac 0
vsense_d1 h1 d1 dc 0 ac 0
vsense_d2 h2 d2 dc 0 ac 0
vsense_d3 h3 d3 dc 0 ac 0
vsense_d4 h4 d4 dc 0 ac 0
vsense_d5 h5 d5 dc 0 ac 0
vsense_d6 h6 d6 dc 0 ac 0
vsense_d7 h7 d7 dc 0 ac 0
vsense_d8 h8 d8 dc 0 ac 0
vsense_d9 h9 d9 dc 0 ac 0
vsense_range hrange range dc 0 ac 0

xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range vout lirladder
cload vout 0 10p

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(range)
.save i(vsense_d0) i(vsense_d1) i(vsense_d2) i(vsense_d3) i(vsense_d4) i(vsense_d5) i(vsense_d6) i(vsense_d7)
.save i(vsense_d8) i(vsense_d9) i(vsense_range)
* first-stage outputs under their names in the flat extracted cells, whose layouts label them
.save v(xdut.xcore.xladder.xdriver9_inverted) v(xdut.xcore.xoutput.xgainnet.range_n)

.control
let half = vdd_used/2
let high = vio_used

* input capacitance at 1 MHz, one pin excited at a time, with every input low and then every input high.
* Each pin keeps the larger of its two states. A failed analysis would leave the last plot in place, so a
* run whose own pin does not move is counted and voids the figures
let farads = vector(11)*0 - 1
let unexcited = 0
let pin = 0
foreach state 0 1
  let held = $state*high
  alter vlevel dc = $&held
  let const.pin = 0
  foreach name d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 range
    alter vsense_$name acmag = 1
    ac lin 1 1meg 1meg
    alter vsense_$name acmag = 0
    if mag(v($name)) lt 0.5
      let const.unexcited = const.unexcited + 1
    end
    let measured = imag(i(vsense_$name)/v($name))/(2*pi*1e6)
    if measured gt const.farads[const.pin]
      let const.farads[const.pin] = measured
    end
    let const.pin = const.pin + 1
  end
end
alter vlevel dc = $&high

* switching thresholds: the pin's level where its first stage's output crosses half the supply
tran 10n 22u 0 20n
meas tran vth_fall_d_v find v(d9) when v(xdut.xcore.xladder.xdriver9_inverted)=$&half rise=1
meas tran vth_rise_d_v find v(d9) when v(xdut.xcore.xladder.xdriver9_inverted)=$&half fall=1 td=11u
meas tran vth_fall_range_v find v(range) when v(xdut.xcore.xoutput.xgainnet.range_n)=$&half rise=1
meas tran vth_rise_range_v find v(range) when v(xdut.xcore.xoutput.xgainnet.range_n)=$&half fall=1 td=11u

* the rising figure is the highest of the inputs and the falling one the lowest, written so that a missing
* measure leaves them undefined
let vth_rise_v = vth_rise_d_v*(vth_rise_d_v ge vth_rise_range_v) + vth_rise_range_v*(vth_rise_d_v lt vth_rise_range_v)
let vth_fall_v = vth_fall_d_v*(vth_fall_d_v le vth_fall_range_v) + vth_fall_range_v*(vth_fall_d_v gt vth_fall_range_v)
print vth_rise_v vth_fall_v

if const.unexcited eq 0 and vecmin(const.farads) gt 0
  let cin_d0_ff = 1e15*const.farads[0]
  let cin_d1_ff = 1e15*const.farads[1]
  let cin_d2_ff = 1e15*const.farads[2]
  let cin_d3_ff = 1e15*const.farads[3]
  let cin_d4_ff = 1e15*const.farads[4]
  let cin_d5_ff = 1e15*const.farads[5]
  let cin_d6_ff = 1e15*const.farads[6]
  let cin_d7_ff = 1e15*const.farads[7]
  let cin_d8_ff = 1e15*const.farads[8]
  let cin_d9_ff = 1e15*const.farads[9]
  let cin_range_ff = 1e15*const.farads[10]
  let cin_ff = 1e15*vecmax(const.farads)
  print cin_d0_ff cin_d1_ff cin_d2_ff cin_d3_ff cin_d4_ff cin_d5_ff cin_d6_ff cin_d7_ff cin_d8_ff cin_d9_ff
  print cin_range_ff cin_ff
else
  echo "a capacitance run did not excite its pin or gave no positive capacitance"
end
.endc
