Sense amplifier offset sigma twice its budget
=============================================

The sense-row testbench put the pre-trim offset sigma near 10 mV, against the budget of 5 mV in the plan's budget table. A wide spread needs a wide trim range, and with 15 steps a side that forces a coarse step and a large residual.

Cause
-----

The offset was traced device by device. One device of each pair in a single tile at tt was given a 20 mV source in series with its gate, and the shift of the offset was read from a 1 mV ramp (method=gear, reltol=1e-4, largest step 50 ps). The same was done with the length raised by 2 nm, the one-sigma length mismatch of the kit.

.. list-table:: Offset shift per device, tile before resizing, tt
   :header-rows: 1

   * - Device
     - Size (um)
     - Shift for 20 mV at the gate (mV)
     - Shift for 2 nm of length (mV)
   * - MINP (input pair)
     - 3/0.5
     - -20
     - +1
   * - MXN (cross-coupled NMOS)
     - 1/0.13
     - -14
     - -2
   * - MXP (cross-coupled PMOS)
     - 1/0.13
     - -1
     - -3
   * - MRXO (reset of OUTM)
     - 0.5/0.13
     - +1
     -
   * - MRX (reset of X)
     - 0.5/0.13
     - 0
     -
   * - MFX (fixed load on X)
     - 4/1
     - +3
     -
   * - MOFFXC (built-in unit)
     - 0.3/0.13
     - 0
     -

Each figure is good to about 1 mV, the ramp's resolution. The cross-coupled NMOS refers to the input at 0.7 of its threshold, so at 1/0.13 um (10.8 mV of threshold sigma a device) it alone gave about 10.7 mV for the pair. Its sources are X and Y, which the input pair discharges from VDD with both gates at VDD. The input pair therefore runs at an overdrive of several hundred millivolts, its gain before the cross-coupled pair takes over is close to one, and every mismatch behind it refers to the input almost unscaled.

Attempts
--------

Each Monte Carlo run is one tile at tt with the kit's mismatch library (mos_tt_mismatch), seeds 1 to 30, a ramp of 1.5 mV steps and reltol 1e-4 with a largest step of 50 ps. The offset is taken at the middle of the step where the decision turns, and the built-in unit is included. The final tile was run with TH high at code -0, which puts its offsets half a step (0.76 mV at tt) below those at code 0 with TH low, so its largest pre-trim offset is about 9.0 mV. Its mean was 0.85 mV. The final tile differs from the second row in its trim unit, its 6/1 um load on X and Y and its Q driver.

.. list-table::
   :header-rows: 1

   * - Input pair (um)
     - Cross-coupled NMOS (um)
     - Cross-coupled PMOS (um)
     - Tail (um)
     - Sigma (mV)
     - Largest (mV)
     - SAE to Q at ss_hot (ns)
   * - 4/0.75
     - 2/0.36
     - 1/0.26
     - 3/0.13
     - 5.91
     - 12.8
     - 0.96
   * - 6/0.75
     - 4/0.5
     - 1/0.26
     - 3/0.13
     - 4.97
     - 9.8
     - 1.30
   * - 6/0.75, final tile
     - 4/0.5
     - 1/0.26
     - 3/0.13
     - 4.43
     - 9.8
     - 1.16

A tile with the input pair at 6/0.75 um and the cross-coupled NMOS at 3/0.5 um referred the NMOS at 0.99 of its threshold (20 mV at the gate moved the offset by 19.8 mV), and a tile with a 1/0.13 um tail at 0.76, at the cost of 1.39 ns from SAE to Q at ss_hot. Neither went to a Monte Carlo run.

With only the input pair mismatched (16 seeds), the second row gave 4.0 mV, and with only the cross-coupled NMOS (15 seeds) 4.3 mV. These two groups carry nearly all of the spread. Both sample counts are small, so each sigma is good to about 20 %.

Fix
---

The input pair is 6/0.75 um (4.5 um2) and the cross-coupled NMOS 4/0.5 um (2 um2), each with its fingers. The cross-coupled PMOS is 1/0.26 um, because its length mismatch counted for more than its threshold mismatch at 0.13 um. The final tile gave 4.43 mV over 30 seeds at tt. Note that the input pair now adds about 35 fF of gate to each bitline, where the plan's 45 fF bitline load assumed 25 to 40 fF.
