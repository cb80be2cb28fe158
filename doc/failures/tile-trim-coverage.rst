Trim range short of 5 sigma in the tile Monte Carlo
===================================================

In the tile Monte Carlo (100 samples a corner, schematic) the trim range over the offset sigma was 3.87 at the ss_cold crossing (14.1 mV against a sigma of 3.64 mV) and 4.71 at sf_cold (17.6 mV against 3.73 mV). The architecture asks for 5 sigma at the corner with the smallest step. ss_hot and ss_rc_fast gave 4.97. No sample was out of reach: the closest still had 3.8 mV to spare at ss_cold.

Cause
-----

The step follows the input pair's overdrive, so it is smallest at slow transistors, low supply and cold (0.94 mV a step at ss_cold against 2.29 mV at ff_hot), while the offset sigma falls far less (3.6 mV against 5.6 mV). The mean offset of +1.5 to +3.3 mV comes from the built-in unit on X (without mismatch the offset is +2.0 mV at tt and +1.1 mV at ss_cold, about 1.2 steps) and uses up part of the side that code -15 reaches. Counting it, the covered range is 3.50 sigma at ss_cold and 4.29 sigma at sf_cold.

Fix
---

None yet. A larger step is allowed, because the specification's 5 mV residual leaves room for it, and the amplifier's sizes are being changed for charge. After that change, ``make tile-montecarlo`` reruns the whole set and rewrites the table in the tile Monte Carlo page.
