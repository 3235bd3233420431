v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -600 0 0 {name=p3 lab=IBIAS}
T {beta multiplier} -400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {1:1 mirror, long l for matching} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
T {same as m3} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2A l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=rtop}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {copy of m1, k = 4 with m2b-d} -40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2B l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=rtop}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {copy of m1} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -100 0 0 {name=M2C l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} -320 -100 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} -280 -70 0 1 {name=l19 lab=rtop}
C {lab_pin.sym} -280 -100 0 1 {name=l20 lab=VSS}
T {copy of m1} -340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M2D l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} -320 100 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} -280 130 0 1 {name=l23 lab=rtop}
C {lab_pin.sym} -280 100 0 1 {name=l24 lab=VSS}
T {copy of m1} -340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M1 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l25 lab=ngate}
C {lab_pin.sym} 280 -100 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 320 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l28 lab=VSS}
T {moderate inversion, l = 4u for low clm} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l29 lab=rtop}
C {lab_pin.sym} 0 330 0 1 {name=l30 lab=VSS}
T {13 kohm sets 5 uA with k = 4} -40 350 0 0 0.2 0.2 {}
T {output} 750 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -100 0 0 {name=MOUT l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l31 lab=IBIAS}
C {lab_pin.sym} 730 -100 0 0 {name=l32 lab=ngate}
C {lab_pin.sym} 770 -70 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 770 -100 0 1 {name=l34 lab=VSS}
T {copy of m1, 5 uA out} 710 -50 0 0 0.2 0.2 {}
T {start-up} 1050 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -400 0 0 {name=MPULL1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1030 -400 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1070 -370 0 1 {name=l37 lab=pull1}
C {lab_pin.sym} 1070 -400 0 1 {name=l38 lab=VDD}
T {three in series keep the pull-up below 1 uA at ff} 1010 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -250 0 0 {name=MPULL2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 1 {name=l39 lab=pull1}
C {lab_pin.sym} 1030 -250 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1070 -220 0 1 {name=l41 lab=pull2}
C {lab_pin.sym} 1070 -250 0 1 {name=l42 lab=VDD}
T {same as mpull1} 1010 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -100 0 0 {name=MPULL3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 1 {name=l43 lab=pull2}
C {lab_pin.sym} 1030 -100 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1070 -70 0 1 {name=l45 lab=startup}
C {lab_pin.sym} 1070 -100 0 1 {name=l46 lab=VDD}
T {same as mpull1} 1010 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 100 0 0 {name=MSENSE l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l47 lab=startup}
C {lab_pin.sym} 1030 100 0 0 {name=l48 lab=ngate}
C {lab_pin.sym} 1070 130 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1070 100 0 1 {name=l50 lab=VSS}
T {copy of m1, sinks 8x the pull-up} 1010 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 -100 0 0 {name=MSTART l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -130 0 1 {name=l51 lab=pgate}
C {lab_pin.sym} 1430 -100 0 0 {name=l52 lab=startup}
C {lab_pin.sym} 1470 -70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1470 -100 0 1 {name=l54 lab=VSS}
T {pulls pgate down hard while the loop is off} 1410 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 100 0 0 {name=MKEEP l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 70 0 1 {name=l55 lab=ngate}
C {lab_pin.sym} 1430 100 0 0 {name=l56 lab=startup}
C {lab_pin.sym} 1470 130 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1470 100 0 1 {name=l58 lab=VSS}
T {weak, m4 overrides it once mstart acts} 1410 150 0 0 0.2 0.2 {}
T {mkeep holds ngate at vss while the loop is off, because} 1410 200 0 0 0.2 0.2 {}
T {leakage alone starts the loop otherwise (tt, ss 125 C, ff).} 1410 220 0 0 0.2 0.2 {}
