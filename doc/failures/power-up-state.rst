Metastable power-up state
=========================

The initial solution of the macro testbench put both storage nodes of all 256 bitcells at 0.55 V at tt. The first wordline then resolved 16 metastable cells at once, and that is where the ff_hot run stopped with a time step too small (10.3 ns), as did the tt run once abstol and vntol were tightened (10.45 ns).

Cause
-----

A symmetric latch with no input that forces it has a valid operating point at mid-supply, and the operating-point solver finds it. The same holds for the slave latch of every input register, which holds while the clock is low at time zero, and for the output latch of every sense amplifier.

Fix
---

Every latch that no input sets at time zero now has a power-up state as an initial condition on both storage nodes. The array netlist carries a fixed-seed random pattern, typed out by its generator, the input register starts with Q low, and the sense amplifier's output latch starts with Q low. The macro testbench writes its initial solution for the storage nodes to a file, and its measurement counts every node within 10 % of the supply from mid-supply (row ``power_up_state``, at most 0).
