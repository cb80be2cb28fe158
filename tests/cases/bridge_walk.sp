Bridge walk of the controller's d_cosim wrapper

* The walk library moves a single 1 across TRIM0..TRIM39, CAL and READY,
* one output a falling clock edge, through the same netlist as the controller.
.include build/netlist/calibration_walk.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 14n 0 14.05n {vdd})
rrst rst_src rst_n 200

xcal clk rst_n 0 0 0 0 0 0 0 0
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ cal ready vdd 0 calibration

.control
save clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 cal ready
tran 20p 480n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata bridge_walk.txt clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 cal ready
.endc
.end
