Wordline enable ahead of the address
====================================

In the first timing testbench run at tt, WLEN rose 20 ps before the last predecode line settled, and WEN glitched to 1.21 V at the start of a calibration cycle that followed a write.

Cause
-----

The clock delay that times WLEN and WEN had six stages, which was shorter than the register's clock-to-Q (225 ps) plus the predecode.

Fix
---

The flip-flop's slave transmission gate and master output inverter were widened, which brought clock-to-Q down to 155 ps. The delayed clock was lengthened to eight stages, and WEN moved to a clock delayed four stages further. WLEN now rises 87 ps after the last predecode edge at tt (``benches/timing.sp``).
