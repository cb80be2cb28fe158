* Column periphery of one bit

* Bitlines 2b and 2b+1 of the array belong to bit b. A0 = 0 selects the first
* pair (RSEL0_N, WSEL0), A0 = 1 the second.
.subckt column BL0 BLB0 BL1 BLB1 SAIN SAINB D PRE_N EQ_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD VSS

* precharge and equalise
Xpre0 BL0 BLB0 PRE_N EQ_N VDD precharge
Xpre1 BL1 BLB1 PRE_N EQ_N VDD precharge

* Restore the amplifier inputs as well. The read mux is off while the clock is
* low, and inputs left low by the last read would share charge with the next
* bitline pair.
Xpres SAIN SAINB PRE_N EQ_N VDD precharge

* 2:1 mux
Xmux BL0 BLB0 BL1 BLB1 SAIN SAINB WBL WBLB RSEL0_N RSEL1_N WSEL0 WSEL1 VDD VSS column_mux

* write driver
Xdrv D WEN WBL WBLB VDD VSS write_driver

* Metal2 stubs from the mux to the driver and to the amplifier (6 um each)
Cwbl WBL VSS 1.2f
Cwblb WBLB VSS 1.2f
Csain SAIN VSS 1.2f
Csainb SAINB VSS 1.2f
.ends column
