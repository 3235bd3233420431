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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M3 l=1.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {narrow and long, slow ref gate rise: switch off first, vref kick under 5 mA} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M4 l=1.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 sig_type=std_logic lab=REF_GATE}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {long, slow ref gate fall, its charge goes to vref} 340 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 -270 0 1 {name=l19 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 820 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {very weak, ground gate rises after the ref gate has fallen} 740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l21 sig_type=std_logic lab=GROUND_GATE}
C {lab_pin.sym} 780 -100 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1 um: 2 um or more stalls the dc sweep's newton at some corners and seeds} 740 -55 0 0 0.2 0.2 {}
T {non-overlap rests on timing alone: each gate enters conduction (0.3 V over the switch's lower terminal) at least 0.24 ns after the other has left it at every corner, sf and fs included} 0 -520 0 0 0.2 0.2 {}
