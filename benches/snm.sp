Bitcell read butterfly

* One cell with its wordline and both bitlines held at the supply (read state).
* Each storage node in turn is forced by a slow ramp through a small resistor,
* and the other node is recorded. The idle forcing path is opened to 1 Tohm.
* The ramp takes 1 us, so the node currents it causes are a few nA.

Vdd VDD 0 {vdd}
Vss VSS 0 0
X1 VDD VDD VDD VDD VSS bitcell

* forcing paths
Vq FQ 0 PWL(0 0 1u {vdd})
Rq FQ x1.q 1e12
Vqb FQB 0 PWL(0 0 1u {vdd})
Rqb FQB x1.qb 1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* force Q, record QB
alter Rq resistance=1m
tran 2n 1u 0 2n
wrdata butterfly_q.txt v(x1.q) v(x1.qb)

* force QB, record Q
alter Rq resistance=1e12
alter Rqb resistance=1m
tran 2n 1u 0 2n
wrdata butterfly_qb.txt v(x1.q) v(x1.qb)
.endc

.end
