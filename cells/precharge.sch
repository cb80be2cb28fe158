v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge 0.5u: restores a bitline written to ground within the 5 ns low phase; a read swings it by 150 mV at most} -40 80 0 0 0.2 0.2 {}
T {equaliser 0.5u: shorts the pair while the precharge devices finish} 360 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=PRE_N}
C {ipin.sym} -300 -30 0 0 {name=p4 lab=EQ_N}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VDD}
C {lv_pmos.sym} 0 0 0 0 {name=MP1 w=0.5u l=0.13u ng=1 as=0.13p ad=0.17p ps=1.52u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=BL}
C {lv_pmos.sym} 200 0 0 0 {name=MP2 w=0.5u l=0.13u ng=1 as=0.13p ad=0.17p ps=1.52u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=PRE_N}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=BLB}
C {lv_pmos.sym} 400 0 0 0 {name=MP3 w=0.5u l=0.13u ng=1 as=0.13p ad=0.13p ps=1.52u pd=1.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=EQ_N}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=BLB}
