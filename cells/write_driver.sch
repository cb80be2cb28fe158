v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=WEN}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=WBL}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}
T {data inverter, minimum size: it drives two gates} -200 -230 0 0 0.2 0.2 {}
T {pull-down 2u over a shared 3u foot, twice the 1u mux so the mux sets the write current} 150 170 0 0 0.2 0.2 {}
T {WBL falls for D = 0, WBLB for D = 1, only while WEN is high} 150 -230 0 0 0.25 0.25 {}
C {lv_pmos.sym} -100 -100 0 0 {name=MPI w=0.45u l=0.13u ng=1 as=0.117p ad=0.117p ps=1.42u pd=1.42u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=lMPI_0 lab=D}
C {lab_pin.sym} -80 -100 0 1 {name=lMPI_1 lab=VDD}
C {lab_pin.sym} -80 -130 0 1 {name=lMPI_2 lab=D_N}
C {lab_pin.sym} -80 -70 0 1 {name=lMPI_3 lab=VDD}
C {lv_nmos.sym} -100 60 0 0 {name=MNI w=0.3u l=0.13u ng=1 as=0.078p ad=0.078p ps=1.12u pd=1.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=lMNI_0 lab=D}
C {lab_pin.sym} -80 60 0 1 {name=lMNI_1 lab=VSS}
C {lab_pin.sym} -80 30 0 1 {name=lMNI_2 lab=D_N}
C {lab_pin.sym} -80 90 0 1 {name=lMNI_3 lab=VSS}
C {lv_nmos.sym} 200 -60 0 0 {name=MD w=2u l=0.13u ng=1 as=0.52p ad=0.52p ps=4.52u pd=4.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=lMD_0 lab=D_N}
C {lab_pin.sym} 220 -60 0 1 {name=lMD_1 lab=VSS}
C {lab_pin.sym} 220 -90 0 1 {name=lMD_2 lab=WBL}
C {lab_pin.sym} 220 -30 0 1 {name=lMD_3 lab=FOOT}
C {lv_nmos.sym} 400 -60 0 0 {name=MDB w=2u l=0.13u ng=1 as=0.52p ad=0.52p ps=4.52u pd=4.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=lMDB_0 lab=D}
C {lab_pin.sym} 420 -60 0 1 {name=lMDB_1 lab=VSS}
C {lab_pin.sym} 420 -90 0 1 {name=lMDB_2 lab=WBLB}
C {lab_pin.sym} 420 -30 0 1 {name=lMDB_3 lab=FOOT}
C {lv_nmos.sym} 300 80 0 0 {name=MF w=3u l=0.13u ng=1 as=0.78p ad=0.78p ps=6.52u pd=6.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=lMF_0 lab=WEN}
C {lab_pin.sym} 320 80 0 1 {name=lMF_1 lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=lMF_2 lab=FOOT}
C {lab_pin.sym} 320 110 0 1 {name=lMF_3 lab=VSS}
