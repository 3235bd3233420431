v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -1170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1400 -1140 0 0 {name=p3 lab=VREF}
C {ipin.sym} -1400 -1110 0 0 {name=p4 lab=D0}
C {ipin.sym} -1400 -1080 0 0 {name=p5 lab=D1}
C {ipin.sym} -1400 -1050 0 0 {name=p6 lab=D2}
C {ipin.sym} -1400 -1020 0 0 {name=p7 lab=D3}
C {ipin.sym} -1400 -990 0 0 {name=p8 lab=D4}
C {ipin.sym} -1400 -960 0 0 {name=p9 lab=D5}
C {ipin.sym} -1400 -930 0 0 {name=p10 lab=D6}
C {ipin.sym} -1400 -900 0 0 {name=p11 lab=D7}
C {ipin.sym} -1400 -870 0 0 {name=p12 lab=D8}
C {ipin.sym} -1400 -840 0 0 {name=p13 lab=D9}
C {opin.sym} -1400 -810 0 0 {name=p14 lab=OUT}
C {sg13g2_pr/rppd.sym} -600 -500 0 0 {name=R1 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -530 0 1 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} -600 -470 0 1 {name=l2 sig_type=std_logic lab=term_mid}
C {sg13g2_pr/rppd.sym} -600 -380 0 0 {name=R2 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -410 0 1 {name=l3 sig_type=std_logic lab=term_mid}
C {lab_pin.sym} -600 -350 0 1 {name=l4 sig_type=std_logic lab=term_sw}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -260 0 0 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -290 0 1 {name=l5 sig_type=std_logic lab=term_sw}
C {lab_pin.sym} -920 -260 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -880 -230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -260 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {termination, same as a ground switch} -1020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -620 0 0 {name=M6 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -650 0 1 {name=l27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 -620 0 0 {name=l28 sig_type=std_logic lab=d0_t}
C {lab_pin.sym} 20 -590 0 1 {name=l29 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 -620 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M7 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l31 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 -380 0 0 {name=l32 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} 20 -350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {wider for 1 V body bias, r matches ground switch at tt} -160 -570 0 0 0.2 0.2 {}
T {r <= 40 ohm at ss 3.0 V 125 C} -160 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -620 0 0 {name=R3 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -650 0 1 {name=l35 sig_type=std_logic lab=n0}
C {lab_pin.sym} 300 -590 0 1 {name=l36 sig_type=std_logic lab=leg0_mid}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=R4 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -530 0 1 {name=l37 sig_type=std_logic lab=leg0_mid}
C {lab_pin.sym} 300 -470 0 1 {name=l38 sig_type=std_logic lab=s0}
T {20 kohm unit, one geometry} 330 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R5 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l43 sig_type=std_logic lab=n0}
C {lab_pin.sym} 300 -170 0 1 {name=l44 sig_type=std_logic lab=arm0}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -50 0 0 {name=M8 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -80 0 1 {name=l45 sig_type=std_logic lab=arm0}
C {lab_pin.sym} 230 -50 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -20 0 1 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 270 -50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -50 0 0 {name=M9 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -80 0 1 {name=l49 sig_type=std_logic lab=arm0}
C {lab_pin.sym} 430 -50 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -20 0 1 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 470 -50 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {two ground switch copies: r/2 (11.6 ohm) with the nodes at 0 V, 16.7 ohm near 1 V, less overdrive} 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -620 0 0 {name=M14 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -650 0 1 {name=l69 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 880 -620 0 0 {name=l70 sig_type=std_logic lab=d1_t}
C {lab_pin.sym} 920 -590 0 1 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 920 -620 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -380 0 0 {name=M15 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 1 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 880 -380 0 0 {name=l74 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 920 -350 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -380 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -620 0 0 {name=R6 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -650 0 1 {name=l77 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 -590 0 1 {name=l78 sig_type=std_logic lab=leg1_mid}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=R7 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 0 1 {name=l79 sig_type=std_logic lab=leg1_mid}
C {lab_pin.sym} 1200 -470 0 1 {name=l80 sig_type=std_logic lab=s1}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R8 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l85 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 -170 0 1 {name=l86 sig_type=std_logic lab=arm1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -50 0 0 {name=M16 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -80 0 1 {name=l87 sig_type=std_logic lab=arm1}
C {lab_pin.sym} 1130 -50 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -20 0 1 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1170 -50 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -50 0 0 {name=M17 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -80 0 1 {name=l91 sig_type=std_logic lab=arm1}
C {lab_pin.sym} 1330 -50 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -20 0 1 {name=l93 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1370 -50 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -620 0 0 {name=M22 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -650 0 1 {name=l111 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1780 -620 0 0 {name=l112 sig_type=std_logic lab=d2_t}
C {lab_pin.sym} 1820 -590 0 1 {name=l113 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 -620 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -380 0 0 {name=M23 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l115 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 -380 0 0 {name=l116 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1820 -350 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -380 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 -620 0 0 {name=R9 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -650 0 1 {name=l119 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 -590 0 1 {name=l120 sig_type=std_logic lab=leg2_mid}
C {sg13g2_pr/rppd.sym} 2100 -500 0 0 {name=R10 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -530 0 1 {name=l121 sig_type=std_logic lab=leg2_mid}
C {lab_pin.sym} 2100 -470 0 1 {name=l122 sig_type=std_logic lab=s2}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=R11 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -230 0 1 {name=l127 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 -170 0 1 {name=l128 sig_type=std_logic lab=arm2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -50 0 0 {name=M24 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -80 0 1 {name=l129 sig_type=std_logic lab=arm2}
C {lab_pin.sym} 2030 -50 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2070 -20 0 1 {name=l131 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2070 -50 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 -50 0 0 {name=M25 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -80 0 1 {name=l133 sig_type=std_logic lab=arm2}
C {lab_pin.sym} 2230 -50 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2270 -20 0 1 {name=l135 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2270 -50 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -620 0 0 {name=M30 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -650 0 1 {name=l153 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2680 -620 0 0 {name=l154 sig_type=std_logic lab=d3_t}
C {lab_pin.sym} 2720 -590 0 1 {name=l155 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2720 -620 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -380 0 0 {name=M31 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l157 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2680 -380 0 0 {name=l158 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 2720 -350 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -380 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 -620 0 0 {name=R12 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -650 0 1 {name=l161 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3000 -590 0 1 {name=l162 sig_type=std_logic lab=leg3_mid}
C {sg13g2_pr/rppd.sym} 3000 -500 0 0 {name=R13 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -530 0 1 {name=l163 sig_type=std_logic lab=leg3_mid}
C {lab_pin.sym} 3000 -470 0 1 {name=l164 sig_type=std_logic lab=s3}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=R14 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -230 0 1 {name=l169 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3000 -170 0 1 {name=l170 sig_type=std_logic lab=arm3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 -50 0 0 {name=M32 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -80 0 1 {name=l171 sig_type=std_logic lab=arm3}
C {lab_pin.sym} 2930 -50 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2970 -20 0 1 {name=l173 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2970 -50 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 -50 0 0 {name=M33 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -80 0 1 {name=l175 sig_type=std_logic lab=arm3}
C {lab_pin.sym} 3130 -50 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3170 -20 0 1 {name=l177 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3170 -50 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -620 0 0 {name=M38 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -650 0 1 {name=l195 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3580 -620 0 0 {name=l196 sig_type=std_logic lab=d4_t}
C {lab_pin.sym} 3620 -590 0 1 {name=l197 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3620 -620 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -380 0 0 {name=M39 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -410 0 1 {name=l199 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3580 -380 0 0 {name=l200 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 3620 -350 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -380 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3900 -620 0 0 {name=R15 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -650 0 1 {name=l203 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3900 -590 0 1 {name=l204 sig_type=std_logic lab=leg4_mid}
C {sg13g2_pr/rppd.sym} 3900 -500 0 0 {name=R16 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -530 0 1 {name=l205 sig_type=std_logic lab=leg4_mid}
C {lab_pin.sym} 3900 -470 0 1 {name=l206 sig_type=std_logic lab=s4}
C {sg13g2_pr/rppd.sym} 3900 -200 0 0 {name=R17 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -230 0 1 {name=l211 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3900 -170 0 1 {name=l212 sig_type=std_logic lab=arm4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3850 -50 0 0 {name=M40 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 -80 0 1 {name=l213 sig_type=std_logic lab=arm4}
C {lab_pin.sym} 3830 -50 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3870 -20 0 1 {name=l215 sig_type=std_logic lab=n5}
C {lab_pin.sym} 3870 -50 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 -50 0 0 {name=M41 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 -80 0 1 {name=l217 sig_type=std_logic lab=arm4}
C {lab_pin.sym} 4030 -50 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4070 -20 0 1 {name=l219 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4070 -50 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -620 0 0 {name=M46 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -650 0 1 {name=l237 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 4480 -620 0 0 {name=l238 sig_type=std_logic lab=d5_t}
C {lab_pin.sym} 4520 -590 0 1 {name=l239 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4520 -620 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -380 0 0 {name=M47 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -410 0 1 {name=l241 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4480 -380 0 0 {name=l242 sig_type=std_logic lab=d5_b}
C {lab_pin.sym} 4520 -350 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 -380 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 4800 -620 0 0 {name=R18 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -650 0 1 {name=l245 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4800 -590 0 1 {name=l246 sig_type=std_logic lab=leg5_mid}
C {sg13g2_pr/rppd.sym} 4800 -500 0 0 {name=R19 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -530 0 1 {name=l247 sig_type=std_logic lab=leg5_mid}
C {lab_pin.sym} 4800 -470 0 1 {name=l248 sig_type=std_logic lab=s5}
C {sg13g2_pr/rppd.sym} 4800 -200 0 0 {name=R20 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 -230 0 1 {name=l253 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4800 -170 0 1 {name=l254 sig_type=std_logic lab=arm5}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 -50 0 0 {name=M48 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 -80 0 1 {name=l255 sig_type=std_logic lab=arm5}
C {lab_pin.sym} 4730 -50 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4770 -20 0 1 {name=l257 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4770 -50 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4950 -50 0 0 {name=M49 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4970 -80 0 1 {name=l259 sig_type=std_logic lab=arm5}
C {lab_pin.sym} 4930 -50 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4970 -20 0 1 {name=l261 sig_type=std_logic lab=n6}
C {lab_pin.sym} 4970 -50 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -620 0 0 {name=M54 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -650 0 1 {name=l279 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 5380 -620 0 0 {name=l280 sig_type=std_logic lab=d6_t}
C {lab_pin.sym} 5420 -590 0 1 {name=l281 sig_type=std_logic lab=s6}
C {lab_pin.sym} 5420 -620 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -380 0 0 {name=M55 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -410 0 1 {name=l283 sig_type=std_logic lab=s6}
C {lab_pin.sym} 5380 -380 0 0 {name=l284 sig_type=std_logic lab=d6_b}
C {lab_pin.sym} 5420 -350 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 -380 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 5700 -620 0 0 {name=R21 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 -650 0 1 {name=l287 sig_type=std_logic lab=n6}
C {lab_pin.sym} 5700 -590 0 1 {name=l288 sig_type=std_logic lab=leg6_mid}
C {sg13g2_pr/rppd.sym} 5700 -500 0 0 {name=R22 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 -530 0 1 {name=l289 sig_type=std_logic lab=leg6_mid}
C {lab_pin.sym} 5700 -470 0 1 {name=l290 sig_type=std_logic lab=s6}
C {sg13g2_pr/rppd.sym} 5700 -200 0 0 {name=R23 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 -230 0 1 {name=l295 sig_type=std_logic lab=n6}
C {lab_pin.sym} 5700 -170 0 1 {name=l296 sig_type=std_logic lab=arm6}
C {sg13g2_pr/sg13_hv_nmos.sym} 5650 -50 0 0 {name=M56 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5670 -80 0 1 {name=l297 sig_type=std_logic lab=arm6}
C {lab_pin.sym} 5630 -50 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5670 -20 0 1 {name=l299 sig_type=std_logic lab=n7}
C {lab_pin.sym} 5670 -50 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 -50 0 0 {name=M57 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5870 -80 0 1 {name=l301 sig_type=std_logic lab=arm6}
C {lab_pin.sym} 5830 -50 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5870 -20 0 1 {name=l303 sig_type=std_logic lab=n7}
C {lab_pin.sym} 5870 -50 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -620 0 0 {name=M62 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -650 0 1 {name=l321 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 6280 -620 0 0 {name=l322 sig_type=std_logic lab=d7_t}
C {lab_pin.sym} 6320 -590 0 1 {name=l323 sig_type=std_logic lab=s7}
C {lab_pin.sym} 6320 -620 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -380 0 0 {name=M63 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -410 0 1 {name=l325 sig_type=std_logic lab=s7}
C {lab_pin.sym} 6280 -380 0 0 {name=l326 sig_type=std_logic lab=d7_b}
C {lab_pin.sym} 6320 -350 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 -380 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 6600 -620 0 0 {name=R24 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -650 0 1 {name=l329 sig_type=std_logic lab=n7}
C {lab_pin.sym} 6600 -590 0 1 {name=l330 sig_type=std_logic lab=leg7_mid}
C {sg13g2_pr/rppd.sym} 6600 -500 0 0 {name=R25 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -530 0 1 {name=l331 sig_type=std_logic lab=leg7_mid}
C {lab_pin.sym} 6600 -470 0 1 {name=l332 sig_type=std_logic lab=s7}
C {sg13g2_pr/rppd.sym} 6600 -200 0 0 {name=R26 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 -230 0 1 {name=l337 sig_type=std_logic lab=n7}
C {lab_pin.sym} 6600 -170 0 1 {name=l338 sig_type=std_logic lab=arm7}
C {sg13g2_pr/sg13_hv_nmos.sym} 6550 -50 0 0 {name=M64 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6570 -80 0 1 {name=l339 sig_type=std_logic lab=arm7}
C {lab_pin.sym} 6530 -50 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6570 -20 0 1 {name=l341 sig_type=std_logic lab=n8}
C {lab_pin.sym} 6570 -50 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6750 -50 0 0 {name=M65 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 -80 0 1 {name=l343 sig_type=std_logic lab=arm7}
C {lab_pin.sym} 6730 -50 0 0 {name=l344 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6770 -20 0 1 {name=l345 sig_type=std_logic lab=n8}
C {lab_pin.sym} 6770 -50 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -620 0 0 {name=M70 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -650 0 1 {name=l363 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 7180 -620 0 0 {name=l364 sig_type=std_logic lab=d8_t}
C {lab_pin.sym} 7220 -590 0 1 {name=l365 sig_type=std_logic lab=s8}
C {lab_pin.sym} 7220 -620 0 1 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -380 0 0 {name=M71 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -410 0 1 {name=l367 sig_type=std_logic lab=s8}
C {lab_pin.sym} 7180 -380 0 0 {name=l368 sig_type=std_logic lab=d8_b}
C {lab_pin.sym} 7220 -350 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 -380 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 7500 -620 0 0 {name=R27 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -650 0 1 {name=l371 sig_type=std_logic lab=n8}
C {lab_pin.sym} 7500 -590 0 1 {name=l372 sig_type=std_logic lab=leg8_mid}
C {sg13g2_pr/rppd.sym} 7500 -500 0 0 {name=R28 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -530 0 1 {name=l373 sig_type=std_logic lab=leg8_mid}
C {lab_pin.sym} 7500 -470 0 1 {name=l374 sig_type=std_logic lab=s8}
C {sg13g2_pr/rppd.sym} 7500 -200 0 0 {name=R29 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7500 -230 0 1 {name=l379 sig_type=std_logic lab=n8}
C {lab_pin.sym} 7500 -170 0 1 {name=l380 sig_type=std_logic lab=arm8}
C {sg13g2_pr/sg13_hv_nmos.sym} 7450 -50 0 0 {name=M72 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7470 -80 0 1 {name=l381 sig_type=std_logic lab=arm8}
C {lab_pin.sym} 7430 -50 0 0 {name=l382 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7470 -20 0 1 {name=l383 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7470 -50 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7650 -50 0 0 {name=M73 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7670 -80 0 1 {name=l385 sig_type=std_logic lab=arm8}
C {lab_pin.sym} 7630 -50 0 0 {name=l386 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7670 -20 0 1 {name=l387 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7670 -50 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 -620 0 0 {name=M78 l=0.45u w=86.4u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -650 0 1 {name=l405 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 8080 -620 0 0 {name=l406 sig_type=std_logic lab=d9_t}
C {lab_pin.sym} 8120 -590 0 1 {name=l407 sig_type=std_logic lab=s9}
C {lab_pin.sym} 8120 -620 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 -380 0 0 {name=M79 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -410 0 1 {name=l409 sig_type=std_logic lab=s9}
C {lab_pin.sym} 8080 -380 0 0 {name=l410 sig_type=std_logic lab=d9_b}
C {lab_pin.sym} 8120 -350 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8120 -380 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 8400 -620 0 0 {name=R30 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8400 -650 0 1 {name=l413 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 8400 -590 0 1 {name=l414 sig_type=std_logic lab=leg9_mid}
C {sg13g2_pr/rppd.sym} 8400 -500 0 0 {name=R31 w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8400 -530 0 1 {name=l415 sig_type=std_logic lab=leg9_mid}
C {lab_pin.sym} 8400 -470 0 1 {name=l416 sig_type=std_logic lab=s9}
T {vref enters at the msb end, next to bit 9} 8720 -700 0 0 0.2 0.2 {}
C {bbmdriver.sym} 150 -940 0 0 {name=xdriver0}
C {lab_pin.sym} 50 -980 0 0 {name=l500 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -960 0 0 {name=l501 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -940 0 0 {name=l502 sig_type=std_logic lab=D0}
C {lab_pin.sym} 250 -960 0 1 {name=l503 sig_type=std_logic lab=d0_t}
C {lab_pin.sym} 250 -940 0 1 {name=l504 sig_type=std_logic lab=d0_b}
C {bbmdriver.sym} 1050 -940 0 0 {name=xdriver1}
C {lab_pin.sym} 950 -980 0 0 {name=l505 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 950 -960 0 0 {name=l506 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 -940 0 0 {name=l507 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1150 -960 0 1 {name=l508 sig_type=std_logic lab=d1_t}
C {lab_pin.sym} 1150 -940 0 1 {name=l509 sig_type=std_logic lab=d1_b}
C {bbmdriver.sym} 1950 -940 0 0 {name=xdriver2}
C {lab_pin.sym} 1850 -980 0 0 {name=l510 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 -960 0 0 {name=l511 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1850 -940 0 0 {name=l512 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2050 -960 0 1 {name=l513 sig_type=std_logic lab=d2_t}
C {lab_pin.sym} 2050 -940 0 1 {name=l514 sig_type=std_logic lab=d2_b}
C {bbmdriver.sym} 2850 -940 0 0 {name=xdriver3}
C {lab_pin.sym} 2750 -980 0 0 {name=l515 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2750 -960 0 0 {name=l516 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2750 -940 0 0 {name=l517 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2950 -960 0 1 {name=l518 sig_type=std_logic lab=d3_t}
C {lab_pin.sym} 2950 -940 0 1 {name=l519 sig_type=std_logic lab=d3_b}
C {bbmdriver.sym} 3750 -940 0 0 {name=xdriver4}
C {lab_pin.sym} 3650 -980 0 0 {name=l520 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3650 -960 0 0 {name=l521 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 -940 0 0 {name=l522 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3850 -960 0 1 {name=l523 sig_type=std_logic lab=d4_t}
C {lab_pin.sym} 3850 -940 0 1 {name=l524 sig_type=std_logic lab=d4_b}
C {bbmdriver.sym} 4650 -940 0 0 {name=xdriver5}
C {lab_pin.sym} 4550 -980 0 0 {name=l525 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4550 -960 0 0 {name=l526 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4550 -940 0 0 {name=l527 sig_type=std_logic lab=D5}
C {lab_pin.sym} 4750 -960 0 1 {name=l528 sig_type=std_logic lab=d5_t}
C {lab_pin.sym} 4750 -940 0 1 {name=l529 sig_type=std_logic lab=d5_b}
C {bbmdriver.sym} 5550 -940 0 0 {name=xdriver6}
C {lab_pin.sym} 5450 -980 0 0 {name=l530 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5450 -960 0 0 {name=l531 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5450 -940 0 0 {name=l532 sig_type=std_logic lab=D6}
C {lab_pin.sym} 5650 -960 0 1 {name=l533 sig_type=std_logic lab=d6_t}
C {lab_pin.sym} 5650 -940 0 1 {name=l534 sig_type=std_logic lab=d6_b}
C {bbmdriver.sym} 6450 -940 0 0 {name=xdriver7}
C {lab_pin.sym} 6350 -980 0 0 {name=l535 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6350 -960 0 0 {name=l536 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6350 -940 0 0 {name=l537 sig_type=std_logic lab=D7}
C {lab_pin.sym} 6550 -960 0 1 {name=l538 sig_type=std_logic lab=d7_t}
C {lab_pin.sym} 6550 -940 0 1 {name=l539 sig_type=std_logic lab=d7_b}
C {bbmdriver.sym} 7350 -940 0 0 {name=xdriver8}
C {lab_pin.sym} 7250 -980 0 0 {name=l540 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7250 -960 0 0 {name=l541 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7250 -940 0 0 {name=l542 sig_type=std_logic lab=D8}
C {lab_pin.sym} 7450 -960 0 1 {name=l543 sig_type=std_logic lab=d8_t}
C {lab_pin.sym} 7450 -940 0 1 {name=l544 sig_type=std_logic lab=d8_b}
C {bbmdriver.sym} 8250 -940 0 0 {name=xdriver9}
C {lab_pin.sym} 8150 -980 0 0 {name=l545 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8150 -960 0 0 {name=l546 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8150 -940 0 0 {name=l547 sig_type=std_logic lab=D9}
C {lab_pin.sym} 8350 -960 0 1 {name=l548 sig_type=std_logic lab=d9_t}
C {lab_pin.sym} 8350 -940 0 1 {name=l549 sig_type=std_logic lab=d9_b}
T {break-before-make driver, one a bit} 40 -1060 0 0 0.2 0.2 {}
T {arm bypass, 1.65 pF each: the lower bits reach OUT as early as bits 6 to 9, which nulls the carry glitches at typical; cmim's 10 % corner leaves 2 nV-s} 7180 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7300 -1300 0 0 {name=CG6 model=cap_cmim w=100u l=10.95u m=1 spiceprefix=X}
C {lab_pin.sym} 7300 -1330 0 1 {name=l901 sig_type=std_logic lab=n7}
C {lab_pin.sym} 7300 -1270 0 1 {name=l902 sig_type=std_logic lab=n6}
C {sg13g2_pr/cap_cmim.sym} 7500 -1300 0 0 {name=CG7 model=cap_cmim w=100u l=10.95u m=1 spiceprefix=X}
C {lab_pin.sym} 7500 -1330 0 1 {name=l903 sig_type=std_logic lab=n7}
C {lab_pin.sym} 7500 -1270 0 1 {name=l904 sig_type=std_logic lab=n8}
C {sg13g2_pr/cap_cmim.sym} 7700 -1300 0 0 {name=CG8 model=cap_cmim w=100u l=10.95u m=1 spiceprefix=X}
C {lab_pin.sym} 7700 -1330 0 1 {name=l905 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7700 -1270 0 1 {name=l906 sig_type=std_logic lab=n8}
