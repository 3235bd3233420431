* reference behind 2 ohm with a resistive load and a triangular current pulse after each edge, drawn in mA
* through a transconductance
.param vref=1.0 rload=10k up_ma=0 down_ma=0
vsource vsource 0 {vref}
rsource vsource vref 2
rladder vref 0 {rload}
vpulse pulse 0 pwl(0 0 4.0030u 0 4.0035u {up_ma} 4.0040u 0 8.0030u 0 8.0035u {down_ma} 8.0040u 0)
gpulse vref 0 pulse 0 1m
