Run time of the sense-row testbench
===================================

The sense-row testbench runs the sense row with the product's columns, the control block that makes PRE_N, EQ_N, the column selects and SAE, and the calibration controller. Each run is one mismatch sample at one corner, and CI runs 20 of them.

Measured cost
-------------

Every figure below is user CPU time of one ngspice process, from ``rusage all`` or from the run's own timing.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Run
     - Cycles
     - Transistors
     - Iterations
     - Accepted points
     - CPU time
   * - bench pulses for PRE_N, EQ_N and SAE, reltol 5e-4
     - ff_hot sample 1
     - 73
     - about 1,640
     - 35,466
     - 6,812
     - 358 s
   * - product columns and control, reltol 1e-4, 75 cycles
     - ff_hot samples 1 and 2
     - 75
     - 3,178
     - not reported
     - not reported
     - stopped by the 20-minute time-out
   * - product columns and control, reltol 1e-4
     - fs_hot sample 1
     - 65
     - 3,178
     - 84,263
     - 16,308
     - 1,690 s
   * - product columns and control, reltol 1e-4
     - ff_hot sample 1
     - 65
     - 3,178
     - 85,559
     - 16,845
     - 1,742 s
   * - product columns and control, reltol 1e-4
     - ff_hot sample 2
     - 65
     - 3,178
     - 83,588
     - 16,776
     - 1,811 s
   * - product columns and control, reltol 1e-4
     - fs_hot sample 3
     - 65
     - 3,178
     - 84,617
     - 16,244
     - 1,843 s

The transistor count of the present testbench splits as follows: sense row 1,000, control block 578, bitline equivalents on both pairs 512, the 40 kit multiplexers that force the codes 480, columns 176, controller buffers 168, and bench drivers and loads 264.

Cause
-----

One Newton iteration costs about 20 ms with 3,178 transistors, against about 9 ms before. The control block switches some 40 gates in sequence at each clock edge, each one a few time points, so a cycle takes about 250 accepted points at a relative tolerance of 1e-4, against 93 with the bench pulses at 5e-4. Short runs of the first 25 and 45 ns at ff_hot sample 2 gave the cost of one cycle at each tolerance:

.. list-table::
   :header-rows: 1

   * - Relative tolerance
     - Iterations a cycle
     - CPU time a cycle
   * - 5e-4
     - 720
     - 17.5 s
   * - 1e-4
     - 1,240
     - 25 s

Attempts
--------

1. The ramps were cut from 73 to 65 cycles. Points are placed densely where a figure is judged (near zero for the residual and for the ends of the trim range) and sparsely elsewhere, and the residual ramp shares its cycles with the forced-split ladder, whose decisions it uses as well.
2. A relative tolerance of 5e-4 costs 30 % less a cycle, but it let the pre-trim ramp at ff_hot sample 1 turn over three times in the earlier testbench (see the note on offset ramps that turn over), so the testbench keeps 1e-4.

The run is still about ten times the aim of 2.5 CPU minutes, and the testbench's time limit is set to 45 minutes. Reaching the aim needs fewer transistors evaluated at every step or fewer time points at each clock edge, and neither has been tried yet.
