v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
T {@symname} -30 -50 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
T {A} -35 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {B} -35 4 0 0 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {Y} 35 -16 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
T {VDD} 5 -48 0 0 0.15 0.15 {}
L 4 0 50 0 30 {}
T {VSS} 5 36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
