Timing of the control block and row decoder

.include $ROOT/netlist/control.spice
.include $ROOT/netlist/decoder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply the blocks apart from the drivers
vcore vddc 0 {vdd}
vbench vddb 0 {vdd}

* Drive the clock, 100 MHz, first rise at 5 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk_in 1k
xdrv_clk clk clk_in vddb 0 sg13g2_buf_8

* Drive the inputs, which change at CLK fall
* cycle 1 read row 5 A0=1, 2 read row 10 A0=0, 3 write row 3 A0=1,
* 4 calibration with WE held high, 5 read row 15 A0=1
va0 a0_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
ra0 a0_src a0_in 1k
xdrv_a0 a0 a0_in vddb 0 sg13g2_buf_2
va1 a1_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
ra1 a1_src a1_in 1k
xdrv_a1 a1 a1_in vddb 0 sg13g2_buf_2
va2 a2_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
ra2 a2_src a2_in 1k
xdrv_a2 a2 a2_in vddb 0 sg13g2_buf_2
va3 a3_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
ra3 a3_src a3_in 1k
xdrv_a3 a3 a3_in vddb 0 sg13g2_buf_2
va4 a4_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
ra4 a4_src a4_in 1k
xdrv_a4 a4 a4_in vddb 0 sg13g2_buf_2
vd0 d0_src 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
rd0 d0_src d0_in 1k
xdrv_d0 d0 d0_in vddb 0 sg13g2_buf_2
vd1 d1_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
rd1 d1_src d1_in 1k
xdrv_d1 d1 d1_in vddb 0 sg13g2_buf_2
vd2 d2_src 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
rd2 d2_src d2_in 1k
xdrv_d2 d2 d2_in vddb 0 sg13g2_buf_2
vd3 d3_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
rd3 d3_src d3_in 1k
xdrv_d3 d3 d3_in vddb 0 sg13g2_buf_2
vd4 d4_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
rd4 d4_src d4_in 1k
xdrv_d4 d4 d4_in vddb 0 sg13g2_buf_2
vd5 d5_src 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
rd5 d5_src d5_in 1k
xdrv_d5 d5 d5_in vddb 0 sg13g2_buf_2
vd6 d6_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
rd6 d6_src d6_in 1k
xdrv_d6 d6 d6_in vddb 0 sg13g2_buf_2
vd7 d7_src 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
rd7 d7_src d7_in 1k
xdrv_d7 d7 d7_in vddb 0 sg13g2_buf_2
vwe we_src 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
rwe we_src we_in 1k
xdrv_we we we_in vddb 0 sg13g2_buf_2
vcal cal_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
rcal cal_src cal_in 1k
xdrv_cal cal cal_in vddb 0 sg13g2_buf_2

* Blocks under test
xcontrol clk cal we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 ar1 ar2 ar3 ar4
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 pre_n eq_n wlen sae rsel0_n rsel1_n wsel0 wsel1 wen
+ vddc 0 vddc control
xdecoder ar1 ar2 ar3 ar4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddc 0 decoder

* Load each wordline like 16 cells
* Half the access gates see a 0 node and form a channel, half see VDD on both ends.
xacc0_0 0 wl0 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_0 vddc wl0 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl0 wl0 0 10f
xacc0_1 0 wl1 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_1 vddc wl1 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl1 wl1 0 10f
xacc0_2 0 wl2 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_2 vddc wl2 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl2 wl2 0 10f
xacc0_3 0 wl3 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_3 vddc wl3 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl3 wl3 0 10f
xacc0_4 0 wl4 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_4 vddc wl4 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl4 wl4 0 10f
xacc0_5 0 wl5 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_5 vddc wl5 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl5 wl5 0 10f
xacc0_6 0 wl6 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_6 vddc wl6 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl6 wl6 0 10f
xacc0_7 0 wl7 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_7 vddc wl7 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl7 wl7 0 10f
xacc0_8 0 wl8 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_8 vddc wl8 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl8 wl8 0 10f
xacc0_9 0 wl9 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_9 vddc wl9 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl9 wl9 0 10f
xacc0_10 0 wl10 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_10 vddc wl10 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl10 wl10 0 10f
xacc0_11 0 wl11 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_11 vddc wl11 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl11 wl11 0 10f
xacc0_12 0 wl12 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_12 vddc wl12 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl12 wl12 0 10f
xacc0_13 0 wl13 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_13 vddc wl13 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl13 wl13 0 10f
xacc0_14 0 wl14 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_14 vddc wl14 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl14 wl14 0 10f
xacc0_15 0 wl15 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
xacc1_15 vddc wl15 vddc 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 as=0.832p ad=0.832p ps=14.72u pd=14.72u
cwl15 wl15 0 10f

* Load the column controls
xload_pre vddc pre_n vddc vddc sg13_lv_pmos w=32u l=0.13u ng=1 as=10.9p ad=10.9p ps=65u pd=65u
xload_eq vddc eq_n vddc vddc sg13_lv_pmos w=8u l=0.13u ng=1 as=2.7p ad=2.7p ps=17u pd=17u
xload_rsel0 vddc rsel0_n vddc vddc sg13_lv_pmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u
xload_rsel1 vddc rsel1_n vddc vddc sg13_lv_pmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u
xload_wsel0 0 wsel0 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u
xload_wsel1 0 wsel1 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u
xload_wen 0 wen 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u

* Load SAE like eight amplifiers, a 2 um tail and four 0.5 um reset devices each
xload_sae_tail 0 sae 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u
xload_sae_reset vddc sae vddc vddc sg13_lv_pmos w=16u l=0.13u ng=1 as=5.4p ad=5.4p ps=33u pd=33u

