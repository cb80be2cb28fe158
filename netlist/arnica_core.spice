* arnica_core: array, periphery, timing and sense row

* Each block has a supply pin of its own, all tied to VDD in the macro, so that a
* testbench can read each block's share of the current. VDD feeds the control block.

.subckt arnica_core CLK CAL READY WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23
+ TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 Q0 Q1 Q2 Q3
+ Q4 Q5 Q6 Q7 VDD VSS VDD_REG VDD_DECODER VDD_ARRAY VDD_COLUMN VDD_SENSE

* registers, clocking and column select
xcontrol CLK CAL WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7
+ PRE_N EQ_N WLEN SAE RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD VSS VDD_REG control

* row decoder and wordline drivers
xdecoder AR1 AR2 AR3 AR4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_DECODER VSS decoder

* cell array
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_ARRAY VSS array

* column periphery, one per bit: columns 2k and 2k+1
xcolumn0 BL0 BLB0 BL1 BLB1 SAIN0 SAINB0 DR0 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn1 BL2 BLB2 BL3 BLB3 SAIN1 SAINB1 DR1 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn2 BL4 BLB4 BL5 BLB5 SAIN2 SAINB2 DR2 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn3 BL6 BLB6 BL7 BLB7 SAIN3 SAINB3 DR3 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn4 BL8 BLB8 BL9 BLB9 SAIN4 SAINB4 DR4 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn5 BL10 BLB10 BL11 BLB11 SAIN5 SAINB5 DR5 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn6 BL12 BLB12 BL13 BLB13 SAIN6 SAINB6 DR6 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column
xcolumn7 BL14 BLB14 BL15 BLB15 SAIN7 SAINB7 DR7 PRE_N EQ_N
+ RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD_COLUMN VSS column

* buffer READY into the sense row
xth_0 READY READY_N VDD VSS inv
xth_1 READY_N TH VDD VSS inv

* sense row
xsense SAIN0 SAINB0 SAIN1 SAINB1 SAIN2 SAINB2 SAIN3 SAINB3 SAIN4 SAINB4 SAIN5 SAINB5 SAIN6 SAINB6 SAIN7 SAINB7 SAE TH
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD_SENSE VSS sense_row

* mux to amplifier wires, 10 um of Metal2 each
csain0 SAIN0 VSS 2f
csainb0 SAINB0 VSS 2f
csain1 SAIN1 VSS 2f
csainb1 SAINB1 VSS 2f
csain2 SAIN2 VSS 2f
csainb2 SAINB2 VSS 2f
csain3 SAIN3 VSS 2f
csainb3 SAINB3 VSS 2f
csain4 SAIN4 VSS 2f
csainb4 SAINB4 VSS 2f
csain5 SAIN5 VSS 2f
csainb5 SAINB5 VSS 2f
csain6 SAIN6 VSS 2f
csainb6 SAINB6 VSS 2f
csain7 SAIN7 VSS 2f
csainb7 SAINB7 VSS 2f

.ends arnica_core
