Bitcell write through the column

* Two writes into one cell of column 0: 0 over a stored 1 in the cycle from
* 10 ns, then 1 in the cycle from 20 ns. A second, bench-only cell sits in a copy
* of the column with its access NMOS weakened and its pull-up PMOS strengthened
* by 3 sigma of threshold mismatch.

* Sigma from the PDK's mismatch coefficients (sg13g2_moslv_mismatch.lib, used by
* sg13g2_moslv_mod_mismatch.lib as delvto_mm / sqrt(W L) in um^2):
* access NMOS 3.9 mV um / sqrt(0.2 x 0.13) = 24.2 mV, pull-up PMOS
* 2.2 mV um / sqrt(0.15 x 0.13) = 15.8 mV. Three sigma: 72.6 mV and 47.3 mV.
.param shift_access = {3 * 0.0039 / sqrt(0.2 * 0.13)}
.param shift_pullup = {3 * 0.0022 / sqrt(0.15 * 0.13)}

.include $ROOT/netlist/column.spice

* 3-sigma cell: bitcell with a DC source in series with the affected gates
.subckt bitcell_3sigma BL BLB WL VDD VSS
Vga1 WL GA1 {shift_access}
Vga2 WL GA2 {shift_access}
Vgp1 QB GP1 {shift_pullup}
Vgp2 Q GP2 {shift_pullup}
XMP1 Q GP1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.13p ad=0.13p ps=1.52u pd=1.52u
XMP2 QB GP2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.13p ad=0.13p ps=1.52u pd=1.52u
XMA1 BL GA1 Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u
XMA2 BLB GA2 QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 as=0.052p ad=0.052p ps=0.92u pd=0.92u
.ends bitcell_3sigma

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* control edges through 1 kohm, clock high from 10 to 15 ns and 20 to 25 ns
Vpre PRE_S 0 PWL(0 0 10.1n 0 10.2n {vdd} 15.2n {vdd} 15.3n 0 20.1n 0 20.2n {vdd} 25.2n {vdd} 25.3n 0)
Rpre PRE_S PRE_N 1k
Veq EQ_S 0 PWL(0 0 10.1n 0 10.2n {vdd} 15.2n {vdd} 15.3n 0 20.1n 0 20.2n {vdd} 25.2n {vdd} 25.3n 0)
Req EQ_S EQ_N 1k
Vwen WEN_S 0 PWL(0 0 10.2n 0 10.3n {vdd} 15.0n {vdd} 15.1n 0 20.2n 0 20.3n {vdd} 25.0n {vdd} 25.1n 0)
Rwen WEN_S WEN 1k
Vwsel WSEL_S 0 PWL(0 0 10.2n 0 10.3n {vdd} 15.0n {vdd} 15.1n 0 20.2n 0 20.3n {vdd} 25.0n {vdd} 25.1n 0)
Rwsel WSEL_S WSEL0 1k
Vwl WL_S 0 PWL(0 0 10.85n 0 10.95n {vdd} 14.9n {vdd} 15.0n 0 20.85n 0 20.95n {vdd} 24.9n {vdd} 25.0n 0)
Rwl WL_S WL 300
Vd D_S 0 PWL(0 0 17n 0 17.1n {vdd})
Rd D_S D 1k

* unselected controls
Rrsel0 VDD RSEL0_N 1k
Rrsel1 VDD RSEL1_N 1k
Rwsel1 VSS WSEL1 1k

* wordline wire and the 15 other cells' access gates
Cwl WL VSS 16f

* nominal cell in column 0
X1 BL0 BLB0 WL VDD VSS bitcell
Xload0 BL0 BLB0 VDD VSS bitline_eq
Xload1 BL1 BLB1 VDD VSS bitline_eq
Xcol BL0 BLB0 BL1 BLB1 SAIN SAINB D PRE_N EQ_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD VSS column
Csain SAIN VSS 30f
Csainb SAINB VSS 30f

* 3-sigma cell in a copy of the column
X2 BL0W BLB0W WL VDD VSS bitcell_3sigma
Xload0w BL0W BLB0W VDD VSS bitline_eq
Xload1w BL1W BLB1W VDD VSS bitline_eq
Xcolw BL0W BLB0W BL1W BLB1W SAINW SAINBW D PRE_N EQ_N RSEL0_N RSEL1_N WSEL0 WSEL1 WEN VDD VSS column
Csainw SAINW VSS 30f
Csainbw SAINBW VSS 30f

.ic v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0

.control
option numdgt=6
save v(wl) v(vdd) v(x1.q) v(x2.q) v(bl0) v(blb0) v(bl0w) v(blb0w)
tran 10p 30n 0 20p

* find the wordline edges of both write cycles
meas tran supply find v(vdd) at=5n
let half = supply / 2
meas tran rise1 when v(wl)=$&half rise=1
meas tran fall1 when v(wl)=$&half fall=1
meas tran rise2 when v(wl)=$&half rise=2
meas tran fall2 when v(wl)=$&half fall=2

* nominal cell: Q must be 0 at the end of the first pulse and 1 at the end of the second
meas tran end1 find v(x1.q) at=$&fall1
meas tran end2 find v(x1.q) at=$&fall2
let write_fail = (end1 gt half) or (end2 lt half)
print write_fail
if write_fail = 0
  meas tran flip1 when v(x1.q)=$&half fall=1 from=$&rise1
  meas tran flip2 when v(x1.q)=$&half rise=1 from=$&rise2
  let slow = (flip1 - rise1 gt flip2 - rise2) ? flip1 - rise1 : flip2 - rise2
  let write_flip_ns = 1e9 * slow
  print write_flip_ns
end

* 3-sigma cell
meas tran end1w find v(x2.q) at=$&fall1
meas tran end2w find v(x2.q) at=$&fall2
let write_fail_3sigma = (end1w gt half) or (end2w lt half)
print write_fail_3sigma
if write_fail_3sigma = 0
  meas tran flip1w when v(x2.q)=$&half fall=1 from=$&rise1
  meas tran flip2w when v(x2.q)=$&half rise=1 from=$&rise2
  let slow = (flip1w - rise1 gt flip2w - rise2) ? flip1w - rise1 : flip2w - rise2
  let write_flip_3sigma_ns = 1e9 * slow
  print write_flip_3sigma_ns
end
.endc

.end