* Load the data outputs with a write driver input each
xload_dr0 0 dr0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr1 0 dr1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr2 0 dr2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr3 0 dr3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr4 0 dr4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr5 0 dr5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr6 0 dr6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_dr7 0 dr7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save vddc clk sae wlen pre_n eq_n wen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ xdecoder.pl1 xdecoder.pl2 xdecoder.ph1 xdecoder.ph2
tran 5p 52n 0 0.2n
meas tran supply avg v(vddc) from=1n to=2n
let half = supply/2

echo measuring the read of row 10 (cycle 2)
meas tran t_clk when v(clk)=half rise=1 td=14n
meas tran t_wl when v(wl10)=half rise=1 td=14n
meas tran t_sae when v(sae)=half rise=1 td=14n
meas tran t_pre when v(pre_n)=half rise=1 td=14n
meas tran t_wlen when v(wlen)=half rise=1 td=14n
meas tran t_pl1 when v(xdecoder.pl1)=half fall=1 td=14n
meas tran t_ph1 when v(xdecoder.ph1)=half fall=1 td=14n
meas tran t_pl2 when v(xdecoder.pl2)=half rise=1 td=14n
meas tran t_ph2 when v(xdecoder.ph2)=half rise=1 td=14n
meas tran t_clk_fall when v(clk)=half fall=1 td=15n
meas tran t_wl_fall when v(wl10)=half fall=1 td=15n
meas tran t_pre_fall when v(pre_n)=half fall=1 td=19n
let clk_to_wl_ns = (t_wl - t_clk)*1e9
let wl_to_sae_ns = (t_sae - t_wl)*1e9
let clk_to_sae_ns = (t_sae - t_clk)*1e9
let pre_off_to_wl_ns = (t_wl - t_pre)*1e9
let t_pl = (t_pl1 gt t_pl2)*t_pl1 + (t_pl1 le t_pl2)*t_pl2
let t_ph = (t_ph1 gt t_ph2)*t_ph1 + (t_ph1 le t_ph2)*t_ph2
let t_address = (t_pl gt t_ph)*t_pl + (t_pl le t_ph)*t_ph
let address_margin_ns = (t_wlen - t_address)*1e9
let wl_off_to_pre_ns = (t_pre_fall - t_wl_fall)*1e9
print clk_to_wl_ns wl_to_sae_ns clk_to_sae_ns pre_off_to_wl_ns address_margin_ns wl_off_to_pre_ns

echo measuring the wordline pulses of the read (cycle 2) and the write (cycle 3)
* A read wordline must end after SAE and well before CLK falls, a write wordline must
* stay for the 4 ns that the write testbench gives its cells.
meas tran t_wwl when v(wl3)=half rise=1 td=25n
meas tran t_wwl_fall when v(wl3)=half fall=1 td=25n
let wl_read_pulse_ns = (t_wl_fall - t_wl)*1e9
let wl_end_after_sae_ns = (t_wl_fall - t_sae)*1e9
let wl_write_pulse_ns = (t_wwl_fall - t_wwl)*1e9
print wl_read_pulse_ns wl_end_after_sae_ns wl_write_pulse_ns

echo checking that exactly one wordline rises in each access cycle
let wl_sum = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)
let rest10 = wl_sum - v(wl10)
let rest3 = wl_sum - v(wl3)
let rest15 = wl_sum - v(wl15)
meas tran read_sum_peak max wl_sum from=15n to=25n
meas tran read_others_peak max rest10 from=15n to=25n
meas tran write_others_peak max rest3 from=25n to=35n
meas tran write_wl_peak max v(wl3) from=25n to=35n
meas tran last_others_peak max rest15 from=45n to=52n
meas tran last_wl_peak max v(wl15) from=45n to=52n

echo checking the write cycle (cycle 3)
meas tran write_sae_peak max v(sae) from=25n to=35n
meas tran write_wen_peak max v(wen) from=25n to=35n

echo checking the calibration cycle (cycle 4)
meas tran cal_wl_peak max wl_sum from=35n to=45n
meas tran cal_sae_peak max v(sae) from=35n to=45n
meas tran cal_eq_peak max v(eq_n) from=36n to=45n
meas tran cal_wen_peak max v(wen) from=35n to=45n

let low = 0.1*supply
let high = 0.9*supply
let read_ok = (read_sum_peak gt high) & (read_others_peak lt low)
let write_ok = (write_wl_peak gt high) & (write_others_peak lt low) & (write_sae_peak lt low) & (write_wen_peak gt high)
let cal_ok = (cal_wl_peak lt low) & (cal_sae_peak gt high) & (cal_eq_peak gt high) & (cal_wen_peak lt low)
let last_ok = (last_wl_peak gt high) & (last_others_peak lt low)
let order_ok = (pre_off_to_wl_ns gt 0) & (address_margin_ns gt 0) & (wl_off_to_pre_ns gt 0)
let pulse_ok = (wl_end_after_sae_ns gt 0) & (wl_read_pulse_ns lt 1) & (wl_write_pulse_ns gt 4)
let checks_failed = 6 - read_ok - write_ok - cal_ok - last_ok - order_ok - pulse_ok
let write_sae_peak_mv = write_sae_peak*1e3
let cal_wl_peak_mv = cal_wl_peak*1e3
let others_peak_mv = (read_others_peak + write_others_peak + last_others_peak)*1e3
print write_sae_peak_mv cal_wl_peak_mv others_peak_mv
print read_ok write_ok cal_ok last_ok order_ok pulse_ok checks_failed
.endc

.end
