v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=BL0}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=BL1}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=SAIN}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=SAINB}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=WBL}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=WBLB}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=RSEL0_N}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=RSEL1_N}
C {ipin.sym} -600 0 0 0 {name=p11 lab=WSEL0}
C {ipin.sym} -600 30 0 0 {name=p12 lab=WSEL1}
C {iopin.sym} -600 60 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 90 0 0 {name=p14 lab=VSS}
T {read pass gates} -200 -200 0 0 0.3 0.3 {}
T {read PMOS 3u: a PMOS passes the small split near VDD, and 3u in two fingers brings the amplifier gate (about 36 fF) within about 50 ps of the bitline} -200 -170 0 0 0.2 0.2 {}
T {write NMOS 1u: with the 2u driver a 3-sigma cell flips 0.24 ns after the wordline at sf_cold (write bench, 3 samples)} -200 170 0 0 0.2 0.2 {}
T {write pass gates} -200 140 0 0 0.3 0.3 {}
C {lv_pmos.sym} 0 -80 0 0 {name=MR0 w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=lMR0_0 lab=RSEL0_N}
C {lab_pin.sym} 20 -80 0 1 {name=lMR0_1 lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=lMR0_2 lab=BL0}
C {lab_pin.sym} 20 -50 0 1 {name=lMR0_3 lab=SAIN}
C {lv_pmos.sym} 200 -80 0 0 {name=MRB0 w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=lMRB0_0 lab=RSEL0_N}
C {lab_pin.sym} 220 -80 0 1 {name=lMRB0_1 lab=VDD}
C {lab_pin.sym} 220 -110 0 1 {name=lMRB0_2 lab=BLB0}
C {lab_pin.sym} 220 -50 0 1 {name=lMRB0_3 lab=SAINB}
C {lv_pmos.sym} 400 -80 0 0 {name=MR1 w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=lMR1_0 lab=RSEL1_N}
C {lab_pin.sym} 420 -80 0 1 {name=lMR1_1 lab=VDD}
C {lab_pin.sym} 420 -110 0 1 {name=lMR1_2 lab=BL1}
C {lab_pin.sym} 420 -50 0 1 {name=lMR1_3 lab=SAIN}
C {lv_pmos.sym} 600 -80 0 0 {name=MRB1 w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=lMRB1_0 lab=RSEL1_N}
C {lab_pin.sym} 620 -80 0 1 {name=lMRB1_1 lab=VDD}
C {lab_pin.sym} 620 -110 0 1 {name=lMRB1_2 lab=BLB1}
C {lab_pin.sym} 620 -50 0 1 {name=lMRB1_3 lab=SAINB}
C {lv_nmos.sym} 0 80 0 0 {name=MW0 w=1u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.52u pd=2.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=lMW0_0 lab=WSEL0}
C {lab_pin.sym} 20 80 0 1 {name=lMW0_1 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=lMW0_2 lab=BL0}
C {lab_pin.sym} 20 110 0 1 {name=lMW0_3 lab=WBL}
C {lv_nmos.sym} 200 80 0 0 {name=MWB0 w=1u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.52u pd=2.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=lMWB0_0 lab=WSEL0}
C {lab_pin.sym} 220 80 0 1 {name=lMWB0_1 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=lMWB0_2 lab=BLB0}
C {lab_pin.sym} 220 110 0 1 {name=lMWB0_3 lab=WBLB}
C {lv_nmos.sym} 400 80 0 0 {name=MW1 w=1u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.52u pd=2.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 80 0 0 {name=lMW1_0 lab=WSEL1}
C {lab_pin.sym} 420 80 0 1 {name=lMW1_1 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=lMW1_2 lab=BL1}
C {lab_pin.sym} 420 110 0 1 {name=lMW1_3 lab=WBL}
C {lv_nmos.sym} 600 80 0 0 {name=MWB1 w=1u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.52u pd=2.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=lMWB1_0 lab=WSEL1}
C {lab_pin.sym} 620 80 0 1 {name=lMWB1_1 lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=lMWB1_2 lab=BLB1}
C {lab_pin.sym} 620 110 0 1 {name=lMWB1_3 lab=WBLB}
