Sense decisions set by the solver tolerance at ff_hot
=====================================================

A single tile at ff_hot (1.32 V, 125 C), code 0, was given a ramp of the input split with one decision a cycle. With method=gear, reltol=5e-4 and a largest step of 0.1 ns, the decision turned over seven times between 0 and +12 mV, so an offset taken from such a ramp means nothing.

The probe deck had the tile with its real loads: each input through 2 kOhm into 40 fF, SAE from an inverter pair with 10 fF of wire, every trim bit through an inverter pair, and a flip-flop input with 20 fF on Q. It is kept out of the project as a scratch deck, and the trim testbench carries the same loads.

Cause
-----

The last part of the first phase, where X and Y part by a few millivolts before the cross-coupled pair takes over, spans a few hundred picoseconds. With a largest step of 0.1 ns the step control lets the integration error on X and Y reach the size of the input-referred split, so the rounding of each cycle decides.

Runs
----

Every run is 41 cycles of the tile as it stood before the resizing of the sense-amplifier sizes (code 0, threshold near +5.9 mV at ff_hot). The cost is the CPU time of the whole ngspice run.

.. list-table::
   :header-rows: 1

   * - Options
     - Largest step
     - Ramp
     - Turnovers
     - CPU (s)
     - Iterations
   * - gear, reltol 5e-4
     - 0.1 ns
     - -4 to +16 mV, 0.5 mV
     - 7
     - 18.8
     - 20,056
   * - gear, reltol 1e-4
     - 0.1 ns
     - -4 to +16 mV, 0.5 mV
     - 1
     - 21.8
     - 26,605
   * - gear, reltol 1e-4
     - 0.1 ns
     - +5.5 to +7.5 mV, 0.05 mV
     - 3
     - 29.7
     - 27,698
   * - gear, reltol 1e-4
     - 0.1 ns
     - +7.5 down to +4.5 mV, 0.1 mV
     - 5
     - 19.3
     - 21,280
   * - gear, reltol 1e-4
     - 50 ps
     - +5.5 to +6.5 mV, 0.025 mV
     - 1
     - 31.1
     - 34,100
   * - gear, reltol 1e-4
     - 50 ps
     - +8 down to +3 mV, 0.125 mV
     - 1
     - 29.6
     - 34,674
   * - gear, reltol 5e-4
     - 20 ps
     - +5.5 to +6.5 mV, 0.025 mV
     - 1
     - 45.1
     - 50,830
   * - gear, reltol 1e-4
     - 20 ps
     - +5.5 to +6.5 mV, 0.025 mV
     - 1
     - 55.0
     - 56,680
   * - gear, reltol 1e-5
     - 20 ps
     - +5.5 to +6.5 mV, 0.025 mV
     - 1
     - 65.8
     - 75,507

At ss_hot (1.08 V, 125 C) the same tile with reltol 1e-4 and a largest step of 50 ps turned over once on a 0.5 mV ramp from -4 to +16 mV (28.8 s). No run stopped.

Fix
---

Decision windows run with method=gear, reltol=1e-4 and a largest step of 50 ps. Abstol, vntol and gmin keep the kit's defaults, because the step limit alone made the decisions monotonic. It costs about 0.75 CPU seconds and 830 iterations a decision cycle for one tile, against 0.46 s and 490 iterations with reltol 5e-4 and 0.1 ns. The trim testbench uses these settings, and its measurement fails on any code whose decisions are not monotonic in the split.
