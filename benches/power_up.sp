Power-up state of the core

.include $ROOT/netlist/arnica_core.spice
.include $ROOT/netlist/control.spice
.include $ROOT/netlist/decoder.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply the core apart from the bench
vcore VDDC 0 {vdd}
vbench VDDB 0 {vdd}

* Hold the inputs as the macro testbench starts them: clock, address, data
* and WE low, CAL high and READY low (reset asserted), every trim line low.
vlow low_src 0 0
rlow low_src low_in 1k
xdrv_low LOW low_in VDDB 0 sg13g2_buf_8
vhigh high_src 0 {vdd}
rhigh high_src high_in 1k
xdrv_high HIGH high_in VDDB 0 sg13g2_buf_2

xcore LOW HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDC 0 VDDC VDDC VDDC VDDC VDDC arnica_core

* Load each Q with 20 fF
cload0 Q0 0 20f
cload1 Q1 0 20f
cload2 Q2 0 20f
cload3 Q3 0 20f
cload4 Q4 0 20f
cload5 Q5 0 20f
cload6 Q6 0 20f
cload7 Q7 0 20f

.option klu gmin=1e-11

.control
* Solve the initial point with the power-up conditions, as the macro testbench does
save all
tran 1p 1p
set wr_singlescale
set wr_vecnames
wrdata power_up.txt all
.endc

.end
