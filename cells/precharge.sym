v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 80 -20 60 -20 {}
T {BL} 55 -27 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BL dir=inout}
L 4 80 0 60 0 {}
T {BLB} 55 -7 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=BLB dir=inout}
L 4 -80 -20 -60 -20 {}
T {PRE_N} -55 -27 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PRE_N dir=in}
L 4 -80 0 -60 0 {}
T {EQ_N} -55 -7 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EQ_N dir=in}
L 4 0 -60 0 -40 {}
T {VDD} 5 -35 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {@symname} -30 10 0 0 0.2 0.2 {}
T {@name} -30 -65 0 0 0.2 0.2 {}
