v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -500 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -470 0 0 {name=p4 lab=FB}
C {ipin.sym} -200 -500 0 0 {name=p5 lab=RANGE}
T {feedback divider} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RUPPER w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=FB}
T {ladder unit, 20 kohm} -40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLOWER w=5e-6 l=384.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l3 lab=FB}
C {lab_pin.sym} 0 30 0 1 {name=l4 lab=switch_drain}
T {ladder unit, 20 kohm} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CCOMP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 300 -270 0 1 {name=l6 lab=FB}
T {0.22 pF lead, 2 to 3 deg more margin} 260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSWITCH l=0.45u w=150u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=switch_drain}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=switch_gate}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=VSS}
T {14 ohm at ss 3.0 V 125 C, limit 20 ohm} -40 350 0 0 0.2 0.2 {}
T {switch driver} 400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=RANGE}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=range_n}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=VDD}
T {first stage, 2:1 p to n} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l15 lab=range_n}
C {lab_pin.sym} 380 250 0 0 {name=l16 lab=RANGE}
C {lab_pin.sym} 420 280 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l18 lab=VSS}
T {minimum-size first stage} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l20 lab=range_n}
C {lab_pin.sym} 720 130 0 1 {name=l21 lab=switch_gate}
C {lab_pin.sym} 720 100 0 1 {name=l22 lab=VDD}
T {switch gate to 90 % in 5 ns at ss} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l23 lab=switch_gate}
C {lab_pin.sym} 680 250 0 0 {name=l24 lab=range_n}
C {lab_pin.sym} 720 280 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l26 lab=VSS}
T {switch off in 3 ns at ss} 660 300 0 0 0.2 0.2 {}
