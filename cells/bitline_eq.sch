v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=BLB}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VSS}
T {bitline equivalent of one array column} -200 -330 0 0 0.3 0.3 {}
T {16 access drains a line, gates at VSS. Half the cells hold 0 and half 1 (checkerboard), so both lines leak alike.} -200 -300 0 0 0.2 0.2 {}
T {Metal2 45 um at 0.2 fF/um (area, fringe and one neighbour from the PDK's extraction rules): 9 fF a line} -200 -270 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 -100 0 0 {name=MABL0 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=lMABL0_0 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=lMABL0_1 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=lMABL0_2 lab=BL}
C {lab_pin.sym} 20 -70 0 1 {name=lMABL0_3 lab=VSS}
C {lv_nmos.sym} 200 -100 0 0 {name=MABL1 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=lMABL1_0 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=lMABL1_1 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=lMABL1_2 lab=BL}
C {lab_pin.sym} 220 -70 0 1 {name=lMABL1_3 lab=VDD}
C {lv_nmos.sym} 400 -100 0 0 {name=MABL2 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=lMABL2_0 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=lMABL2_1 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=lMABL2_2 lab=BL}
C {lab_pin.sym} 420 -70 0 1 {name=lMABL2_3 lab=VSS}
C {lv_nmos.sym} 600 -100 0 0 {name=MABL3 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=lMABL3_0 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=lMABL3_1 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=lMABL3_2 lab=BL}
C {lab_pin.sym} 620 -70 0 1 {name=lMABL3_3 lab=VDD}
C {lv_nmos.sym} 800 -100 0 0 {name=MABL4 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=lMABL4_0 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=lMABL4_1 lab=VSS}
C {lab_pin.sym} 820 -130 0 1 {name=lMABL4_2 lab=BL}
C {lab_pin.sym} 820 -70 0 1 {name=lMABL4_3 lab=VSS}
C {lv_nmos.sym} 1000 -100 0 0 {name=MABL5 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=lMABL5_0 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=lMABL5_1 lab=VSS}
C {lab_pin.sym} 1020 -130 0 1 {name=lMABL5_2 lab=BL}
C {lab_pin.sym} 1020 -70 0 1 {name=lMABL5_3 lab=VDD}
C {lv_nmos.sym} 1200 -100 0 0 {name=MABL6 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=lMABL6_0 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=lMABL6_1 lab=VSS}
C {lab_pin.sym} 1220 -130 0 1 {name=lMABL6_2 lab=BL}
C {lab_pin.sym} 1220 -70 0 1 {name=lMABL6_3 lab=VSS}
C {lv_nmos.sym} 1400 -100 0 0 {name=MABL7 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=lMABL7_0 lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=lMABL7_1 lab=VSS}
C {lab_pin.sym} 1420 -130 0 1 {name=lMABL7_2 lab=BL}
C {lab_pin.sym} 1420 -70 0 1 {name=lMABL7_3 lab=VDD}
C {lv_nmos.sym} 1600 -100 0 0 {name=MABL8 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=lMABL8_0 lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=lMABL8_1 lab=VSS}
C {lab_pin.sym} 1620 -130 0 1 {name=lMABL8_2 lab=BL}
C {lab_pin.sym} 1620 -70 0 1 {name=lMABL8_3 lab=VSS}
C {lv_nmos.sym} 1800 -100 0 0 {name=MABL9 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=lMABL9_0 lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=lMABL9_1 lab=VSS}
C {lab_pin.sym} 1820 -130 0 1 {name=lMABL9_2 lab=BL}
C {lab_pin.sym} 1820 -70 0 1 {name=lMABL9_3 lab=VDD}
C {lv_nmos.sym} 2000 -100 0 0 {name=MABL10 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=lMABL10_0 lab=VSS}
C {lab_pin.sym} 2020 -100 0 1 {name=lMABL10_1 lab=VSS}
C {lab_pin.sym} 2020 -130 0 1 {name=lMABL10_2 lab=BL}
C {lab_pin.sym} 2020 -70 0 1 {name=lMABL10_3 lab=VSS}
C {lv_nmos.sym} 2200 -100 0 0 {name=MABL11 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=lMABL11_0 lab=VSS}
C {lab_pin.sym} 2220 -100 0 1 {name=lMABL11_1 lab=VSS}
C {lab_pin.sym} 2220 -130 0 1 {name=lMABL11_2 lab=BL}
C {lab_pin.sym} 2220 -70 0 1 {name=lMABL11_3 lab=VDD}
C {lv_nmos.sym} 2400 -100 0 0 {name=MABL12 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=lMABL12_0 lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=lMABL12_1 lab=VSS}
C {lab_pin.sym} 2420 -130 0 1 {name=lMABL12_2 lab=BL}
C {lab_pin.sym} 2420 -70 0 1 {name=lMABL12_3 lab=VSS}
C {lv_nmos.sym} 2600 -100 0 0 {name=MABL13 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=lMABL13_0 lab=VSS}
C {lab_pin.sym} 2620 -100 0 1 {name=lMABL13_1 lab=VSS}
C {lab_pin.sym} 2620 -130 0 1 {name=lMABL13_2 lab=BL}
C {lab_pin.sym} 2620 -70 0 1 {name=lMABL13_3 lab=VDD}
C {lv_nmos.sym} 2800 -100 0 0 {name=MABL14 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=lMABL14_0 lab=VSS}
C {lab_pin.sym} 2820 -100 0 1 {name=lMABL14_1 lab=VSS}
C {lab_pin.sym} 2820 -130 0 1 {name=lMABL14_2 lab=BL}
C {lab_pin.sym} 2820 -70 0 1 {name=lMABL14_3 lab=VSS}
C {lv_nmos.sym} 3000 -100 0 0 {name=MABL15 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=lMABL15_0 lab=VSS}
C {lab_pin.sym} 3020 -100 0 1 {name=lMABL15_1 lab=VSS}
C {lab_pin.sym} 3020 -130 0 1 {name=lMABL15_2 lab=BL}
C {lab_pin.sym} 3020 -70 0 1 {name=lMABL15_3 lab=VDD}
C {lv_nmos.sym} 0 150 0 0 {name=MABLB0 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=lMABLB0_0 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=lMABLB0_1 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=lMABLB0_2 lab=BLB}
C {lab_pin.sym} 20 180 0 1 {name=lMABLB0_3 lab=VSS}
C {lv_nmos.sym} 200 150 0 0 {name=MABLB1 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=lMABLB1_0 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=lMABLB1_1 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=lMABLB1_2 lab=BLB}
C {lab_pin.sym} 220 180 0 1 {name=lMABLB1_3 lab=VDD}
C {lv_nmos.sym} 400 150 0 0 {name=MABLB2 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=lMABLB2_0 lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=lMABLB2_1 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=lMABLB2_2 lab=BLB}
C {lab_pin.sym} 420 180 0 1 {name=lMABLB2_3 lab=VSS}
C {lv_nmos.sym} 600 150 0 0 {name=MABLB3 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=lMABLB3_0 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=lMABLB3_1 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=lMABLB3_2 lab=BLB}
C {lab_pin.sym} 620 180 0 1 {name=lMABLB3_3 lab=VDD}
C {lv_nmos.sym} 800 150 0 0 {name=MABLB4 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=lMABLB4_0 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=lMABLB4_1 lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=lMABLB4_2 lab=BLB}
C {lab_pin.sym} 820 180 0 1 {name=lMABLB4_3 lab=VSS}
C {lv_nmos.sym} 1000 150 0 0 {name=MABLB5 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=lMABLB5_0 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=lMABLB5_1 lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=lMABLB5_2 lab=BLB}
C {lab_pin.sym} 1020 180 0 1 {name=lMABLB5_3 lab=VDD}
C {lv_nmos.sym} 1200 150 0 0 {name=MABLB6 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=lMABLB6_0 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=lMABLB6_1 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=lMABLB6_2 lab=BLB}
C {lab_pin.sym} 1220 180 0 1 {name=lMABLB6_3 lab=VSS}
C {lv_nmos.sym} 1400 150 0 0 {name=MABLB7 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=lMABLB7_0 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=lMABLB7_1 lab=VSS}
C {lab_pin.sym} 1420 120 0 1 {name=lMABLB7_2 lab=BLB}
C {lab_pin.sym} 1420 180 0 1 {name=lMABLB7_3 lab=VDD}
C {lv_nmos.sym} 1600 150 0 0 {name=MABLB8 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=lMABLB8_0 lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=lMABLB8_1 lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=lMABLB8_2 lab=BLB}
C {lab_pin.sym} 1620 180 0 1 {name=lMABLB8_3 lab=VSS}
C {lv_nmos.sym} 1800 150 0 0 {name=MABLB9 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=lMABLB9_0 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=lMABLB9_1 lab=VSS}
C {lab_pin.sym} 1820 120 0 1 {name=lMABLB9_2 lab=BLB}
C {lab_pin.sym} 1820 180 0 1 {name=lMABLB9_3 lab=VDD}
C {lv_nmos.sym} 2000 150 0 0 {name=MABLB10 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=lMABLB10_0 lab=VSS}
C {lab_pin.sym} 2020 150 0 1 {name=lMABLB10_1 lab=VSS}
C {lab_pin.sym} 2020 120 0 1 {name=lMABLB10_2 lab=BLB}
C {lab_pin.sym} 2020 180 0 1 {name=lMABLB10_3 lab=VSS}
C {lv_nmos.sym} 2200 150 0 0 {name=MABLB11 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 0 {name=lMABLB11_0 lab=VSS}
C {lab_pin.sym} 2220 150 0 1 {name=lMABLB11_1 lab=VSS}
C {lab_pin.sym} 2220 120 0 1 {name=lMABLB11_2 lab=BLB}
C {lab_pin.sym} 2220 180 0 1 {name=lMABLB11_3 lab=VDD}
C {lv_nmos.sym} 2400 150 0 0 {name=MABLB12 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=lMABLB12_0 lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=lMABLB12_1 lab=VSS}
C {lab_pin.sym} 2420 120 0 1 {name=lMABLB12_2 lab=BLB}
C {lab_pin.sym} 2420 180 0 1 {name=lMABLB12_3 lab=VSS}
C {lv_nmos.sym} 2600 150 0 0 {name=MABLB13 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 150 0 0 {name=lMABLB13_0 lab=VSS}
C {lab_pin.sym} 2620 150 0 1 {name=lMABLB13_1 lab=VSS}
C {lab_pin.sym} 2620 120 0 1 {name=lMABLB13_2 lab=BLB}
C {lab_pin.sym} 2620 180 0 1 {name=lMABLB13_3 lab=VDD}
C {lv_nmos.sym} 2800 150 0 0 {name=MABLB14 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 150 0 0 {name=lMABLB14_0 lab=VSS}
C {lab_pin.sym} 2820 150 0 1 {name=lMABLB14_1 lab=VSS}
C {lab_pin.sym} 2820 120 0 1 {name=lMABLB14_2 lab=BLB}
C {lab_pin.sym} 2820 180 0 1 {name=lMABLB14_3 lab=VSS}
C {lv_nmos.sym} 3000 150 0 0 {name=MABLB15 w=0.2u l=0.13u ng=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 150 0 0 {name=lMABLB15_0 lab=VSS}
C {lab_pin.sym} 3020 150 0 1 {name=lMABLB15_1 lab=VSS}
C {lab_pin.sym} 3020 120 0 1 {name=lMABLB15_2 lab=BLB}
C {lab_pin.sym} 3020 180 0 1 {name=lMABLB15_3 lab=VDD}
C {capa.sym} 3400 -100 0 0 {name=CBL
m=1
value=9f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 3400 -130 0 0 {name=lcbl1 lab=BL}
C {lab_pin.sym} 3400 -70 0 0 {name=lcbl2 lab=VSS}
C {capa.sym} 3400 150 0 0 {name=CBLB
m=1
value=9f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 3400 120 0 0 {name=lcblb1 lab=BLB}
C {lab_pin.sym} 3400 180 0 0 {name=lcblb2 lab=VSS}
