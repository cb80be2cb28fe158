v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T cell, storage node Q on the BL side} -220 -260 0 0 0.3 0.3 {}
T {pull-up at minimum W and L, so it loses to the write path at sf_cold} -60 -200 0 0 0.2 0.2 {}
T {pull-down 0.5u against access 0.2u (ratio 2.5) sets the read margin at fs_hot} -60 170 0 0 0.2 0.2 {}
T {access 0.2u: W = 0.15u conducts more than 0.2u in this kit (narrow-width effect)} -420 60 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -80 0 0 {name=p5 lab=VSS}
C {lv_pmos.sym} 0 -100 0 0 {name=MP1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=QB}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=Q}
C {lv_nmos.sym} 0 100 0 0 {name=MN1 w=0.5u l=0.13u ng=1 as=0.13p ad=0.13p ps=1.52u pd=1.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {lv_pmos.sym} 300 -100 0 0 {name=MP2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 320 -100 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l12 lab=QB}
C {lv_nmos.sym} 300 100 0 0 {name=MN2 w=0.5u l=0.13u ng=1 as=0.13p ad=0.13p ps=1.52u pd=1.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 320 100 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 320 130 0 1 {name=l16 lab=VSS}
C {lv_nmos.sym} -200 0 0 0 {name=MA1 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l17 lab=WL}
C {lab_pin.sym} -180 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -180 -30 0 1 {name=l19 lab=BL}
C {lab_pin.sym} -180 30 0 1 {name=l20 lab=Q}
C {lv_nmos.sym} 500 0 0 0 {name=MA2 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 520 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 520 -30 0 1 {name=l23 lab=BLB}
C {lab_pin.sym} 520 30 0 1 {name=l24 lab=QB}
