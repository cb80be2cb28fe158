Offset ramps that turn over more than once
==========================================

The sense-row testbench finds each offset as the midpoint between the largest forced split that reads 0 and the smallest that reads 1. Until now it took that midpoint even when the decisions, sorted by split, turned over several times, so a ramp broken by the simulator still gave a figure.

Cause
-----

At 1.32 V and 125 C a nearly balanced decision depends on the solver's error. In a single-tile probe at code 0 the decision turned over five times between 0 and +12 mV at a relative tolerance of 5e-4, and once with 1e-5 and a 20 ps largest step. A residual of 6.7 mV with a step of 4.6 mV cannot come from a working search, and came from such ramps.

Fix
---

The measurement now fails on a ramp whose sorted decisions turn over more than once, and names the amplifier, the ramp and the span where it happens. The test case ``sa_cal_turned.txt`` flips one pre-trim decision and must fail.

Applied to the testbench as it stood (relative tolerance 5e-4, largest step 0.5 ns), `signoff sim signoff/arnica.toml sa_cal --corner ff_hot --samples 2` failed in sample 1 with a pre-trim ramp that turned over three times between 2.70 and 5.19 mV. Sample 2 stopped at 436.5 ns with a time step too small, as it did in the CI run. Sample 1 took 358 s, 35,466 iterations and 6,812 accepted time points over 73 cycles.

Solver settings
---------------

The testbench is back at a relative tolerance of 1e-4 with a largest step of 0.5 ns. ngspice takes one largest step for the whole transient, so no smaller step was tried inside the decision windows alone. At these settings every ramp was monotonic in the runs below (pre-trim, code +15, code -15, and the residual ramp with the ladder, eight amplifiers each).

.. list-table::
   :header-rows: 1

   * - Run
     - Ramps that turn over
     - CPU time
   * - ff_hot sample 1
     - none of 32
     - 1,742 s
   * - ff_hot sample 2
     - none of 32
     - 1,811 s
   * - fs_hot sample 1
     - none of 32
     - 1,690 s
   * - fs_hot sample 3
     - none of 32
     - 1,843 s

The same settings cost about 40 % more a cycle than 5e-4 (see the note on the run time of the sense-row testbench).
