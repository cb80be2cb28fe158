Accesses executed during reset
==============================

A write presented while RST_N was low landed in the array, and reads in that window ran with every trim code at zero. A warm reset also cleared the codes at once, under a read in flight.

Cause
-----

The controller drove CAL from its synchronised run flag and its state (``cal = run && state != DONE``), so CAL was low while RST_N was low and for the two falling edges of the synchroniser after release. The core then took those cycles as accesses. The search registers were reset asynchronously from the same flag, so the codes moved the moment reset was asserted, whatever the amplifiers were doing.

Fix
---

CAL is now high from the assertion of RST_N until the search is done (``cal = !run || !done``), so every cycle that starts while reset is asserted is a calibration cycle: no wordline rises and no write driver acts. The search registers reset synchronously on the falling edge, and READY is a register on the ungated falling-edge clock, so the codes and READY change only while the amplifiers are in reset. READY now rises one falling edge after the last decision, which adds one cycle to calibration.
