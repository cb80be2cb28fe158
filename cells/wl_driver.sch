v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -120 0 0 {name=MP w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=IN_N}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l4 lab=WL}
T {2.4 um pull-up raises a 20 fF wordline (16 access gates and 50 um wire) in about 40 ps} -40 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 160 120 0 0 {name=MN w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l5 lab=IN_N}
C {lab_pin.sym} 180 120 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l7 lab=WL}
C {lab_pin.sym} 180 150 0 0 {name=l8 lab=VSS}
T {1.0 um pull-down, the fall is off the access path} 120 170 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN_N}
C {opin.sym} -200 -270 0 0 {name=p2 lab=WL}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
