* first stages that cross half the supply at known pin levels, apart on the falling pin (first ramp)
* and on the rising pin (second ramp)
.param d_fall=1.45 d_rise=1.62 range_fall=1.4 range_rise=1.55
bdriver xdut.xcore.xladder.xdriver9_inverted 0 v={vdd}/(1 + exp((v(d9) - (time < 11.5u ? {d_fall} : {d_rise}))/0.02))
brange xdut.xcore.xoutput.xgainnet.range_n 0 v={vdd}/(1 + exp((v(range) - (time < 11.5u ? {range_fall} : {range_rise}))/0.02))
