* Cycle control and input registers

.subckt control CLK CAL WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 AR1 AR2 AR3 AR4 DR0 DR1 DR2
+ DR3 DR4 DR5 DR6 DR7 PRE_N EQ_N WLEN SAE RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD VSS VDD_REG

* Buffer the clock
xclk_n_0 CLK CLK_N VDD VSS inv
xclk_n_1 CLK CLK_N VDD VSS inv
xclkb_0 CLK_N CLKB VDD VSS inv
xclkb_1 CLK_N CLKB VDD VSS inv
xclkb_2 CLK_N CLKB VDD VSS inv
xclkb_3 CLK_N CLKB VDD VSS inv
xclkb_4 CLK_N CLKB VDD VSS inv
xclkb_5 CLK_N CLKB VDD VSS inv
xclkb_6 CLK_N CLKB VDD VSS inv
xclkb_7 CLK_N CLKB VDD VSS inv

* Register the inputs
* The registers have a supply pin of their own, so that a testbench can read their share.
xreg_a0 A0 CLKB A0R A0R_N VDD_REG VSS dff
xreg_a1 A1 CLKB AR1 AR1_QN VDD_REG VSS dff
xreg_a2 A2 CLKB AR2 AR2_QN VDD_REG VSS dff
xreg_a3 A3 CLKB AR3 AR3_QN VDD_REG VSS dff
xreg_a4 A4 CLKB AR4 AR4_QN VDD_REG VSS dff
xreg_d0 D0 CLKB DR0 DR0_QN VDD_REG VSS dff
xreg_d1 D1 CLKB DR1 DR1_QN VDD_REG VSS dff
xreg_d2 D2 CLKB DR2 DR2_QN VDD_REG VSS dff
xreg_d3 D3 CLKB DR3 DR3_QN VDD_REG VSS dff
xreg_d4 D4 CLKB DR4 DR4_QN VDD_REG VSS dff
xreg_d5 D5 CLKB DR5 DR5_QN VDD_REG VSS dff
xreg_d6 D6 CLKB DR6 DR6_QN VDD_REG VSS dff
xreg_d7 D7 CLKB DR7 DR7_QN VDD_REG VSS dff
xreg_we WE CLKB WER WER_N VDD_REG VSS dff
xreg_cal CAL CLKB CALR CALR_N VDD_REG VSS dff

* Delay the clock past the registers and the predecoder
* WLEN rises on CLKD, after the address and CALR have settled, so no wordline
* glitches when they change. It falls with CLKB.
xdly1 CLKB CLKD1 VDD VSS inv
xdly2 CLKD1 CLKD2 VDD VSS inv
xdly3 CLKD2 CLKD3 VDD VSS inv
xdly4 CLKD3 CLKD4 VDD VSS inv
xdly5 CLKD4 CLKD5 VDD VSS inv
xdly6 CLKD5 CLKD6 VDD VSS inv
xdly7 CLKD6 CLKD7 VDD VSS inv
xdly8 CLKD7 CLKD VDD VSS inv

* Release precharge at CLK rise, restore it after the wordline falls
xpre_g CLKB CLKD PRE_X VDD VSS nor2
xpre_0 PRE_X PRE_N VDD VSS inv
xpre_1 PRE_X PRE_N VDD VSS inv
xpre_2 PRE_X PRE_N VDD VSS inv
xpre_3 PRE_X PRE_N VDD VSS inv
xpre_4 PRE_X PRE_N VDD VSS inv
xpre_5 PRE_X PRE_N VDD VSS inv

* Release the equaliser with precharge in every cycle
* A calibration cycle must be a read of a zero split, or the search cancels an
* offset that no read sees. The gate stays to keep the read path's delay.
xeq_g PRE_N VDD EQ_X VDD VSS nand2
xeq_0 EQ_X EQ_N VDD VSS inv
xeq_1 EQ_X EQ_N VDD VSS inv
xeq_2 EQ_X EQ_N VDD VSS inv

* End the read wordline at sense enable
* The pulse is timed from the delayed clock, not from WLEN, so it cannot ring.
* Writes keep the wordline for the whole high phase.
xrd_d1 CLKD CLKD_R1 VDD VSS inv
xrd_d2 CLKD_R1 CLKD_R2 VDD VSS inv
xrd_d3 CLKD_R2 CLKD_N VDD VSS inv
xrd_kill CLKD_N WRITE RD_KILL VDD VSS nor2
xrd_en CALR RD_KILL WL_ON VDD VSS nor2

* Enable the wordline, never in calibration
xwlen_g CLKD CLKB WL_ON WLEN_X VDD VSS nand3
xwlen_0 WLEN_X WLEN VDD VSS inv
xwlen_1 WLEN_X WLEN VDD VSS inv
xwlen_2 WLEN_X WLEN VDD VSS inv
xwlen_3 WLEN_X WLEN VDD VSS inv
xwlen_4 WLEN_X WLEN VDD VSS inv
xwlen_5 WLEN_X WLEN VDD VSS inv

