v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lv_pmos.sym} 0 -200 0 0 {name=MPD1 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=d1}
T {0.9 um, as the clock delay inverter ahead of WLEN} -40 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 0 0 0 0 {name=MND1 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} -40 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 250 -200 0 0 {name=MPD2 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -200 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 270 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 270 -230 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 270 -170 0 0 {name=l12 lab=d2}
T {0.9 um, as the clock delay inverter ahead of WLEN} 210 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 250 0 0 0 {name=MND2 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 270 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 270 -30 0 0 {name=l15 lab=d2}
C {lab_pin.sym} 270 30 0 0 {name=l16 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 210 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 500 -200 0 0 {name=MPD3 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 520 -200 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 520 -230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l20 lab=d3}
T {0.9 um, as the clock delay inverter ahead of WLEN} 460 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 500 0 0 0 {name=MND3 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 520 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 520 -30 0 0 {name=l23 lab=d3}
C {lab_pin.sym} 520 30 0 0 {name=l24 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 460 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 750 -200 0 0 {name=MPD4 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -200 0 0 {name=l25 lab=d3}
C {lab_pin.sym} 770 -200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 770 -230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 770 -170 0 0 {name=l28 lab=d4}
T {0.9 um, as the clock delay inverter ahead of WLEN} 710 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 750 0 0 0 {name=MND4 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 770 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 770 -30 0 0 {name=l31 lab=d4}
C {lab_pin.sym} 770 30 0 0 {name=l32 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 710 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 1000 -200 0 0 {name=MPD5 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=d4}
C {lab_pin.sym} 1020 -200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 -230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -170 0 0 {name=l36 lab=d5}
T {0.9 um, as the clock delay inverter ahead of WLEN} 960 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 1000 0 0 0 {name=MND5 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l37 lab=d4}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 lab=d5}
C {lab_pin.sym} 1020 30 0 0 {name=l40 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 960 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 1250 -200 0 0 {name=MPD6 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -200 0 0 {name=l41 lab=d5}
C {lab_pin.sym} 1270 -200 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1270 -230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1270 -170 0 0 {name=l44 lab=d6}
T {0.9 um, as the clock delay inverter ahead of WLEN} 1210 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 1250 0 0 0 {name=MND6 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l45 lab=d5}
C {lab_pin.sym} 1270 0 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1270 -30 0 0 {name=l47 lab=d6}
C {lab_pin.sym} 1270 30 0 0 {name=l48 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 1210 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 1500 -200 0 0 {name=MPD7 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l49 lab=d6}
C {lab_pin.sym} 1520 -200 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 -230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1520 -170 0 0 {name=l52 lab=d7}
T {0.9 um, as the clock delay inverter ahead of WLEN} 1460 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 1500 0 0 0 {name=MND7 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l53 lab=d6}
C {lab_pin.sym} 1520 0 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l55 lab=d7}
C {lab_pin.sym} 1520 30 0 0 {name=l56 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 1460 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 1750 -200 0 0 {name=MPD8 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -200 0 0 {name=l57 lab=d7}
C {lab_pin.sym} 1770 -200 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1770 -230 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1770 -170 0 0 {name=l60 lab=d8}
T {0.9 um, as the clock delay inverter ahead of WLEN} 1710 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 1750 0 0 0 {name=MND8 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 0 0 0 {name=l61 lab=d7}
C {lab_pin.sym} 1770 0 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1770 -30 0 0 {name=l63 lab=d8}
C {lab_pin.sym} 1770 30 0 0 {name=l64 lab=VSS}
T {0.4 um, as the clock delay inverter ahead of WLEN} 1710 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 2000 -200 0 0 {name=MPLD w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l65 lab=d8}
C {lab_pin.sym} 2020 -200 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 -230 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2020 -170 0 0 {name=l68 lab=VDD}
T {PRE nor2 and WEN delay inputs on the delayed clock} 1960 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 2000 0 0 0 {name=MNLD w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l69 lab=d8}
C {lab_pin.sym} 2020 0 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2020 -30 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 30 0 0 {name=l72 lab=VSS}
T {PRE nor2 and WEN delay inputs} 1960 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 2250 -200 0 0 {name=MPG1A w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -200 0 0 {name=l73 lab=d8}
C {lab_pin.sym} 2270 -200 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 2270 -230 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2270 -170 0 0 {name=l76 lab=g1}
T {WLEN gate, 0.9/1.0 nand3 switched on its top input, switching pull-up} 2210 -155 0 0 0.15 0.15 {}
C {lv_pmos.sym} 2250 -400 0 0 {name=MPG1B w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -400 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2270 -400 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 2270 -430 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2270 -370 0 0 {name=l80 lab=g1}
T {held off, adds its drain like the gate} 2210 -355 0 0 0.15 0.15 {}
C {lv_pmos.sym} 2250 -600 0 0 {name=MPG1C w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -600 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2270 -600 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2270 -630 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2270 -570 0 0 {name=l84 lab=g1}
T {held off, adds its drain like the gate} 2210 -555 0 0 0.15 0.15 {}
C {lv_nmos.sym} 2250 0 0 0 {name=MNG1A w=1u l=0.13u ng=1 as=0.26p ad=0.34p ps=0.52u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 0 0 0 {name=l85 lab=d8}
C {lab_pin.sym} 2270 0 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2270 -30 0 0 {name=l87 lab=g1}
C {lab_pin.sym} 2270 30 0 0 {name=l88 lab=g1_s1}
T {WLEN gate, 0.9/1.0 nand3 switched on its top input, top of the 1.0 um stack} 2210 45 0 0 0.15 0.15 {}
C {lv_nmos.sym} 2250 200 0 0 {name=MNG1B w=1u l=0.13u ng=1 as=0.26p ad=0.26p ps=0.52u pd=0.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 200 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2270 200 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2270 170 0 0 {name=l91 lab=g1_s1}
C {lab_pin.sym} 2270 230 0 0 {name=l92 lab=g1_s2}
T {held on, keeps the stack resistance} 2210 245 0 0 0.15 0.15 {}
C {lv_nmos.sym} 2250 400 0 0 {name=MNG1C w=1u l=0.13u ng=1 as=0.34p ad=0.26p ps=2.68u pd=0.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 400 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2270 400 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2270 370 0 0 {name=l95 lab=g1_s2}
C {lab_pin.sym} 2270 430 0 0 {name=l96 lab=VSS}
T {held on, keeps the stack resistance} 2210 445 0 0 0.15 0.15 {}
C {lv_pmos.sym} 2500 -200 0 0 {name=MPW1 w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l97 lab=g1}
C {lab_pin.sym} 2520 -200 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2520 -230 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2520 -170 0 0 {name=l100 lab=w1}
T {5.4 um, WLEN driver, six 0.9/0.4 inverters} 2460 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 2500 0 0 0 {name=MNW1 w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l101 lab=g1}
C {lab_pin.sym} 2520 0 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2520 -30 0 0 {name=l103 lab=w1}
C {lab_pin.sym} 2520 30 0 0 {name=l104 lab=VSS}
T {2.4 um, WLEN driver, six 0.9/0.4 inverters} 2460 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 2750 -200 0 0 {name=MPLW w=13.5u l=0.13u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 -200 0 0 {name=l105 lab=w1}
C {lab_pin.sym} 2770 -200 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2770 -230 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2770 -170 0 0 {name=l108 lab=VDD}
T {15 further decoder nand3 inputs on WLEN, p side} 2710 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 2750 0 0 0 {name=MNLW w=15u l=0.13u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 0 0 0 {name=l109 lab=w1}
C {lab_pin.sym} 2770 0 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2770 -30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2770 30 0 0 {name=l112 lab=VSS}
T {15 further decoder nand3 inputs on WLEN, n side} 2710 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2750 250 0 0 {name=CW1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2750 220 0 0 {name=l113 lab=w1}
C {lab_pin.sym} 2750 280 0 0 {name=l114 lab=VSS}
T {WLEN wire, about 10 fF} 2710 295 0 0 0.15 0.15 {}
C {lv_pmos.sym} 3000 -200 0 0 {name=MPG2A w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l115 lab=w1}
C {lab_pin.sym} 3020 -200 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 3020 -230 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3020 -170 0 0 {name=l118 lab=g2}
T {row nand3, switching pull-up} 2960 -155 0 0 0.15 0.15 {}
C {lv_pmos.sym} 3000 -400 0 0 {name=MPG2B w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 3020 -400 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 3020 -430 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 3020 -370 0 0 {name=l122 lab=g2}
T {held off, adds its drain like the gate} 2960 -355 0 0 0.15 0.15 {}
C {lv_pmos.sym} 3000 -600 0 0 {name=MPG2C w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -600 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 3020 -600 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 3020 -630 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 3020 -570 0 0 {name=l126 lab=g2}
T {held off, adds its drain like the gate} 2960 -555 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3000 0 0 0 {name=MNG2A w=1u l=0.13u ng=1 as=0.26p ad=0.34p ps=0.52u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l127 lab=w1}
C {lab_pin.sym} 3020 0 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 3020 -30 0 0 {name=l129 lab=g2}
C {lab_pin.sym} 3020 30 0 0 {name=l130 lab=g2_s1}
T {row nand3, top of the 1.0 um stack} 2960 45 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3000 200 0 0 {name=MNG2B w=1u l=0.13u ng=1 as=0.26p ad=0.26p ps=0.52u pd=0.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 3020 200 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 3020 170 0 0 {name=l133 lab=g2_s1}
C {lab_pin.sym} 3020 230 0 0 {name=l134 lab=g2_s2}
T {held on, keeps the stack resistance} 2960 245 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3000 400 0 0 {name=MNG2C w=1u l=0.13u ng=1 as=0.34p ad=0.26p ps=2.68u pd=0.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 3020 400 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 3020 370 0 0 {name=l137 lab=g2_s2}
C {lab_pin.sym} 3020 430 0 0 {name=l138 lab=VSS}
T {held on, keeps the stack resistance} 2960 445 0 0 0.15 0.15 {}
C {lv_pmos.sym} 3250 -200 0 0 {name=MPL1 w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3230 -200 0 0 {name=l139 lab=g2}
C {lab_pin.sym} 3270 -200 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 3270 -230 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 3270 -170 0 0 {name=l142 lab=rwl}
T {2.4 um, wordline driver} 3210 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3250 0 0 0 {name=MNL1 w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3230 0 0 0 {name=l143 lab=g2}
C {lab_pin.sym} 3270 0 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 3270 -30 0 0 {name=l145 lab=rwl}
C {lab_pin.sym} 3270 30 0 0 {name=l146 lab=VSS}
T {1.0 um, wordline driver} 3210 45 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3500 -200 0 0 {name=MNLA w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=l147 lab=rwl}
C {lab_pin.sym} 3520 -200 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 3520 -230 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 3520 -170 0 0 {name=l150 lab=VSS}
T {16 access gates on a cell's 0 side} 3460 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3500 0 0 0 {name=MNLB w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l151 lab=rwl}
C {lab_pin.sym} 3520 0 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 3520 -30 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3520 30 0 0 {name=l154 lab=VDD}
T {16 access gates on a cell's 1 side} 3460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3500 250 0 0 {name=CW2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 220 0 0 {name=l155 lab=rwl}
C {lab_pin.sym} 3500 280 0 0 {name=l156 lab=VSS}
T {wordline wire, 48 um, about 10 fF} 3460 295 0 0 0.15 0.15 {}
C {lv_pmos.sym} 3750 -200 0 0 {name=MPS1 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3730 -200 0 0 {name=l157 lab=rwl}
C {lab_pin.sym} 3770 -200 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 3770 -230 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 3770 -170 0 0 {name=l160 lab=s1}
T {0.9 um, split delay stage} 3710 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3750 0 0 0 {name=MNS1 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3730 0 0 0 {name=l161 lab=rwl}
C {lab_pin.sym} 3770 0 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 3770 -30 0 0 {name=l163 lab=s1}
C {lab_pin.sym} 3770 30 0 0 {name=l164 lab=VSS}
T {0.4 um, split delay stage} 3710 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 3875 -200 0 0 {name=MPLS1 w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3855 -200 0 0 {name=l165 lab=s1}
C {lab_pin.sym} 3895 -200 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 3895 -230 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 3895 -170 0 0 {name=l168 lab=VDD}
T {brings the split stage to fanout 4} 3835 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 3875 0 0 0 {name=MNLS1 w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3855 0 0 0 {name=l169 lab=s1}
C {lab_pin.sym} 3895 0 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 3895 -30 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 3895 30 0 0 {name=l172 lab=VSS}
T {brings the split stage to fanout 4} 3835 45 0 0 0.15 0.15 {}
C {lv_pmos.sym} 4000 -200 0 0 {name=MPS2 w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -200 0 0 {name=l173 lab=s1}
C {lab_pin.sym} 4020 -200 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 4020 -230 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 4020 -170 0 0 {name=l176 lab=OUT}
T {0.9 um, split delay stage} 3960 -155 0 0 0.15 0.15 {}
C {lv_nmos.sym} 4000 0 0 0 {name=MNS2 w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l177 lab=s1}
C {lab_pin.sym} 4020 0 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 4020 -30 0 0 {name=l179 lab=OUT}
C {lab_pin.sym} 4020 30 0 0 {name=l180 lab=VSS}
T {0.4 um, split delay stage} 3960 45 0 0 0.15 0.15 {}
T {Generated by cells/make_sae_chain.py: change the script and run it again} 0 -900 0 0 0.25 0.25 {}
T {Each stage copies its counterpart from the clock buffer to the wordline, with the same load, so the split delay after the last tracks the wordline across corners} 0 -800 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
