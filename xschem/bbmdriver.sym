v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 20 80 20 {}
L 4 -80 -60 -80 20 {}
L 4 80 -60 80 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=REF_GATE dir=out}
L 4 80 -20 100 -20 {}
T {REF_GATE} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=GROUND_GATE dir=out}
L 4 80 0 100 0 {}
T {GROUND_GATE} 75 -6 0 1 0.15 0.15 {}
T {@symname} -40 30 0 0 0.2 0.2 {}
T {@name} -20 -80 0 0 0.2 0.2 {}
