v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=BLB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -55 -47 0 0 0.15 0.15 {}
T {BLB} 55 -47 0 1 0.15 0.15 {}
T {WL} -55 -7 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {@symname} -30 15 0 0 0.2 0.2 {}
T {@name} -30 -85 0 0 0.2 0.2 {}
