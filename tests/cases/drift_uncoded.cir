* the output of codes 32 and 1023 at Gray indices 63 and 682, with no node that holds the code
.param gain=1 vref=1
.csparam gain_used={gain}
.csparam vref_used={vref}
vindex index 0 0
bvout vout 0 v=2m + (v(index) > 300 ? 1023 : 32)*{gain}*{vref}/1024
