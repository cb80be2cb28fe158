Calibration and read see different offsets
==========================================

In the clean-clone CI run of 3d5e348 the residual offset after trim had a sigma of 1.7 to 2.2 mV and a worst of 3.45 to 4.82 mV over the corners, where a search that sees the offset of a read leaves at most half a step (0.5 to 1.0 mV). At tt, amplifier 4 of sample 1 read +2.2 mV before trim, yet its search ended at code -3 and a read then saw -4.19 mV.

Cause
-----

A calibration cycle kept the equaliser on through SAE, so both inputs sat on one shorted pair, while in a read each input floats on its own bitline, and the kickback pulled the common mode down 550 mV against 305 mV. The sense-row testbench also held its forced splits through 2 kOhm during SAE, so its residual was that of neither cycle. An earlier attempt that released the equaliser alone, with the testbench unchanged, moved some amplifiers closer and others further out.

Fix
---

The equaliser follows precharge in every cycle, so a calibration cycle is a read of a zero split. The sense-row testbench sets its splits as a charge step on the floating bitlines as precharge lets go and bisects every offset, so calibration and measurement see the same cycle (``doc/failures/sa-cal-run-time.rst``). The run is named in the README's results.
