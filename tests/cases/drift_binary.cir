* the same output with the code read as the index itself, as if the sweep were not in Gray order
.param gain=1 vref=1
.csparam gain_used={gain}
.csparam vref_used={vref}
vindex index 0 0
bcode code 0 v=v(index)
bvout vout 0 v=2m + v(code)*{gain}*{vref}/1024
