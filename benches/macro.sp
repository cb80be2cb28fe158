* arnica-sense macro testbench

.include $ROOT/netlist/arnica_core.spice
.include $ROOT/netlist/control.spice
.include $ROOT/netlist/decoder.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/calibration.spice
.include $ROOT/build/netlist/macro_stimulus.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply the core apart from the bench so that its current is measured alone
* Each block's pin has a source of its own, so that its share is measured too. A zero-volt
* source in series with a block's supply doubled the run time, so none is used.
vcore VDDC 0 {vdd}
vcore_registers VDDC_REG 0 {vdd}
vcore_decoder VDDC_DEC 0 {vdd}
vcore_array VDDC_ARRAY 0 {vdd}
vcore_column VDDC_COL 0 {vdd}
vcore_sense VDDC_SENSE 0 {vdd}
vbench VDDB 0 {vdd}

* input drivers: 1 kOhm source impedance into kit buffers
rsrc_clk clk_src clk_in 1k
xdrv_clk CLK clk_in VDDB 0 sg13g2_buf_8
rsrc_rst_n rst_n_src rst_n_in 1k
xdrv_rst_n RST_N rst_n_in VDDB 0 sg13g2_buf_2
rsrc_we we_src we_in 1k
xdrv_we WE we_in VDDB 0 sg13g2_buf_2
rsrc_a0 a0_src a0_in 1k
xdrv_a0 A0 a0_in VDDB 0 sg13g2_buf_2
rsrc_a1 a1_src a1_in 1k
xdrv_a1 A1 a1_in VDDB 0 sg13g2_buf_2
rsrc_a2 a2_src a2_in 1k
xdrv_a2 A2 a2_in VDDB 0 sg13g2_buf_2
rsrc_a3 a3_src a3_in 1k
xdrv_a3 A3 a3_in VDDB 0 sg13g2_buf_2
rsrc_a4 a4_src a4_in 1k
xdrv_a4 A4 a4_in VDDB 0 sg13g2_buf_2
rsrc_d0 d0_src d0_in 1k
xdrv_d0 D0 d0_in VDDB 0 sg13g2_buf_2
rsrc_d1 d1_src d1_in 1k
xdrv_d1 D1 d1_in VDDB 0 sg13g2_buf_2
rsrc_d2 d2_src d2_in 1k
xdrv_d2 D2 d2_in VDDB 0 sg13g2_buf_2
rsrc_d3 d3_src d3_in 1k
xdrv_d3 D3 d3_in VDDB 0 sg13g2_buf_2
rsrc_d4 d4_src d4_in 1k
xdrv_d4 D4 d4_in VDDB 0 sg13g2_buf_2
rsrc_d5 d5_src d5_in 1k
xdrv_d5 D5 d5_in VDDB 0 sg13g2_buf_2
rsrc_d6 d6_src d6_in 1k
xdrv_d6 D6 d6_in VDDB 0 sg13g2_buf_2
rsrc_d7 d7_src d7_in 1k
xdrv_d7 D7 d7_in VDDB 0 sg13g2_buf_2

* calibration controller (d_cosim) and core
xcal CLK RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39
+ CAL READY VDDB 0 calibration
xcore CLK CAL READY WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDC 0 VDDC_REG VDDC_DEC VDDC_ARRAY VDDC_COL VDDC_SENSE arnica_core

* output loads: a system flip-flop and 20 fF on every Q
xload0 load0 CLK Q0 RST_N VDDB 0 sg13g2_dfrbpq_1
cload0 Q0 0 20f
xload1 load1 CLK Q1 RST_N VDDB 0 sg13g2_dfrbpq_1
cload1 Q1 0 20f
xload2 load2 CLK Q2 RST_N VDDB 0 sg13g2_dfrbpq_1
cload2 Q2 0 20f
xload3 load3 CLK Q3 RST_N VDDB 0 sg13g2_dfrbpq_1
cload3 Q3 0 20f
xload4 load4 CLK Q4 RST_N VDDB 0 sg13g2_dfrbpq_1
cload4 Q4 0 20f
xload5 load5 CLK Q5 RST_N VDDB 0 sg13g2_dfrbpq_1
cload5 Q5 0 20f
xload6 load6 CLK Q6 RST_N VDDB 0 sg13g2_dfrbpq_1
cload6 Q6 0 20f
xload7 load7 CLK Q7 RST_N VDDB 0 sg13g2_dfrbpq_1
cload7 Q7 0 20f