* Decode the cycle
* A write needs WE without CAL. Calibration reads column 0.
xwrite_g WER CALR_N WRITE_N VDD VSS nand2
xwrite_i WRITE_N WRITE VDD VSS inv
xcol_g A0R CALR_N COL1_N VDD VSS nand2
xcol_i COL1_N COL1 VDD VSS inv

* Select the read column
xrsel0_g WRITE_N COL1_N RSEL0_X VDD VSS nand2
xrsel0_i RSEL0_X RSEL0_Y VDD VSS inv
xrsel0_0 RSEL0_Y RSEL0_N VDD VSS inv
xrsel0_1 RSEL0_Y RSEL0_N VDD VSS inv
xrsel0_2 RSEL0_Y RSEL0_N VDD VSS inv
xrsel1_g WRITE_N COL1 RSEL1_X VDD VSS nand2
xrsel1_i RSEL1_X RSEL1_Y VDD VSS inv
xrsel1_0 RSEL1_Y RSEL1_N VDD VSS inv
xrsel1_1 RSEL1_Y RSEL1_N VDD VSS inv
xrsel1_2 RSEL1_Y RSEL1_N VDD VSS inv

* Select the write column
xwsel0_g WRITE COL1_N WSEL0_X VDD VSS nand2
xwsel0_0 WSEL0_X WSEL0 VDD VSS inv
xwsel0_1 WSEL0_X WSEL0 VDD VSS inv
xwsel0_2 WSEL0_X WSEL0 VDD VSS inv
xwsel1_g WRITE COL1 WSEL1_X VDD VSS nand2
xwsel1_0 WSEL1_X WSEL1 VDD VSS inv
xwsel1_1 WSEL1_X WSEL1 VDD VSS inv
xwsel1_2 WSEL1_X WSEL1 VDD VSS inv

* Enable the write drivers
* WEN waits six more stages for WRITE, which settles late when CALR rises.
xdlyw1 CLKD CLKW1 VDD VSS inv
xdlyw2 CLKW1 CLKW2 VDD VSS inv
xdlyw3 CLKW2 CLKW3 VDD VSS inv
xdlyw4 CLKW3 CLKW4 VDD VSS inv
xdlyw5 CLKW4 CLKW5 VDD VSS inv
xdlyw6 CLKW5 CLKW VDD VSS inv
xwen_g CLKW CLKB WRITE WEN_X VDD VSS nand3
xwen_0 WEN_X WEN VDD VSS inv
xwen_1 WEN_X WEN VDD VSS inv
xwen_2 WEN_X WEN VDD VSS inv

* Fire the sense amplifiers after the tracking chain
* CLKB on the gate resets the amplifiers at CLK fall without waiting for the chain.
xsae_chain CLKB SAE_D VDD VSS sae_chain
* The gate and driver copy the row nand3 and wordline driver, scaled to the SAE load.
xsae_g0 SAE_D CLKB WRITE_N SAE_X VDD VSS nand3
xsae_g1 SAE_D CLKB WRITE_N SAE_X VDD VSS nand3
xsae_g2 SAE_D CLKB WRITE_N SAE_X VDD VSS nand3
xsae_0 SAE_X SAE VDD VSS inv
xsae_1 SAE_X SAE VDD VSS inv
xsae_2 SAE_X SAE VDD VSS inv
xsae_3 SAE_X SAE VDD VSS inv
xsae_4 SAE_X SAE VDD VSS inv
xsae_5 SAE_X SAE VDD VSS inv
xsae_6 SAE_X SAE VDD VSS inv
xsae_7 SAE_X SAE VDD VSS inv
xsae_8 SAE_X SAE VDD VSS inv

* Estimate wire loads
* Column controls cross 16 columns (48 um) and the clock spans registers and timing.
cw_pre_n PRE_N VSS 10f
cw_eq_n EQ_N VSS 10f
cw_rsel0_n RSEL0_N VSS 10f
cw_rsel1_n RSEL1_N VSS 10f
cw_wsel0 WSEL0 VSS 10f
cw_wsel1 WSEL1 VSS 10f
cw_wen WEN VSS 10f
cw_sae SAE VSS 10f
cw_clkb CLKB VSS 20f
cw_dr0 DR0 VSS 5f
cw_dr1 DR1 VSS 5f
cw_dr2 DR2 VSS 5f
cw_dr3 DR3 VSS 5f
cw_dr4 DR4 VSS 5f
cw_dr5 DR5 VSS 5f
cw_dr6 DR6 VSS 5f
cw_dr7 DR7 VSS 5f

.ends control
