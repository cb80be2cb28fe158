Time step too small in the sense-row testbench at ff_hot
========================================================

The sense-row testbench stopped at 617 ns in mismatch sample 3 at ff_hot with a time step of 6e-22 s, in the residual ramp, where an amplifier decides on a split of a fraction of a millivolt.

Cause
-----

A latch that regenerates from a nearly balanced start is stiff, and with a relative tolerance of 1e-4 the step control kept cutting the step.

Fix
---

The testbench sets a relative tolerance of 5e-4. The same sample then ran to the end in 9.5 CPU minutes.

Later
-----

A relative tolerance of 5e-4 let nearly balanced decisions turn over along the offset ramps at ff_hot, so the testbench went back to 1e-4 once it was built on the product's columns and control block. fs_hot sample 1 and ff_hot sample 1 of that testbench then ran to the end.
