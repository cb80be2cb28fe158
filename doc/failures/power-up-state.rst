Metastable power-up state
=========================

The initial solution of the macro testbench put both storage nodes of all 256 bitcells at 0.55 V at tt. The first wordline then resolved 16 metastable cells at once, and that is where the ff_hot run stopped with a time step too small (10.3 ns), as did the tt run once abstol and vntol were tightened (10.45 ns).

Cause
-----

A symmetric latch with no input that forces it has a valid operating point at mid-supply, and the operating-point solver finds it. The same holds for the slave latch of every input register, which holds while the clock is low at time zero, and for the output latch of every sense amplifier.

Fix
---

Every latch that no input sets at time zero now has a power-up state as an initial condition on both storage nodes. The array netlist carries a fixed-seed random pattern, typed out by its generator, the input register starts with Q low, and the sense amplifier's output latch starts with Q low. The ``power_up`` testbench solves the core's initial point with the inputs as the macro testbench starts them, and its measurement counts every storage node within 10 % of the supply from mid-supply (row ``power_up_state``, at most 0). A first attempt wrote the initial point from a short transient ahead of the main one in the macro testbench itself, but the controller in d_cosim then drove nothing in the second transient (CAL and READY stayed low for the whole run at tt), so the check has its own testbench.
