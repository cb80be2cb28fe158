v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INP dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SAE dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TH dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=TS dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TM3 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=TM2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TM1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TM0 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {INP} -95 -107 0 0 0.2 0.2 {}
T {INN} -95 -87 0 0 0.2 0.2 {}
T {SAE} -95 -47 0 0 0.2 0.2 {}
T {TH} -95 -27 0 0 0.2 0.2 {}
T {TS} -95 -7 0 0 0.2 0.2 {}
T {TM3} -95 13 0 0 0.2 0.2 {}
T {TM2} -95 33 0 0 0.2 0.2 {}
T {TM1} -95 53 0 0 0.2 0.2 {}
T {TM0} -95 73 0 0 0.2 0.2 {}
T {Q} 80 -7 0 0 0.2 0.2 {}
T {VDD} -12 -115 0 0 0.2 0.2 {}
T {VSS} -12 100 0 0 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} 40 125 0 0 0.25 0.25 {}
