Held write after a warm reset
=============================

The first macro run at tt with the warm reset in its schedule read word 1 back as 0xFF instead of 0x00, 40 bit errors in all (the read after reset and the three alternating reads of word 1). Every read before the warm reset was correct.

Cause
-----

The testbench held WE, address 1 and data 0xFF through the two reset cycles and all twelve recalibration cycles. The controller raised READY after eight cycles, as it does at start-up, so the last four of those cycles were ordinary accesses and the write landed, as a user's write must. The design did what it should. The schedule tested the wrong thing.

Fix
---

The schedule holds the write through the reset cycles and the first three cycles after release, the window in which the earlier controller left CAL low, and drops WE for the rest of the recalibration. ``tests/test_schedule.py`` checks that no write is presented in a recalibration cycle after that window.
