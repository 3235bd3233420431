* gate and switch nets of bit 9 under the names that the step bench reads, with linear edges of known crossing times
* each edge starts its given delay after the code edge (5 us up, 10 us down); s9 sits at switch_level while the
* reference switch conducts
.param ground_down=0 reference_up=1.2n reference_down=0 ground_up=2n switch_level=0.98
.subckt switchgates
vground d9_b 0 pwl(0 3.3 {5u+ground_down} 3.3 {5u+ground_down+1n} 0 {10u+ground_up} 0 {10u+ground_up+4n} 3.3)
vreference d9_t 0 pwl(0 0 {5u+reference_up} 0 {5u+reference_up+2n} 3.3 {10u+reference_down} 3.3
+ {10u+reference_down+2n} 0)
vswitch s9 0 pwl(0 0 {5u+reference_up+1n} 0 {5u+reference_up+1.5n} {switch_level} {10u+reference_down+2n} {switch_level}
+ {10u+reference_down+2.5n} 0)
.ends switchgates
.subckt core
xladder switchgates
.ends core
.subckt dut
xcore core
.ends dut
xdut dut
