v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=D}
C {opin.sym} -400 -310 0 0 {name=p4 lab=REF_GATE}
C {opin.sym} -400 -280 0 0 {name=p5 lab=GROUND_GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input inverter, twice the nmos for even edges} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=inverted}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter, small load on the host} -60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {second inverter, as the first} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives two small nor inputs only} 340 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M5 l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l18 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 820 -370 0 1 {name=l19 sig_type=std_logic lab=ref_stack}
C {lab_pin.sym} 820 -400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {long, slow ref gate rise, vref kick under 5 mA} 740 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=M6 l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l21 sig_type=std_logic lab=ref_stack}
C {lab_pin.sym} 780 -250 0 0 {name=l22 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 820 -220 0 1 {name=l23 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 820 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {as M5, opens once the ground gate is low} 740 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M7 l=1.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l25 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 780 -100 0 0 {name=l26 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 820 -70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {long, slow ref gate fall, its charge goes to vref} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l29 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 1080 -100 0 0 {name=l30 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {outruns M5 and M6 until the ground switch is off} 1040 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M9 l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l34 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 1520 -370 0 1 {name=l35 sig_type=std_logic lab=ground_stack}
C {lab_pin.sym} 1520 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {weak pull-up, low trip point on the ref gate} 1440 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=M10 l=0.8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l37 sig_type=std_logic lab=ground_stack}
C {lab_pin.sym} 1480 -250 0 0 {name=l38 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 1520 -220 0 1 {name=l39 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 1520 -250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as M9, opens once the ref gate is low} 1440 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l41 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 1480 -100 0 0 {name=l42 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 1520 -70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {strong, turns the ground switch off first} 1440 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=M12 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l45 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 1780 -100 0 0 {name=l46 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 1820 -70 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {wide, holds the ground gate low until the ref switch is off} 1740 -55 0 0 0.2 0.2 {}
T {the gate of either switch rises only once the other gate is below threshold} 0 -520 0 0 0.2 0.2 {}
