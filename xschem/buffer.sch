v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p_inp lab=INP}
C {ipin.sym} -600 -310 0 0 {name=p_inn lab=INN}
C {opin.sym} -600 -280 0 0 {name=p_out lab=OUT}
C {iopin.sym} -600 -250 0 0 {name=p_ibias lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB0 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode, 5 uA mirror unit} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MPB1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=vbn1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {one unit, sink bias} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNB1 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vbn1}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn1}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {1/6 of a fold sink} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPB2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=vbn2}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {one unit, cascode bias} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNB2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vbn2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbn2}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {cascode gate bias, l as mn3} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNB4 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbn2}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {triode, holds fold nodes near 0.3 v} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNB3 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vbp2}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vbn1}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {5 uA for load cascode bias} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MPB3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l29 lab=vbp2}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=vbp2}
C {lab_pin.sym} 340 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=VDD}
T {long, leaves 0.6 v on the loads} 280 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=MPT l=1u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=VDD}
T {6 units, 30 uA tail} 600 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=MP1 l=0.75u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l37 lab=f1}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=VDD}
T {input-referred vt sigma: pair 1.06 mV, fold sinks 1.14 mV; gate cap kept low} 920 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=MP2 l=0.75u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l41 lab=f2}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=VDD}
T {matches mp1} 1240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MN1 l=3u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=f1}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=vbn1}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=VSS}
T {30 uA, long for gain and match} 1560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN2 l=3u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=f2}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=vbn1}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {30 uA, long for gain and match} -40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MN3 l=2u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l53 lab=out1}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=vbn2}
C {lab_pin.sym} 340 550 0 1 {name=l55 lab=f1}
C {lab_pin.sym} 340 520 0 1 {name=l56 lab=VSS}
T {wide for headroom, long for gain} 280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MN4 l=2u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=vbn2}
C {lab_pin.sym} 660 550 0 1 {name=l59 lab=f2}
C {lab_pin.sym} 660 520 0 1 {name=l60 lab=VSS}
T {wide for headroom, long for gain} 600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=MPC1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 1 {name=l61 lab=out1}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=vbp2}
C {lab_pin.sym} 980 490 0 1 {name=l63 lab=p1}
C {lab_pin.sym} 980 520 0 1 {name=l64 lab=VDD}
T {short, small cap on out1} 920 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MPC2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l65 lab=d2}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=vbp2}
C {lab_pin.sym} 1300 490 0 1 {name=l67 lab=p2}
C {lab_pin.sym} 1300 520 0 1 {name=l68 lab=VDD}
T {matches mpc1} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=MPL1 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l69 lab=p1}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 1620 490 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=VDD}
T {long, low gm for offset} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPL2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l73 lab=p2}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=d2}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VDD}
T {matches mpl1} -40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=MNO l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=out1}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=VSS}
T {sinks 150 uA at 23 mV out} 280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=MPO l=1u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=IBIAS}
C {lab_pin.sym} 660 750 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 660 780 0 1 {name=l84 lab=VDD}
T {150 uA: gainnet 50 uA at 2 V, 40 uA to slew 10 pF at 4 V/us, mno gm for the second pole} 600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=RZ w=1u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 1 {name=l85 lab=out1}
C {lab_pin.sym} 960 810 0 1 {name=l86 lab=cz}
T {3.2 kohm, zero near second pole} 920 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=CC model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l87 lab=cz}
C {lab_pin.sym} 1280 810 0 1 {name=l88 lab=OUT}
T {4.5 pF, sets ugf and slew} 1240 840 0 0 0.2 0.2 {}
