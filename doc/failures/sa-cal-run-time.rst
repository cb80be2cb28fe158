Run time of the sense-row testbench
===================================

The sense-row testbench runs the sense row with the product's columns, the control block and the calibration controller, one mismatch sample a run, 20 runs in CI. In the clean-clone CI run of 3d5e348 each run took 754 to 870 s for 51 cycles, and the 20 runs took 208 CPU minutes, more than a third of the whole sign-off.

Cause
-----

Fixed ladders spent a cycle on every rung: nine splits before trim, nine at code +15, nine at code -15, and eighteen forced splits after READY, most of them far from the turnover. The forcing network (a transmission gate and 2 kOhm on every selected bitline) also sat on the bitlines in every cycle.

Fix
---

The control script bisects each amplifier's split between cycles, all eight at once: six cycles before trim, seven at the one code (+15 or -15) that cancels each amplifier's offset, seven after READY, and two checks at about +20 and -20 mV. The split is a charge step that a bench NMOS couples onto the floating bitline as precharge lets go, so the forcing network is gone. The run is 31 cycles.

Run
---

``signoff sim signoff/arnica.toml sa_cal --corner tt --samples 2``: 309 s of analysis and 26,084 iterations for sample 1, against about 85,000 iterations before, with every row met. Earlier attempts (solver settings, a testbench with behavioural sources in place of the OR gates, which was not kept) are in the history of this file.
