* gate and switch nets of the ten bits under the names that the glitch bench reads, with linear edges of
* known crossing times. Bit 9 rises at 4 us and falls at 8 us, every other bit does the opposite. On each edge
* a bit's leaving gate starts at the edge and its entering gate starts its made_up or made_down delay later;
* the bit numbered odd has delays of its own
.param made=1.5n odd=5 odd_made_up=1.5n odd_made_down=1.5n
.param up0={odd == 0 ? odd_made_up : made} down0={odd == 0 ? odd_made_down : made}
.param up1={odd == 1 ? odd_made_up : made} down1={odd == 1 ? odd_made_down : made}
.param up2={odd == 2 ? odd_made_up : made} down2={odd == 2 ? odd_made_down : made}
.param up3={odd == 3 ? odd_made_up : made} down3={odd == 3 ? odd_made_down : made}
.param up4={odd == 4 ? odd_made_up : made} down4={odd == 4 ? odd_made_down : made}
.param up5={odd == 5 ? odd_made_up : made} down5={odd == 5 ? odd_made_down : made}
.param up6={odd == 6 ? odd_made_up : made} down6={odd == 6 ? odd_made_down : made}
.param up7={odd == 7 ? odd_made_up : made} down7={odd == 7 ? odd_made_down : made}
.param up8={odd == 8 ? odd_made_up : made} down8={odd == 8 ? odd_made_down : made}
.param up9={odd == 9 ? odd_made_up : made} down9={odd == 9 ? odd_made_down : made}
.subckt switchgates
vr0 d0_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down0} 0 {8.002u+down0} 3.3)
vg0 d0_b 0 pwl(0 0 {4u+up0} 0 {4.004u+up0} 3.3 8u 3.3 8.001u 0)
vs0 s0 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down0} 0 {8.0025u+down0} 0.98)
vr1 d1_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down1} 0 {8.002u+down1} 3.3)
vg1 d1_b 0 pwl(0 0 {4u+up1} 0 {4.004u+up1} 3.3 8u 3.3 8.001u 0)
vs1 s1 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down1} 0 {8.0025u+down1} 0.98)
vr2 d2_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down2} 0 {8.002u+down2} 3.3)
vg2 d2_b 0 pwl(0 0 {4u+up2} 0 {4.004u+up2} 3.3 8u 3.3 8.001u 0)
vs2 s2 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down2} 0 {8.0025u+down2} 0.98)
vr3 d3_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down3} 0 {8.002u+down3} 3.3)
vg3 d3_b 0 pwl(0 0 {4u+up3} 0 {4.004u+up3} 3.3 8u 3.3 8.001u 0)
vs3 s3 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down3} 0 {8.0025u+down3} 0.98)
vr4 d4_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down4} 0 {8.002u+down4} 3.3)
vg4 d4_b 0 pwl(0 0 {4u+up4} 0 {4.004u+up4} 3.3 8u 3.3 8.001u 0)
vs4 s4 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down4} 0 {8.0025u+down4} 0.98)
vr5 d5_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down5} 0 {8.002u+down5} 3.3)
vg5 d5_b 0 pwl(0 0 {4u+up5} 0 {4.004u+up5} 3.3 8u 3.3 8.001u 0)
vs5 s5 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down5} 0 {8.0025u+down5} 0.98)
vr6 d6_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down6} 0 {8.002u+down6} 3.3)
vg6 d6_b 0 pwl(0 0 {4u+up6} 0 {4.004u+up6} 3.3 8u 3.3 8.001u 0)
vs6 s6 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down6} 0 {8.0025u+down6} 0.98)
vr7 d7_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down7} 0 {8.002u+down7} 3.3)
vg7 d7_b 0 pwl(0 0 {4u+up7} 0 {4.004u+up7} 3.3 8u 3.3 8.001u 0)
vs7 s7 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down7} 0 {8.0025u+down7} 0.98)
vr8 d8_t 0 pwl(0 3.3 4u 3.3 4.002u 0 {8u+down8} 0 {8.002u+down8} 3.3)
vg8 d8_b 0 pwl(0 0 {4u+up8} 0 {4.004u+up8} 3.3 8u 3.3 8.001u 0)
vs8 s8 0 pwl(0 0.98 4.002u 0.98 4.0025u 0 {8.002u+down8} 0 {8.0025u+down8} 0.98)
vg9 d9_b 0 pwl(0 3.3 4u 3.3 4.001u 0 {8u+down9} 0 {8.004u+down9} 3.3)
vr9 d9_t 0 pwl(0 0 {4u+up9} 0 {4.002u+up9} 3.3 8u 3.3 8.002u 0)
vs9 s9 0 pwl(0 0 {4.002u+up9} 0 {4.0025u+up9} 0.98 8.002u 0.98 8.0025u 0)
.ends switchgates
.subckt core
xladder switchgates
.ends core
.subckt dut
xcore core
.ends dut
xdut dut
