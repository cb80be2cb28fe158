v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -120 0 0 {name=MPA w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l4 lab=Y}
T {pull-up as strong as the inverter} -40 -200 0 0 0.2 0.2 {}
C {lv_pmos.sym} 160 -120 0 0 {name=MPB w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -120 0 0 {name=l5 lab=B}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -90 0 0 {name=l8 lab=Y}
C {lv_nmos.sym} 320 120 0 0 {name=MNA w=0.8u l=0.13u ng=1 as=0.208p ad=0.272p ps=0.52u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l9 lab=A}
C {lab_pin.sym} 340 120 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 340 90 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 340 150 0 0 {name=l12 lab=N1}
T {two in series at 0.8 match the inverter's 0.4 pull-down} 280 170 0 0 0.2 0.2 {}
C {lv_nmos.sym} 480 120 0 0 {name=MNB w=0.8u l=0.13u ng=1 as=0.272p ad=0.208p ps=2.28u pd=0.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 120 0 0 {name=l13 lab=B}
C {lab_pin.sym} 500 120 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 500 90 0 0 {name=l15 lab=N1}
C {lab_pin.sym} 500 150 0 0 {name=l16 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=B}
C {opin.sym} -200 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
