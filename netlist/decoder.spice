* Row decoder

.subckt decoder AR1 AR2 AR3 AR4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* Complement the address
xinv_a1 AR1 AR1_N VDD VSS inv
xinv_a2 AR2 AR2_N VDD VSS inv
xinv_a3 AR3 AR3_N VDD VSS inv
xinv_a4 AR4 AR4_N VDD VSS inv

* Predecode A[2:1] into PL0..PL3
xnand_pl0 AR1_N AR2_N PL0_N VDD VSS nand2
xdrv_pl0_0 PL0_N PL0 VDD VSS inv
xdrv_pl0_1 PL0_N PL0 VDD VSS inv
xdrv_pl0_2 PL0_N PL0 VDD VSS inv
xnand_pl1 AR1 AR2_N PL1_N VDD VSS nand2
xdrv_pl1_0 PL1_N PL1 VDD VSS inv
xdrv_pl1_1 PL1_N PL1 VDD VSS inv
xdrv_pl1_2 PL1_N PL1 VDD VSS inv
xnand_pl2 AR1_N AR2 PL2_N VDD VSS nand2
xdrv_pl2_0 PL2_N PL2 VDD VSS inv
xdrv_pl2_1 PL2_N PL2 VDD VSS inv
xdrv_pl2_2 PL2_N PL2 VDD VSS inv
xnand_pl3 AR1 AR2 PL3_N VDD VSS nand2
xdrv_pl3_0 PL3_N PL3 VDD VSS inv
xdrv_pl3_1 PL3_N PL3 VDD VSS inv
xdrv_pl3_2 PL3_N PL3 VDD VSS inv

* Predecode A[4:3] into PH0..PH3
xnand_ph0 AR3_N AR4_N PH0_N VDD VSS nand2
xdrv_ph0_0 PH0_N PH0 VDD VSS inv
xdrv_ph0_1 PH0_N PH0 VDD VSS inv
xdrv_ph0_2 PH0_N PH0 VDD VSS inv
xnand_ph1 AR3 AR4_N PH1_N VDD VSS nand2
xdrv_ph1_0 PH1_N PH1 VDD VSS inv
xdrv_ph1_1 PH1_N PH1 VDD VSS inv
xdrv_ph1_2 PH1_N PH1 VDD VSS inv
xnand_ph2 AR3_N AR4 PH2_N VDD VSS nand2
xdrv_ph2_0 PH2_N PH2 VDD VSS inv
xdrv_ph2_1 PH2_N PH2 VDD VSS inv
xdrv_ph2_2 PH2_N PH2 VDD VSS inv
xnand_ph3 AR3 AR4 PH3_N VDD VSS nand2
xdrv_ph3_0 PH3_N PH3 VDD VSS inv
xdrv_ph3_1 PH3_N PH3 VDD VSS inv
xdrv_ph3_2 PH3_N PH3 VDD VSS inv

* Decode rows, WLEN on the top input
xrow0 WLEN PL0 PH0 WL0_N VDD VSS nand3
xwl0 WL0_N WL0 VDD VSS wl_driver
xrow1 WLEN PL1 PH0 WL1_N VDD VSS nand3
xwl1 WL1_N WL1 VDD VSS wl_driver
xrow2 WLEN PL2 PH0 WL2_N VDD VSS nand3
xwl2 WL2_N WL2 VDD VSS wl_driver
xrow3 WLEN PL3 PH0 WL3_N VDD VSS nand3
xwl3 WL3_N WL3 VDD VSS wl_driver
xrow4 WLEN PL0 PH1 WL4_N VDD VSS nand3
xwl4 WL4_N WL4 VDD VSS wl_driver
xrow5 WLEN PL1 PH1 WL5_N VDD VSS nand3
xwl5 WL5_N WL5 VDD VSS wl_driver
xrow6 WLEN PL2 PH1 WL6_N VDD VSS nand3
xwl6 WL6_N WL6 VDD VSS wl_driver
xrow7 WLEN PL3 PH1 WL7_N VDD VSS nand3
xwl7 WL7_N WL7 VDD VSS wl_driver
xrow8 WLEN PL0 PH2 WL8_N VDD VSS nand3
xwl8 WL8_N WL8 VDD VSS wl_driver
xrow9 WLEN PL1 PH2 WL9_N VDD VSS nand3
xwl9 WL9_N WL9 VDD VSS wl_driver
xrow10 WLEN PL2 PH2 WL10_N VDD VSS nand3
xwl10 WL10_N WL10 VDD VSS wl_driver
xrow11 WLEN PL3 PH2 WL11_N VDD VSS nand3
xwl11 WL11_N WL11 VDD VSS wl_driver
xrow12 WLEN PL0 PH3 WL12_N VDD VSS nand3
xwl12 WL12_N WL12 VDD VSS wl_driver
xrow13 WLEN PL1 PH3 WL13_N VDD VSS nand3
xwl13 WL13_N WL13 VDD VSS wl_driver
xrow14 WLEN PL2 PH3 WL14_N VDD VSS nand3
xwl14 WL14_N WL14 VDD VSS wl_driver
xrow15 WLEN PL3 PH3 WL15_N VDD VSS nand3
xwl15 WL15_N WL15 VDD VSS wl_driver

* Estimate wire loads
* Each predecode line and WLEN runs the 16-row height of the array (about 48 um) at 0.2 fF/um.
cw_pl0 PL0 VSS 10f
cw_pl1 PL1 VSS 10f
cw_pl2 PL2 VSS 10f
cw_pl3 PL3 VSS 10f
cw_ph0 PH0 VSS 10f
cw_ph1 PH1 VSS 10f
cw_ph2 PH2 VSS 10f
cw_ph3 PH3 VSS 10f
cw_wlen WLEN VSS 10f
cw_ar1 AR1 VSS 3f
cw_ar2 AR2 VSS 3f
cw_ar3 AR3 VSS 3f
cw_ar4 AR4 VSS 3f

.ends decoder