* read-current probes: nominal cell, access and pull-down devices 1 sigma slow
* Keep the sizes equal to the bitcell's read stack (access 0.2/0.13, pull-down 0.5/0.13).
* Sigma of threshold is 3.9 mV um over sqrt(W L): 24.2 mV for the access device, 15.3 mV for the pull-down.
* mm_ok=0 keeps the probes out of a mismatch run, so their order stays defined.
vprobe_nominal probe_bl_nominal 0 {vdd}
vshift_a_nominal probe_wl_nominal VDDB 0
vshift_d_nominal probe_g_nominal VDDB 0
xprobe_a_nominal probe_bl_nominal probe_wl_nominal probe_q_nominal 0 sg13_lv_nmos w=0.2u l=0.13u as=0.052p ad=0.052p ps=0.92u pd=0.92u mm_ok=0
xprobe_d_nominal probe_q_nominal probe_g_nominal 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.13p ad=0.13p ps=1.52u pd=1.52u mm_ok=0
vprobe_access probe_bl_access 0 {vdd}
vshift_a_access probe_wl_access VDDB -0.0242
vshift_d_access probe_g_access VDDB 0
xprobe_a_access probe_bl_access probe_wl_access probe_q_access 0 sg13_lv_nmos w=0.2u l=0.13u as=0.052p ad=0.052p ps=0.92u pd=0.92u mm_ok=0
xprobe_d_access probe_q_access probe_g_access 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.13p ad=0.13p ps=1.52u pd=1.52u mm_ok=0
vprobe_pulldown probe_bl_pulldown 0 {vdd}
vshift_a_pulldown probe_wl_pulldown VDDB 0
vshift_d_pulldown probe_g_pulldown VDDB -0.0153
xprobe_a_pulldown probe_bl_pulldown probe_wl_pulldown probe_q_pulldown 0 sg13_lv_nmos w=0.2u l=0.13u as=0.052p ad=0.052p ps=0.92u pd=0.92u mm_ok=0
xprobe_d_pulldown probe_q_pulldown probe_g_pulldown 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.13p ad=0.13p ps=1.52u pd=1.52u mm_ok=0

* Use KLU and the default relative tolerance: the macro's splits are tens of millivolts or more,
* and the sense row's offsets are measured in the sense-row bench at a tighter tolerance.
* Raise gmin to 1e-11 S, because with the default the first sense enable at ss_hot and ff_hot
* stopped on a time step that was too small. Keep Gear although the trapezoidal method takes
* a fifth fewer iterations, because trapezoidal steps ring on the supply current and stopped
* a run with mismatch.
.option reltol=1e-3 klu gmin=1e-11 method=gear

.control
* Keep XSPICE from cutting the truncation tolerance to 1 for the controller's events.
set xtrtol=7
set wr_singlescale
set wr_vecnames

save v(clk) v(rst_n) v(cal) v(ready) v(xcore.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save i(vcore) i(vprobe_nominal) i(vprobe_access) i(vprobe_pulldown)
* each block's own supply
save i(vcore_registers) i(vcore_decoder) i(vcore_array) i(vcore_column) i(vcore_sense)
save v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.bl2) v(xcore.blb2) v(xcore.bl3) v(xcore.blb3) v(xcore.bl4) v(xcore.blb4) v(xcore.bl5) v(xcore.blb5) v(xcore.bl6) v(xcore.blb6) v(xcore.bl7) v(xcore.blb7)
save v(xcore.sain0) v(xcore.sainb0) v(xcore.sain1) v(xcore.sainb1) v(xcore.sain2) v(xcore.sainb2) v(xcore.sain3) v(xcore.sainb3) v(xcore.sain4) v(xcore.sainb4) v(xcore.sain5) v(xcore.sainb5) v(xcore.sain6) v(xcore.sainb6) v(xcore.sain7) v(xcore.sainb7)
save v(xcore.bl8) v(xcore.blb8) v(xcore.bl9) v(xcore.blb9) v(xcore.bl10) v(xcore.blb10) v(xcore.bl11) v(xcore.blb11) v(xcore.bl12) v(xcore.blb12) v(xcore.bl13) v(xcore.blb13) v(xcore.bl14) v(xcore.blb14) v(xcore.bl15) v(xcore.blb15)
* Cap the step at 1 ns: without it every step is the print step.
tran 20p 2150n 0 1n
rusage all
option numdgt=7
wrdata macro.txt v(clk) v(rst_n) v(cal) v(ready) v(xcore.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vcore) i(vprobe_nominal) i(vprobe_access) i(vprobe_pulldown) i(vcore_registers) i(vcore_decoder) i(vcore_array) i(vcore_column) i(vcore_sense) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.bl2) v(xcore.blb2) v(xcore.bl3) v(xcore.blb3) v(xcore.bl4) v(xcore.blb4) v(xcore.bl5) v(xcore.blb5) v(xcore.bl6) v(xcore.blb6) v(xcore.bl7) v(xcore.blb7) v(xcore.bl8) v(xcore.blb8) v(xcore.bl9) v(xcore.blb9) v(xcore.bl10) v(xcore.blb10) v(xcore.bl11) v(xcore.blb11) v(xcore.bl12) v(xcore.blb12) v(xcore.bl13) v(xcore.blb13) v(xcore.bl14) v(xcore.blb14) v(xcore.bl15) v(xcore.blb15) v(xcore.sain0) v(xcore.sainb0) v(xcore.sain1) v(xcore.sainb1) v(xcore.sain2) v(xcore.sainb2) v(xcore.sain3) v(xcore.sainb3) v(xcore.sain4) v(xcore.sainb4) v(xcore.sain5) v(xcore.sainb5) v(xcore.sain6) v(xcore.sainb6) v(xcore.sain7) v(xcore.sainb7)
.endc

.end
