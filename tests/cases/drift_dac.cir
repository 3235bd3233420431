* DAC output at codes 32 and 1023 whose offset and gain move with temperature by a linear and a square part
.param gain=1 vref=1 offset=2m gain_error=-3e-4 centre=27
.param offset_slope=0 offset_square=0 gain_slope=0 gain_square=0
.csparam gain_used={gain}
.csparam vref_used={vref}
vindex index 0 0
bcode code 0 v=v(index) > 300 ? 1023 : 32
bvout vout 0 v={offset} + {offset_slope}*(temper - {centre}) + {offset_square}*(temper - {centre})^2
+ + v(code)*{gain}*{vref}/1024*(1 + {gain_error} + {gain_slope}*(temper - {centre}) + {gain_square}*(temper - {centre})^2)
