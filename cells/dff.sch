v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -120 0 0 {name=MPCK1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -120 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l4 lab=CKN}
T {local clock, 4 gate loads each} -40 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 160 120 0 0 {name=MNCK1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 180 120 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l7 lab=CKN}
C {lab_pin.sym} 180 150 0 0 {name=l8 lab=VSS}
C {lv_pmos.sym} 320 -120 0 0 {name=MPCK2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -120 0 0 {name=l9 lab=CKN}
C {lab_pin.sym} 340 -120 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -150 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 340 -90 0 0 {name=l12 lab=CKP}
C {lv_nmos.sym} 480 120 0 0 {name=MNCK2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 120 0 0 {name=l13 lab=CKN}
C {lab_pin.sym} 500 120 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 500 90 0 0 {name=l15 lab=CKP}
C {lab_pin.sym} 500 150 0 0 {name=l16 lab=VSS}
C {lv_pmos.sym} 640 -120 0 0 {name=MPT1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l17 lab=CKP}
C {lab_pin.sym} 660 -120 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 660 -150 0 0 {name=l19 lab=D}
C {lab_pin.sym} 660 -90 0 0 {name=l20 lab=M}
T {master input, open while CLK is low} 600 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 800 120 0 0 {name=MNT1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l21 lab=CKN}
C {lab_pin.sym} 820 120 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l23 lab=M}
C {lab_pin.sym} 820 150 0 0 {name=l24 lab=D}
C {lv_pmos.sym} 960 -120 0 0 {name=MPM w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -120 0 0 {name=l25 lab=M}
C {lab_pin.sym} 980 -120 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 980 -150 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 980 -90 0 0 {name=l28 lab=MB}
T {drives the slave gate and the keeper, doubled for clock-to-Q} 920 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1120 120 0 0 {name=MNM w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 120 0 0 {name=l29 lab=M}
C {lab_pin.sym} 1140 120 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1140 90 0 0 {name=l31 lab=MB}
C {lab_pin.sym} 1140 150 0 0 {name=l32 lab=VSS}
C {lv_pmos.sym} 1280 -120 0 0 {name=MPMF w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -120 0 0 {name=l33 lab=MB}
C {lab_pin.sym} 1300 -120 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1300 -150 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1300 -90 0 0 {name=l36 lab=MF}
T {weak keeper, switched off while written} 1240 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1440 120 0 0 {name=MNMF w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l37 lab=MB}
C {lab_pin.sym} 1460 120 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1460 90 0 0 {name=l39 lab=MF}
C {lab_pin.sym} 1460 150 0 0 {name=l40 lab=VSS}
C {lv_pmos.sym} 1600 -120 0 0 {name=MPT2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -120 0 0 {name=l41 lab=CKN}
C {lab_pin.sym} 1620 -120 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1620 -150 0 0 {name=l43 lab=MF}
C {lab_pin.sym} 1620 -90 0 0 {name=l44 lab=M}
C {lv_nmos.sym} 1760 120 0 0 {name=MNT2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 120 0 0 {name=l45 lab=CKP}
C {lab_pin.sym} 1780 120 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1780 90 0 0 {name=l47 lab=M}
C {lab_pin.sym} 1780 150 0 0 {name=l48 lab=MF}
C {lv_pmos.sym} 1920 -120 0 0 {name=MPT3 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -120 0 0 {name=l49 lab=CKN}
C {lab_pin.sym} 1940 -120 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1940 -150 0 0 {name=l51 lab=MB}
C {lab_pin.sym} 1940 -90 0 0 {name=l52 lab=S}
T {slave input, open while CLK is high, 0.8 um sets clock-to-Q} 1880 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2080 120 0 0 {name=MNT3 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=l53 lab=CKP}
C {lab_pin.sym} 2100 120 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2100 90 0 0 {name=l55 lab=S}
C {lab_pin.sym} 2100 150 0 0 {name=l56 lab=MB}
C {lv_pmos.sym} 2240 -120 0 0 {name=MPS w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -120 0 0 {name=l57 lab=S}
C {lab_pin.sym} 2260 -120 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2260 -150 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2260 -90 0 0 {name=l60 lab=SB}
C {lv_nmos.sym} 2400 120 0 0 {name=MNS w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 120 0 0 {name=l61 lab=S}
C {lab_pin.sym} 2420 120 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2420 90 0 0 {name=l63 lab=SB}
C {lab_pin.sym} 2420 150 0 0 {name=l64 lab=VSS}
C {lv_pmos.sym} 2560 -120 0 0 {name=MPSF w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -120 0 0 {name=l65 lab=SB}
C {lab_pin.sym} 2580 -120 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2580 -150 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2580 -90 0 0 {name=l68 lab=SF}
T {weak keeper} 2520 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2720 120 0 0 {name=MNSF w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 120 0 0 {name=l69 lab=SB}
C {lab_pin.sym} 2740 120 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2740 90 0 0 {name=l71 lab=SF}
C {lab_pin.sym} 2740 150 0 0 {name=l72 lab=VSS}
C {lv_pmos.sym} 2880 -120 0 0 {name=MPT4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -120 0 0 {name=l73 lab=CKP}
C {lab_pin.sym} 2900 -120 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2900 -150 0 0 {name=l75 lab=SF}
C {lab_pin.sym} 2900 -90 0 0 {name=l76 lab=S}
C {lv_nmos.sym} 3040 120 0 0 {name=MNT4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=l77 lab=CKN}
C {lab_pin.sym} 3060 120 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 3060 90 0 0 {name=l79 lab=S}
C {lab_pin.sym} 3060 150 0 0 {name=l80 lab=SF}
C {lv_pmos.sym} 3200 -120 0 0 {name=MPQ w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -120 0 0 {name=l81 lab=S}
C {lab_pin.sym} 3220 -120 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 3220 -150 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 3220 -90 0 0 {name=l84 lab=Q}
T {Q drives a decoder input group and wire} 3160 -200 0 0 0.2 0.2 {}
C {lv_nmos.sym} 3360 120 0 0 {name=MNQ w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 120 0 0 {name=l85 lab=S}
C {lab_pin.sym} 3380 120 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 3380 90 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 3380 150 0 0 {name=l88 lab=VSS}
C {lv_pmos.sym} 3520 -120 0 0 {name=MPQN w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 -120 0 0 {name=l89 lab=SB}
C {lab_pin.sym} 3540 -120 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 3540 -150 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 3540 -90 0 0 {name=l92 lab=QN}
C {lv_nmos.sym} 3680 120 0 0 {name=MNQN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 120 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 3700 120 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 3700 90 0 0 {name=l95 lab=QN}
C {lab_pin.sym} 3700 150 0 0 {name=l96 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=CLK}
C {opin.sym} -200 -240 0 0 {name=p3 lab=Q}
C {opin.sym} -200 -210 0 0 {name=p4 lab=QN}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
C {devices/code.sym} 600 -400 0 0 {name=power_up only_toplevel=false value=".ic v(S)=\{vdd\} v(SB)=0"}
T {Start with Q low. The slave latch holds while the clock is low, and no input sets it at time zero.} 600 -460 0 0 0.2 0.2 {}
