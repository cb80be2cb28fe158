Leftover charge on the amplifier inputs
=======================================

In the first read check of a cell through its column at tt, the split at the amplifier input shrank to about 0.12 V while the bitline split was 1.18 V, and the selected bitline dropped to 0.71 V when the mux opened.

Cause
-----

SAIN and SAINB float while the read mux is off. The previous read left them near 0.5 V, and the charge was shared with the freshly precharged bitline when the mux opened.

Fix
---

A precharge cell on SAIN and SAINB, driven by PRE_N and EQ_N like the bitlines' own, is placed in the column netlist. The amplifier inputs now start every cycle at VDD, and in a calibration cycle they are shorted together with the bitlines.
