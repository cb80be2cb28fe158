v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -120 0 0 {name=MP w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l4 lab=Y}
T {Wp/Wn 0.9/0.4 balances rise and fall for fanout 4} -40 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 160 120 0 0 {name=MN w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 120 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 180 150 0 0 {name=l8 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {opin.sym} -200 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
