v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 80 0 0 {name=p3 lab=SAE}
C {ipin.sym} -600 120 0 0 {name=p4 lab=TS}
C {ipin.sym} -600 160 0 0 {name=p5 lab=TM3}
C {ipin.sym} -600 200 0 0 {name=p6 lab=TM2}
C {ipin.sym} -600 240 0 0 {name=p7 lab=TM1}
C {ipin.sym} -600 280 0 0 {name=p8 lab=TM0}
C {opin.sym} -600 320 0 0 {name=p9 lab=Q}
C {iopin.sym} -600 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 400 0 0 {name=p11 lab=VSS}
T {StrongARM latch} 0 -520 0 0 0.3 0.3 {}
C {lv_nmos.sym} 0 0 0 0 {name=MTAIL w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SAE}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=VSS}
T {tail switch, sized for a fast first phase} 70 -20 0 0 0.2 0.2 {}
C {lv_nmos.sym} -300 -150 0 0 {name=MINP w=3u l=0.5u ng=2 as=1.02p ad=0.39p ps=7.36u pd=3.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l5 lab=INP}
C {lab_pin.sym} -280 -150 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -280 -180 0 0 {name=l7 lab=X}
C {lab_pin.sym} -280 -120 0 0 {name=l8 lab=TAIL}
T {input pair: long channel keeps the length and threshold mismatch near 5 mV sigma} -230 -170 0 0 0.2 0.2 {}
C {lv_nmos.sym} 300 -150 0 0 {name=MINN w=3u l=0.5u ng=2 as=1.02p ad=0.39p ps=7.36u pd=3.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 320 -150 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -180 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 320 -120 0 0 {name=l12 lab=TAIL}
T {matched to MINP} 370 -170 0 0 0.2 0.2 {}
C {lv_nmos.sym} -300 -300 0 0 {name=MXN w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} -280 -300 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -280 -330 0 0 {name=l15 lab=OUTM}
C {lab_pin.sym} -280 -270 0 0 {name=l16 lab=X}
T {cross-coupled NMOS, regeneration} -230 -320 0 0 0.2 0.2 {}
C {lv_nmos.sym} 300 -300 0 0 {name=MYN w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=OUTM}
C {lab_pin.sym} 320 -300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 -330 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 320 -270 0 0 {name=l20 lab=Y}
C {lv_pmos.sym} -300 -450 0 0 {name=MXP w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -450 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} -280 -450 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -280 -480 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -280 -420 0 0 {name=l24 lab=OUTM}
T {cross-coupled PMOS, restores the high output} -230 -470 0 0 0.2 0.2 {}
C {lv_pmos.sym} 300 -450 0 0 {name=MYP w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l25 lab=OUTM}
C {lab_pin.sym} 320 -450 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 320 -480 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -420 0 0 {name=l28 lab=OUTP}
C {lv_pmos.sym} -700 -450 0 0 {name=MRXO w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -450 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} -680 -450 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} -680 -480 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -680 -420 0 0 {name=l32 lab=OUTM}
T {reset of OUTM, OUTP, X and Y while SAE is low} -630 -470 0 0 0.2 0.2 {}
C {lv_pmos.sym} 700 -450 0 0 {name=MRYO w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} 720 -450 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -480 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 720 -420 0 0 {name=l36 lab=OUTP}
C {lv_pmos.sym} -700 -250 0 0 {name=MRX w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -250 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} -680 -250 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -680 -280 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -680 -220 0 0 {name=l40 lab=X}
C {lv_pmos.sym} 700 -250 0 0 {name=MRY w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -250 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 720 -250 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 720 -280 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 720 -220 0 0 {name=l44 lab=Y}
T {Built-in offset} -1500 -520 0 0 0.3 0.3 {}
C {lv_pmos.sym} -1500 -400 0 0 {name=MOFFX w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 -400 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} -1480 -400 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -1480 -430 0 0 {name=l47 lab=X}
C {lab_pin.sym} -1480 -370 0 0 {name=l48 lab=OFFX}
T {always on: one fixed load on X gives a deliberate offset toward Q=0 of about one trim step, so a balanced latch never hangs metastable with INP = INN. The trim removes it.} -1430 -420 0 0 0.2 0.2 {}
C {lv_nmos.sym} -1500 -250 0 0 {name=MOFFXC w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 -250 0 0 {name=l49 lab=OFFX}
C {lab_pin.sym} -1480 -250 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -1480 -280 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} -1480 -220 0 0 {name=l52 lab=VSS}
C {lv_pmos.sym} -1100 -400 0 0 {name=MOFFY w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -400 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -1080 -400 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} -1080 -430 0 0 {name=l55 lab=Y}
C {lab_pin.sym} -1080 -370 0 0 {name=l56 lab=OFFY}
T {held off: matches the junction load of MOFFX on Y} -1030 -420 0 0 0.2 0.2 {}
C {lv_nmos.sym} -1100 -250 0 0 {name=MOFFYC w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 -250 0 0 {name=l57 lab=OFFY}
C {lab_pin.sym} -1080 -250 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} -1080 -280 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -1080 -220 0 0 {name=l60 lab=VSS}
T {Trim banks, 1, 2, 4 and 8 repeated units on X (TS=1) and on Y (TS=0)} -1500 100 0 0 0.3 0.3 {}
C {lv_pmos.sym} -1500 300 0 0 {name=MSX0 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 300 0 0 {name=l61 lab=ENX_N0}
C {lab_pin.sym} -1480 300 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -1480 270 0 0 {name=l63 lab=X}
C {lab_pin.sym} -1480 330 0 0 {name=l64 lab=CX0}
T {unit switch: PMOS passes VDD, so the unit loads its node from the start of the discharge} -1430 280 0 0 0.2 0.2 {}
C {lv_nmos.sym} -1500 450 0 0 {name=MCX0 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 450 0 0 {name=l65 lab=CX0}
C {lab_pin.sym} -1480 450 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -1480 420 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} -1480 480 0 0 {name=l68 lab=VSS}
T {unit gate capacitor, widened to 0.3 um so that 15 steps cover the offset spread. At 0.15 um the step was 1.9 to 2.1 mV at ss_hot in the sense-row testbench, a range of 28 to 33 mV against a pre-trim offset near -36 mV. With 0.3 um units the same testbench gave 2.7 to 2.9 mV at ss_hot and a least margin of 6.9 mV. The cross-coupled pairs stay at 1/0.13 um because SAE to Q has little slack.} -1430 430 0 0 0.2 0.2 {}
C {lv_pmos.sym} -1300 300 0 0 {name=MSX1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 300 0 0 {name=l69 lab=ENX_N1}
C {lab_pin.sym} -1280 300 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} -1280 270 0 0 {name=l71 lab=X}
C {lab_pin.sym} -1280 330 0 0 {name=l72 lab=CX1}
C {lv_nmos.sym} -1300 450 0 0 {name=MCX1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 450 0 0 {name=l73 lab=CX1}
C {lab_pin.sym} -1280 450 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} -1280 420 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -1280 480 0 0 {name=l76 lab=VSS}
C {lv_pmos.sym} -1100 300 0 0 {name=MSX2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 300 0 0 {name=l77 lab=ENX_N1}
C {lab_pin.sym} -1080 300 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} -1080 270 0 0 {name=l79 lab=X}
C {lab_pin.sym} -1080 330 0 0 {name=l80 lab=CX2}
C {lv_nmos.sym} -1100 450 0 0 {name=MCX2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 450 0 0 {name=l81 lab=CX2}
C {lab_pin.sym} -1080 450 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -1080 420 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -1080 480 0 0 {name=l84 lab=VSS}
C {lv_pmos.sym} -900 300 0 0 {name=MSX3 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 300 0 0 {name=l85 lab=ENX_N2}
C {lab_pin.sym} -880 300 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} -880 270 0 0 {name=l87 lab=X}
C {lab_pin.sym} -880 330 0 0 {name=l88 lab=CX3}
C {lv_nmos.sym} -900 450 0 0 {name=MCX3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 450 0 0 {name=l89 lab=CX3}
C {lab_pin.sym} -880 450 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -880 420 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} -880 480 0 0 {name=l92 lab=VSS}
C {lv_pmos.sym} -700 300 0 0 {name=MSX4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 300 0 0 {name=l93 lab=ENX_N2}
C {lab_pin.sym} -680 300 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} -680 270 0 0 {name=l95 lab=X}
C {lab_pin.sym} -680 330 0 0 {name=l96 lab=CX4}
C {lv_nmos.sym} -700 450 0 0 {name=MCX4 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 450 0 0 {name=l97 lab=CX4}
C {lab_pin.sym} -680 450 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -680 420 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} -680 480 0 0 {name=l100 lab=VSS}
C {lv_pmos.sym} -500 300 0 0 {name=MSX5 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 300 0 0 {name=l101 lab=ENX_N2}
C {lab_pin.sym} -480 300 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} -480 270 0 0 {name=l103 lab=X}
C {lab_pin.sym} -480 330 0 0 {name=l104 lab=CX5}
C {lv_nmos.sym} -500 450 0 0 {name=MCX5 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 450 0 0 {name=l105 lab=CX5}
C {lab_pin.sym} -480 450 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} -480 420 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -480 480 0 0 {name=l108 lab=VSS}
C {lv_pmos.sym} -300 300 0 0 {name=MSX6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=l109 lab=ENX_N2}
C {lab_pin.sym} -280 300 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} -280 270 0 0 {name=l111 lab=X}
C {lab_pin.sym} -280 330 0 0 {name=l112 lab=CX6}
C {lv_nmos.sym} -300 450 0 0 {name=MCX6 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 450 0 0 {name=l113 lab=CX6}
C {lab_pin.sym} -280 450 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} -280 420 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} -280 480 0 0 {name=l116 lab=VSS}
C {lv_pmos.sym} -100 300 0 0 {name=MSX7 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 300 0 0 {name=l117 lab=ENX_N3}
C {lab_pin.sym} -80 300 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} -80 270 0 0 {name=l119 lab=X}
C {lab_pin.sym} -80 330 0 0 {name=l120 lab=CX7}
C {lv_nmos.sym} -100 450 0 0 {name=MCX7 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 450 0 0 {name=l121 lab=CX7}
C {lab_pin.sym} -80 450 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} -80 420 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} -80 480 0 0 {name=l124 lab=VSS}
C {lv_pmos.sym} 100 300 0 0 {name=MSX8 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l125 lab=ENX_N3}
C {lab_pin.sym} 120 300 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 120 270 0 0 {name=l127 lab=X}
C {lab_pin.sym} 120 330 0 0 {name=l128 lab=CX8}
C {lv_nmos.sym} 100 450 0 0 {name=MCX8 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 450 0 0 {name=l129 lab=CX8}
C {lab_pin.sym} 120 450 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 120 420 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 120 480 0 0 {name=l132 lab=VSS}
C {lv_pmos.sym} 300 300 0 0 {name=MSX9 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l133 lab=ENX_N3}
C {lab_pin.sym} 320 300 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 320 270 0 0 {name=l135 lab=X}
C {lab_pin.sym} 320 330 0 0 {name=l136 lab=CX9}
C {lv_nmos.sym} 300 450 0 0 {name=MCX9 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l137 lab=CX9}
C {lab_pin.sym} 320 450 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 320 420 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 320 480 0 0 {name=l140 lab=VSS}
C {lv_pmos.sym} 500 300 0 0 {name=MSX10 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l141 lab=ENX_N3}
C {lab_pin.sym} 520 300 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 520 270 0 0 {name=l143 lab=X}
C {lab_pin.sym} 520 330 0 0 {name=l144 lab=CX10}
C {lv_nmos.sym} 500 450 0 0 {name=MCX10 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l145 lab=CX10}
C {lab_pin.sym} 520 450 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 520 420 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 520 480 0 0 {name=l148 lab=VSS}
C {lv_pmos.sym} 700 300 0 0 {name=MSX11 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l149 lab=ENX_N3}
C {lab_pin.sym} 720 300 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 720 270 0 0 {name=l151 lab=X}
C {lab_pin.sym} 720 330 0 0 {name=l152 lab=CX11}
C {lv_nmos.sym} 700 450 0 0 {name=MCX11 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l153 lab=CX11}
C {lab_pin.sym} 720 450 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 720 420 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 720 480 0 0 {name=l156 lab=VSS}
C {lv_pmos.sym} 900 300 0 0 {name=MSX12 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l157 lab=ENX_N3}
C {lab_pin.sym} 920 300 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 920 270 0 0 {name=l159 lab=X}
C {lab_pin.sym} 920 330 0 0 {name=l160 lab=CX12}
C {lv_nmos.sym} 900 450 0 0 {name=MCX12 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l161 lab=CX12}
C {lab_pin.sym} 920 450 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 920 420 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 920 480 0 0 {name=l164 lab=VSS}
C {lv_pmos.sym} 1100 300 0 0 {name=MSX13 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l165 lab=ENX_N3}
C {lab_pin.sym} 1120 300 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1120 270 0 0 {name=l167 lab=X}
C {lab_pin.sym} 1120 330 0 0 {name=l168 lab=CX13}
C {lv_nmos.sym} 1100 450 0 0 {name=MCX13 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l169 lab=CX13}
C {lab_pin.sym} 1120 450 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1120 420 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1120 480 0 0 {name=l172 lab=VSS}
C {lv_pmos.sym} 1300 300 0 0 {name=MSX14 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l173 lab=ENX_N3}
C {lab_pin.sym} 1320 300 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1320 270 0 0 {name=l175 lab=X}
C {lab_pin.sym} 1320 330 0 0 {name=l176 lab=CX14}
C {lv_nmos.sym} 1300 450 0 0 {name=MCX14 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l177 lab=CX14}
C {lab_pin.sym} 1320 450 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1320 420 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1320 480 0 0 {name=l180 lab=VSS}
C {lv_pmos.sym} -1500 650 0 0 {name=MSY0 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 650 0 0 {name=l181 lab=ENY_N0}
C {lab_pin.sym} -1480 650 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} -1480 620 0 0 {name=l183 lab=Y}
C {lab_pin.sym} -1480 680 0 0 {name=l184 lab=CY0}
C {lv_nmos.sym} -1500 800 0 0 {name=MCY0 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 800 0 0 {name=l185 lab=CY0}
C {lab_pin.sym} -1480 800 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} -1480 770 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} -1480 830 0 0 {name=l188 lab=VSS}
C {lv_pmos.sym} -1300 650 0 0 {name=MSY1 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 650 0 0 {name=l189 lab=ENY_N1}
C {lab_pin.sym} -1280 650 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} -1280 620 0 0 {name=l191 lab=Y}
C {lab_pin.sym} -1280 680 0 0 {name=l192 lab=CY1}
C {lv_nmos.sym} -1300 800 0 0 {name=MCY1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 800 0 0 {name=l193 lab=CY1}
C {lab_pin.sym} -1280 800 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} -1280 770 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} -1280 830 0 0 {name=l196 lab=VSS}
C {lv_pmos.sym} -1100 650 0 0 {name=MSY2 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 650 0 0 {name=l197 lab=ENY_N1}
C {lab_pin.sym} -1080 650 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} -1080 620 0 0 {name=l199 lab=Y}
C {lab_pin.sym} -1080 680 0 0 {name=l200 lab=CY2}
C {lv_nmos.sym} -1100 800 0 0 {name=MCY2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1120 800 0 0 {name=l201 lab=CY2}
C {lab_pin.sym} -1080 800 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} -1080 770 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} -1080 830 0 0 {name=l204 lab=VSS}
C {lv_pmos.sym} -900 650 0 0 {name=MSY3 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 650 0 0 {name=l205 lab=ENY_N2}
C {lab_pin.sym} -880 650 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} -880 620 0 0 {name=l207 lab=Y}
C {lab_pin.sym} -880 680 0 0 {name=l208 lab=CY3}
C {lv_nmos.sym} -900 800 0 0 {name=MCY3 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 800 0 0 {name=l209 lab=CY3}
C {lab_pin.sym} -880 800 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} -880 770 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} -880 830 0 0 {name=l212 lab=VSS}
C {lv_pmos.sym} -700 650 0 0 {name=MSY4 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 650 0 0 {name=l213 lab=ENY_N2}
C {lab_pin.sym} -680 650 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} -680 620 0 0 {name=l215 lab=Y}
C {lab_pin.sym} -680 680 0 0 {name=l216 lab=CY4}
C {lv_nmos.sym} -700 800 0 0 {name=MCY4 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 800 0 0 {name=l217 lab=CY4}
C {lab_pin.sym} -680 800 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} -680 770 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} -680 830 0 0 {name=l220 lab=VSS}
C {lv_pmos.sym} -500 650 0 0 {name=MSY5 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 650 0 0 {name=l221 lab=ENY_N2}
C {lab_pin.sym} -480 650 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} -480 620 0 0 {name=l223 lab=Y}
C {lab_pin.sym} -480 680 0 0 {name=l224 lab=CY5}
C {lv_nmos.sym} -500 800 0 0 {name=MCY5 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 800 0 0 {name=l225 lab=CY5}
C {lab_pin.sym} -480 800 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} -480 770 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} -480 830 0 0 {name=l228 lab=VSS}
C {lv_pmos.sym} -300 650 0 0 {name=MSY6 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 650 0 0 {name=l229 lab=ENY_N2}
C {lab_pin.sym} -280 650 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} -280 620 0 0 {name=l231 lab=Y}
C {lab_pin.sym} -280 680 0 0 {name=l232 lab=CY6}
C {lv_nmos.sym} -300 800 0 0 {name=MCY6 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 800 0 0 {name=l233 lab=CY6}
C {lab_pin.sym} -280 800 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} -280 770 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} -280 830 0 0 {name=l236 lab=VSS}
C {lv_pmos.sym} -100 650 0 0 {name=MSY7 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 650 0 0 {name=l237 lab=ENY_N3}
C {lab_pin.sym} -80 650 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} -80 620 0 0 {name=l239 lab=Y}
C {lab_pin.sym} -80 680 0 0 {name=l240 lab=CY7}
C {lv_nmos.sym} -100 800 0 0 {name=MCY7 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 800 0 0 {name=l241 lab=CY7}
C {lab_pin.sym} -80 800 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} -80 770 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} -80 830 0 0 {name=l244 lab=VSS}
C {lv_pmos.sym} 100 650 0 0 {name=MSY8 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 650 0 0 {name=l245 lab=ENY_N3}
C {lab_pin.sym} 120 650 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 120 620 0 0 {name=l247 lab=Y}
C {lab_pin.sym} 120 680 0 0 {name=l248 lab=CY8}
C {lv_nmos.sym} 100 800 0 0 {name=MCY8 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {name=l249 lab=CY8}
C {lab_pin.sym} 120 800 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 120 770 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 120 830 0 0 {name=l252 lab=VSS}
C {lv_pmos.sym} 300 650 0 0 {name=MSY9 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 650 0 0 {name=l253 lab=ENY_N3}
C {lab_pin.sym} 320 650 0 0 {name=l254 lab=VDD}
C {lab_pin.sym} 320 620 0 0 {name=l255 lab=Y}
C {lab_pin.sym} 320 680 0 0 {name=l256 lab=CY9}
C {lv_nmos.sym} 300 800 0 0 {name=MCY9 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l257 lab=CY9}
C {lab_pin.sym} 320 800 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 320 770 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 320 830 0 0 {name=l260 lab=VSS}
C {lv_pmos.sym} 500 650 0 0 {name=MSY10 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 650 0 0 {name=l261 lab=ENY_N3}
C {lab_pin.sym} 520 650 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 520 620 0 0 {name=l263 lab=Y}
C {lab_pin.sym} 520 680 0 0 {name=l264 lab=CY10}
C {lv_nmos.sym} 500 800 0 0 {name=MCY10 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l265 lab=CY10}
C {lab_pin.sym} 520 800 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 520 770 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 520 830 0 0 {name=l268 lab=VSS}
C {lv_pmos.sym} 700 650 0 0 {name=MSY11 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 650 0 0 {name=l269 lab=ENY_N3}
C {lab_pin.sym} 720 650 0 0 {name=l270 lab=VDD}
C {lab_pin.sym} 720 620 0 0 {name=l271 lab=Y}
C {lab_pin.sym} 720 680 0 0 {name=l272 lab=CY11}
C {lv_nmos.sym} 700 800 0 0 {name=MCY11 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l273 lab=CY11}
C {lab_pin.sym} 720 800 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 720 770 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 720 830 0 0 {name=l276 lab=VSS}
C {lv_pmos.sym} 900 650 0 0 {name=MSY12 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 650 0 0 {name=l277 lab=ENY_N3}
C {lab_pin.sym} 920 650 0 0 {name=l278 lab=VDD}
C {lab_pin.sym} 920 620 0 0 {name=l279 lab=Y}
C {lab_pin.sym} 920 680 0 0 {name=l280 lab=CY12}
C {lv_nmos.sym} 900 800 0 0 {name=MCY12 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l281 lab=CY12}
C {lab_pin.sym} 920 800 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 920 770 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 920 830 0 0 {name=l284 lab=VSS}
C {lv_pmos.sym} 1100 650 0 0 {name=MSY13 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 650 0 0 {name=l285 lab=ENY_N3}
C {lab_pin.sym} 1120 650 0 0 {name=l286 lab=VDD}
C {lab_pin.sym} 1120 620 0 0 {name=l287 lab=Y}
C {lab_pin.sym} 1120 680 0 0 {name=l288 lab=CY13}
C {lv_nmos.sym} 1100 800 0 0 {name=MCY13 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l289 lab=CY13}
C {lab_pin.sym} 1120 800 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 1120 770 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 1120 830 0 0 {name=l292 lab=VSS}
C {lv_pmos.sym} 1300 650 0 0 {name=MSY14 w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 0 {name=l293 lab=ENY_N3}
C {lab_pin.sym} 1320 650 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 1320 620 0 0 {name=l295 lab=Y}
C {lab_pin.sym} 1320 680 0 0 {name=l296 lab=CY14}
C {lv_nmos.sym} 1300 800 0 0 {name=MCY14 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l297 lab=CY14}
C {lab_pin.sym} 1320 800 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 1320 770 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1320 830 0 0 {name=l300 lab=VSS}
T {Sign and magnitude decoding} -1500 1050 0 0 0.3 0.3 {}
C {lv_pmos.sym} -1500 1150 0 0 {name=MTSP w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 1150 0 0 {name=l301 lab=TS}
C {lab_pin.sym} -1480 1150 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} -1480 1120 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} -1480 1180 0 0 {name=l304 lab=TSB}
C {lv_nmos.sym} -1500 1300 0 0 {name=MTSN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 1300 0 0 {name=l305 lab=TS}
C {lab_pin.sym} -1480 1300 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} -1480 1270 0 0 {name=l307 lab=TSB}
C {lab_pin.sym} -1480 1330 0 0 {name=l308 lab=VSS}
C {lv_pmos.sym} -1200 1150 0 0 {name=MDX0PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 1150 0 0 {name=l309 lab=TS}
C {lab_pin.sym} -1180 1150 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} -1180 1120 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} -1180 1180 0 0 {name=l312 lab=ENX_N0}
C {lv_pmos.sym} -1050 1150 0 0 {name=MDX0PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1070 1150 0 0 {name=l313 lab=TM0}
C {lab_pin.sym} -1030 1150 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} -1030 1120 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} -1030 1180 0 0 {name=l316 lab=ENX_N0}
C {lv_nmos.sym} -1200 1300 0 0 {name=MDX0NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 1300 0 0 {name=l317 lab=TS}
C {lab_pin.sym} -1180 1300 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} -1180 1270 0 0 {name=l319 lab=ENX_N0}
C {lab_pin.sym} -1180 1330 0 0 {name=l320 lab=DX0}
C {lv_nmos.sym} -1200 1450 0 0 {name=MDX0NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 1450 0 0 {name=l321 lab=TM0}
C {lab_pin.sym} -1180 1450 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} -1180 1420 0 0 {name=l323 lab=DX0}
C {lab_pin.sym} -1180 1480 0 0 {name=l324 lab=VSS}
C {lv_pmos.sym} -850 1150 0 0 {name=MDY0PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -870 1150 0 0 {name=l325 lab=TSB}
C {lab_pin.sym} -830 1150 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} -830 1120 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} -830 1180 0 0 {name=l328 lab=ENY_N0}
C {lv_pmos.sym} -700 1150 0 0 {name=MDY0PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 1150 0 0 {name=l329 lab=TM0}
C {lab_pin.sym} -680 1150 0 0 {name=l330 lab=VDD}
C {lab_pin.sym} -680 1120 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} -680 1180 0 0 {name=l332 lab=ENY_N0}
C {lv_nmos.sym} -850 1300 0 0 {name=MDY0NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -870 1300 0 0 {name=l333 lab=TSB}
C {lab_pin.sym} -830 1300 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} -830 1270 0 0 {name=l335 lab=ENY_N0}
C {lab_pin.sym} -830 1330 0 0 {name=l336 lab=DY0}
C {lv_nmos.sym} -850 1450 0 0 {name=MDY0NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -870 1450 0 0 {name=l337 lab=TM0}
C {lab_pin.sym} -830 1450 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} -830 1420 0 0 {name=l339 lab=DY0}
C {lab_pin.sym} -830 1480 0 0 {name=l340 lab=VSS}
C {lv_pmos.sym} -500 1150 0 0 {name=MDX1PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 1150 0 0 {name=l341 lab=TS}
C {lab_pin.sym} -480 1150 0 0 {name=l342 lab=VDD}
C {lab_pin.sym} -480 1120 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} -480 1180 0 0 {name=l344 lab=ENX_N1}
C {lv_pmos.sym} -350 1150 0 0 {name=MDX1PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -370 1150 0 0 {name=l345 lab=TM1}
C {lab_pin.sym} -330 1150 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} -330 1120 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} -330 1180 0 0 {name=l348 lab=ENX_N1}
C {lv_nmos.sym} -500 1300 0 0 {name=MDX1NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 1300 0 0 {name=l349 lab=TS}
C {lab_pin.sym} -480 1300 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} -480 1270 0 0 {name=l351 lab=ENX_N1}
C {lab_pin.sym} -480 1330 0 0 {name=l352 lab=DX1}
C {lv_nmos.sym} -500 1450 0 0 {name=MDX1NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 1450 0 0 {name=l353 lab=TM1}
C {lab_pin.sym} -480 1450 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} -480 1420 0 0 {name=l355 lab=DX1}
C {lab_pin.sym} -480 1480 0 0 {name=l356 lab=VSS}
C {lv_pmos.sym} -150 1150 0 0 {name=MDY1PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 1150 0 0 {name=l357 lab=TSB}
C {lab_pin.sym} -130 1150 0 0 {name=l358 lab=VDD}
C {lab_pin.sym} -130 1120 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} -130 1180 0 0 {name=l360 lab=ENY_N1}
C {lv_pmos.sym} 0 1150 0 0 {name=MDY1PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1150 0 0 {name=l361 lab=TM1}
C {lab_pin.sym} 20 1150 0 0 {name=l362 lab=VDD}
C {lab_pin.sym} 20 1120 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 20 1180 0 0 {name=l364 lab=ENY_N1}
C {lv_nmos.sym} -150 1300 0 0 {name=MDY1NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 1300 0 0 {name=l365 lab=TSB}
C {lab_pin.sym} -130 1300 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} -130 1270 0 0 {name=l367 lab=ENY_N1}
C {lab_pin.sym} -130 1330 0 0 {name=l368 lab=DY1}
C {lv_nmos.sym} -150 1450 0 0 {name=MDY1NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -170 1450 0 0 {name=l369 lab=TM1}
C {lab_pin.sym} -130 1450 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} -130 1420 0 0 {name=l371 lab=DY1}
C {lab_pin.sym} -130 1480 0 0 {name=l372 lab=VSS}
C {lv_pmos.sym} 200 1150 0 0 {name=MDX2PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1150 0 0 {name=l373 lab=TS}
C {lab_pin.sym} 220 1150 0 0 {name=l374 lab=VDD}
C {lab_pin.sym} 220 1120 0 0 {name=l375 lab=VDD}
C {lab_pin.sym} 220 1180 0 0 {name=l376 lab=ENX_N2}
C {lv_pmos.sym} 350 1150 0 0 {name=MDX2PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 1150 0 0 {name=l377 lab=TM2}
C {lab_pin.sym} 370 1150 0 0 {name=l378 lab=VDD}
C {lab_pin.sym} 370 1120 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 370 1180 0 0 {name=l380 lab=ENX_N2}
C {lv_nmos.sym} 200 1300 0 0 {name=MDX2NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l381 lab=TS}
C {lab_pin.sym} 220 1300 0 0 {name=l382 lab=VSS}
C {lab_pin.sym} 220 1270 0 0 {name=l383 lab=ENX_N2}
C {lab_pin.sym} 220 1330 0 0 {name=l384 lab=DX2}
C {lv_nmos.sym} 200 1450 0 0 {name=MDX2NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1450 0 0 {name=l385 lab=TM2}
C {lab_pin.sym} 220 1450 0 0 {name=l386 lab=VSS}
C {lab_pin.sym} 220 1420 0 0 {name=l387 lab=DX2}
C {lab_pin.sym} 220 1480 0 0 {name=l388 lab=VSS}
C {lv_pmos.sym} 550 1150 0 0 {name=MDY2PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 1150 0 0 {name=l389 lab=TSB}
C {lab_pin.sym} 570 1150 0 0 {name=l390 lab=VDD}
C {lab_pin.sym} 570 1120 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 570 1180 0 0 {name=l392 lab=ENY_N2}
C {lv_pmos.sym} 700 1150 0 0 {name=MDY2PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1150 0 0 {name=l393 lab=TM2}
C {lab_pin.sym} 720 1150 0 0 {name=l394 lab=VDD}
C {lab_pin.sym} 720 1120 0 0 {name=l395 lab=VDD}
C {lab_pin.sym} 720 1180 0 0 {name=l396 lab=ENY_N2}
C {lv_nmos.sym} 550 1300 0 0 {name=MDY2NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 1300 0 0 {name=l397 lab=TSB}
C {lab_pin.sym} 570 1300 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 570 1270 0 0 {name=l399 lab=ENY_N2}
C {lab_pin.sym} 570 1330 0 0 {name=l400 lab=DY2}
C {lv_nmos.sym} 550 1450 0 0 {name=MDY2NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 1450 0 0 {name=l401 lab=TM2}
C {lab_pin.sym} 570 1450 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 570 1420 0 0 {name=l403 lab=DY2}
C {lab_pin.sym} 570 1480 0 0 {name=l404 lab=VSS}
C {lv_pmos.sym} 900 1150 0 0 {name=MDX3PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1150 0 0 {name=l405 lab=TS}
C {lab_pin.sym} 920 1150 0 0 {name=l406 lab=VDD}
C {lab_pin.sym} 920 1120 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 920 1180 0 0 {name=l408 lab=ENX_N3}
C {lv_pmos.sym} 1050 1150 0 0 {name=MDX3PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 1150 0 0 {name=l409 lab=TM3}
C {lab_pin.sym} 1070 1150 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 1070 1120 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 1070 1180 0 0 {name=l412 lab=ENX_N3}
C {lv_nmos.sym} 900 1300 0 0 {name=MDX3NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l413 lab=TS}
C {lab_pin.sym} 920 1300 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 920 1270 0 0 {name=l415 lab=ENX_N3}
C {lab_pin.sym} 920 1330 0 0 {name=l416 lab=DX3}
C {lv_nmos.sym} 900 1450 0 0 {name=MDX3NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1450 0 0 {name=l417 lab=TM3}
C {lab_pin.sym} 920 1450 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 920 1420 0 0 {name=l419 lab=DX3}
C {lab_pin.sym} 920 1480 0 0 {name=l420 lab=VSS}
C {lv_pmos.sym} 1250 1150 0 0 {name=MDY3PA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 1150 0 0 {name=l421 lab=TSB}
C {lab_pin.sym} 1270 1150 0 0 {name=l422 lab=VDD}
C {lab_pin.sym} 1270 1120 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 1270 1180 0 0 {name=l424 lab=ENY_N3}
C {lv_pmos.sym} 1400 1150 0 0 {name=MDY3PB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1150 0 0 {name=l425 lab=TM3}
C {lab_pin.sym} 1420 1150 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 1420 1120 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 1420 1180 0 0 {name=l428 lab=ENY_N3}
C {lv_nmos.sym} 1250 1300 0 0 {name=MDY3NA w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1300 0 0 {name=l429 lab=TSB}
C {lab_pin.sym} 1270 1300 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 1270 1270 0 0 {name=l431 lab=ENY_N3}
C {lab_pin.sym} 1270 1330 0 0 {name=l432 lab=DY3}
C {lv_nmos.sym} 1250 1450 0 0 {name=MDY3NB w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1450 0 0 {name=l433 lab=TM3}
C {lab_pin.sym} 1270 1450 0 0 {name=l434 lab=VSS}
C {lab_pin.sym} 1270 1420 0 0 {name=l435 lab=DY3}
C {lab_pin.sym} 1270 1480 0 0 {name=l436 lab=VSS}
T {matched to MXN} 340 -350 0 0 0.15 0.15 {}
T {matched to MXP} 340 -500 0 0 0.15 0.15 {}
T {as MRXO} 740 -500 0 0 0.15 0.15 {}
T {resets X, as MRXO} -660 -300 0 0 0.15 0.15 {}
T {resets Y, as MRXO} 740 -300 0 0 0.15 0.15 {}
T {one unit capacitor, as MCX0} -1460 -300 0 0 0.15 0.15 {}
T {as MOFFXC} -1060 -300 0 0 0.15 0.15 {}
T {unit, as MSX0} -1260 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -1260 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -1060 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -1060 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -860 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -860 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -660 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -660 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -460 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -460 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -260 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -260 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -60 250 0 0 0.15 0.15 {}
T {unit, as MCX0} -60 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 140 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 140 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 340 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 340 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 540 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 540 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 740 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 740 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 940 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 940 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 1140 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 1140 400 0 0 0.15 0.15 {}
T {unit, as MSX0} 1340 250 0 0 0.15 0.15 {}
T {unit, as MCX0} 1340 400 0 0 0.15 0.15 {}
T {unit, as MSX0} -1460 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -1460 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -1260 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -1260 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -1060 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -1060 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -860 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -860 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -660 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -660 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -460 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -460 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -260 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -260 750 0 0 0.15 0.15 {}
T {unit, as MSX0} -60 600 0 0 0.15 0.15 {}
T {unit, as MCX0} -60 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 140 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 140 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 340 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 340 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 540 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 540 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 740 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 740 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 940 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 940 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 1140 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 1140 750 0 0 0.15 0.15 {}
T {unit, as MSX0} 1340 600 0 0 0.15 0.15 {}
T {unit, as MCX0} 1340 750 0 0 0.15 0.15 {}
T {static sign inverter, small} -1460 1100 0 0 0.15 0.15 {}
T {static sign inverter, small} -1460 1250 0 0 0.15 0.15 {}
T {static decode, small} -1160 1100 0 0 0.15 0.15 {}
T {static decode, small} -1010 1100 0 0 0.15 0.15 {}
T {static decode, small} -1160 1250 0 0 0.15 0.15 {}
T {static decode, small} -1160 1400 0 0 0.15 0.15 {}
T {static decode, small} -810 1100 0 0 0.15 0.15 {}
T {static decode, small} -660 1100 0 0 0.15 0.15 {}
T {static decode, small} -810 1250 0 0 0.15 0.15 {}
T {static decode, small} -810 1400 0 0 0.15 0.15 {}
T {static decode, small} -460 1100 0 0 0.15 0.15 {}
T {static decode, small} -310 1100 0 0 0.15 0.15 {}
T {static decode, small} -460 1250 0 0 0.15 0.15 {}
T {static decode, small} -460 1400 0 0 0.15 0.15 {}
T {static decode, small} -110 1100 0 0 0.15 0.15 {}
T {static decode, small} 40 1100 0 0 0.15 0.15 {}
T {static decode, small} -110 1250 0 0 0.15 0.15 {}
T {static decode, small} -110 1400 0 0 0.15 0.15 {}
T {static decode, small} 240 1100 0 0 0.15 0.15 {}
T {static decode, small} 390 1100 0 0 0.15 0.15 {}
T {static decode, small} 240 1250 0 0 0.15 0.15 {}
T {static decode, small} 240 1400 0 0 0.15 0.15 {}
T {static decode, small} 590 1100 0 0 0.15 0.15 {}
T {static decode, small} 740 1100 0 0 0.15 0.15 {}
T {static decode, small} 590 1250 0 0 0.15 0.15 {}
T {static decode, small} 590 1400 0 0 0.15 0.15 {}
T {static decode, small} 940 1100 0 0 0.15 0.15 {}
T {static decode, small} 1090 1100 0 0 0.15 0.15 {}
T {static decode, small} 940 1250 0 0 0.15 0.15 {}
T {static decode, small} 940 1400 0 0 0.15 0.15 {}
T {static decode, small} 1290 1100 0 0 0.15 0.15 {}
T {static decode, small} 1440 1100 0 0 0.15 0.15 {}
T {static decode, small} 1290 1250 0 0 0.15 0.15 {}
T {static decode, small} 1290 1400 0 0 0.15 0.15 {}
C {lv_nmos.sym} -700 -100 0 0 {name=MFX w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -100 0 0 {name=l437 lab=X}
C {lab_pin.sym} -680 -100 0 0 {name=l438 lab=VSS}
C {lab_pin.sym} -680 -130 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} -680 -70 0 0 {name=l440 lab=VSS}
T {fixed load on X: sets the first-phase time, so one unit moves the decision by one trim step} -650 -120 0 0 0.2 0.2 {}
C {lv_nmos.sym} 700 -100 0 0 {name=MFY w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l441 lab=Y}
C {lab_pin.sym} 720 -100 0 0 {name=l442 lab=VSS}
C {lab_pin.sym} 720 -130 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} 720 -70 0 0 {name=l444 lab=VSS}
T {matched to MFX} 750 -120 0 0 0.2 0.2 {}
T {Output buffers, SR latch and Q driver} 1200 -520 0 0 0.3 0.3 {}
C {lv_pmos.sym} 1200 -400 0 0 {name=MBMP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l445 lab=OUTM}
C {lab_pin.sym} 1220 -400 0 0 {name=l446 lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l447 lab=OMB}
C {lab_pin.sym} 1220 -430 0 0 {name=l448 lab=VDD}
T {buffers OUTM, so its load never depends on the stored Q} 1250 -420 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1200 -250 0 0 {name=MBMN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -250 0 0 {name=l449 lab=OUTM}
C {lab_pin.sym} 1220 -250 0 0 {name=l450 lab=VSS}
C {lab_pin.sym} 1220 -280 0 0 {name=l451 lab=OMB}
C {lab_pin.sym} 1220 -220 0 0 {name=l452 lab=VSS}
T {small, light load on OUTM} 1250 -270 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1500 -400 0 0 {name=MBPP w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l453 lab=OUTP}
C {lab_pin.sym} 1520 -400 0 0 {name=l454 lab=VDD}
C {lab_pin.sym} 1520 -370 0 0 {name=l455 lab=OPB}
C {lab_pin.sym} 1520 -430 0 0 {name=l456 lab=VDD}
T {matched to MBMP} 1550 -420 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1500 -250 0 0 {name=MBPN w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l457 lab=OUTP}
C {lab_pin.sym} 1520 -250 0 0 {name=l458 lab=VSS}
C {lab_pin.sym} 1520 -280 0 0 {name=l459 lab=OPB}
C {lab_pin.sym} 1520 -220 0 0 {name=l460 lab=VSS}
T {matched to MBMN} 1550 -270 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1200 0 0 0 {name=MLAP1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l461 lab=OMB}
C {lab_pin.sym} 1220 0 0 0 {name=l462 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l463 lab=LA}
C {lab_pin.sym} 1220 -30 0 0 {name=l464 lab=VDD}
T {NOR latch holds Q while SAE is low, series PMOS doubled} 1250 -20 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1200 150 0 0 {name=MLAP2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l465 lab=QI}
C {lab_pin.sym} 1220 150 0 0 {name=l466 lab=VDD}
C {lab_pin.sym} 1220 180 0 0 {name=l467 lab=QBI}
C {lab_pin.sym} 1220 120 0 0 {name=l468 lab=LA}
T {as MLAP1} 1250 130 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1200 300 0 0 {name=MLAN1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l469 lab=OMB}
C {lab_pin.sym} 1220 300 0 0 {name=l470 lab=VSS}
C {lab_pin.sym} 1220 270 0 0 {name=l471 lab=QBI}
C {lab_pin.sym} 1220 330 0 0 {name=l472 lab=VSS}
T {small, sets QBI low on a decision} 1250 280 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1500 300 0 0 {name=MLAN2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l473 lab=QI}
C {lab_pin.sym} 1520 300 0 0 {name=l474 lab=VSS}
C {lab_pin.sym} 1520 270 0 0 {name=l475 lab=QBI}
C {lab_pin.sym} 1520 330 0 0 {name=l476 lab=VSS}
T {as MLAN1} 1550 280 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 0 0 0 {name=MLBP1 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l477 lab=OPB}
C {lab_pin.sym} 1820 0 0 0 {name=l478 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l479 lab=LB}
C {lab_pin.sym} 1820 -30 0 0 {name=l480 lab=VDD}
T {as MLAP1} 1850 -20 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1800 150 0 0 {name=MLBP2 w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l481 lab=QBI}
C {lab_pin.sym} 1820 150 0 0 {name=l482 lab=VDD}
C {lab_pin.sym} 1820 180 0 0 {name=l483 lab=QI}
C {lab_pin.sym} 1820 120 0 0 {name=l484 lab=LB}
T {as MLAP1} 1850 130 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1800 300 0 0 {name=MLBN1 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l485 lab=OPB}
C {lab_pin.sym} 1820 300 0 0 {name=l486 lab=VSS}
C {lab_pin.sym} 1820 270 0 0 {name=l487 lab=QI}
C {lab_pin.sym} 1820 330 0 0 {name=l488 lab=VSS}
T {as MLAN1} 1850 280 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2100 300 0 0 {name=MLBN2 w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l489 lab=QBI}
C {lab_pin.sym} 2120 300 0 0 {name=l490 lab=VSS}
C {lab_pin.sym} 2120 270 0 0 {name=l491 lab=QI}
C {lab_pin.sym} 2120 330 0 0 {name=l492 lab=VSS}
T {as MLAN1} 2150 280 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2200 -400 0 0 {name=MQP w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=l493 lab=QBI}
C {lab_pin.sym} 2220 -400 0 0 {name=l494 lab=VDD}
C {lab_pin.sym} 2220 -370 0 0 {name=l495 lab=Q}
C {lab_pin.sym} 2220 -430 0 0 {name=l496 lab=VDD}
T {Q driver for a flip-flop input and 20 fF} 2250 -420 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2200 -250 0 0 {name=MQN w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 0 {name=l497 lab=QBI}
C {lab_pin.sym} 2220 -250 0 0 {name=l498 lab=VSS}
C {lab_pin.sym} 2220 -280 0 0 {name=l499 lab=Q}
C {lab_pin.sym} 2220 -220 0 0 {name=l500 lab=VSS}
T {half of MQP, the NMOS is stronger} 2250 -270 0 0 0.2 0.2 {}
