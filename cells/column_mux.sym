v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 80 -80 60 -80 {}
T {BL0} 55 -87 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=BL0 dir=inout}
L 4 80 -60 60 -60 {}
T {BLB0} 55 -67 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=BLB0 dir=inout}
L 4 80 -40 60 -40 {}
T {BL1} 55 -47 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=BL1 dir=inout}
L 4 80 -20 60 -20 {}
T {BLB1} 55 -27 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB1 dir=inout}
L 4 80 0 60 0 {}
T {SAIN} 55 -7 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=SAIN dir=inout}
L 4 80 20 60 20 {}
T {SAINB} 55 13 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=SAINB dir=inout}
L 4 80 40 60 40 {}
T {WBL} 55 33 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=WBL dir=inout}
L 4 80 60 60 60 {}
T {WBLB} 55 53 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=WBLB dir=inout}
L 4 -80 -80 -60 -80 {}
T {RSEL0_N} -55 -87 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=RSEL0_N dir=in}
L 4 -80 -60 -60 -60 {}
T {RSEL1_N} -55 -67 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RSEL1_N dir=in}
L 4 -80 -40 -60 -40 {}
T {WSEL0} -55 -47 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WSEL0 dir=in}
L 4 -80 -20 -60 -20 {}
T {WSEL1} -55 -27 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WSEL1 dir=in}
L 4 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 120 0 100 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -30 70 0 0 0.2 0.2 {}
T {@name} -30 -125 0 0 0.2 0.2 {}
