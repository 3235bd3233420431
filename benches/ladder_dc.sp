lirladder drawn ladder alone, dc transfer of all 1024 codes in Gray order
.include stimulus.spice

vdd vdd 0 {vdd}
vio vio 0 {vio}
vsource vsource 0 {vref}
rsource vsource vref 2
vindex index 0 0

xcode vio 0 index code d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 graysweep
xdut vdd 0 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 out ladder

* buffer input as the load: one PMOS of the input pair, gate on OUT and well at VDD; its source and
* drain sit together at 1.5 V, near the tail's voltage at mid-scale, so it loads OUT and draws no current
xinput pairbias out pairbias vdd sg13_hv_pmos w=48u l=0.75u ng=4 m=1
vpair pairbias 0 1.5

.save v(code) v(out)

.control
set wr_vecnames
set wr_singlescale
dc vindex 0 1023 1
wrdata transfer.txt v(code) v(out)
.endc
