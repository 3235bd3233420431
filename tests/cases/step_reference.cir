* reference source behind 2 ohm with a resistive load and a triangular current pulse after each edge
* a positive pulse is drawn from the reference, a negative one is pushed back into it
* the pulse is a voltage source in mA through a transconductance, because ngspice keeps the corners of a voltage pwl as breakpoints
.param rload=10k up_ma=0 down_ma=0
vsource vsource 0 {vref}
rsource vsource vref 2
rladder vref 0 {rload}
vpulse pulse 0 pwl(0 0 5.0030u 0 5.0035u {up_ma} 5.0040u 0 10.0030u 0 10.0035u {down_ma} 10.0040u 0)
gpulse vref 0 pulse 0 1m
