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

3. The testbench was cut from 3,178 to 2,284 transistors and from 65 to 58 cycles. The second pair of each column, which sits behind a mux that stays off, keeps its precharge in the column and loses its bitline equivalent to a 12 fF wire load (256 transistors less). Forty OR gates force the codes in place of 40 multiplexers, since the controller drives code 0 while it is held in reset (240 less). One driver holds every address and data input low, and the decoder's input gates on WLEN and the row address are each one device of the summed width (398 less with the drivers). The pre-trim ramp has 9 points, the ramps at codes +15 and -15 have 9 points each on the side where the offsets lie, calibration has 8 cycles and the residual ramp adds 3 points to the ladder. The largest step is 1 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles
     - Iterations
     - Accepted points
     - Rejected points
     - CPU time
   * - ff_hot sample 2, before
     - 65
     - 83,588
     - 16,776
     - 6,094
     - 1,811 s
   * - ff_hot sample 2, attempt 3
     - 58
     - 81,328
     - 16,120
     - 6,052
     - 1,314 s
   * - fs_hot sample 3, attempt 3
     - 58
     - 79,982
     - 15,457
     - 5,826
     - 1,309 s

The cost of an iteration fell from 21.6 to 16.1 ms, but the iterations a cycle rose from 1,286 to 1,402, and a run still takes about 22 CPU minutes against the aim of 10. Both runs were made from the deck alone with ``ngspice -b`` at a relative tolerance of 1e-4 with gear integration. Every ramp of both runs was monotonic.

Nine tenths of the run time is device evaluation, and in the ff_hot sample 2 run before attempt 3 nine in ten accepted time points fell within 1.5 ns after a clock edge, where the control block, the SAE path and the amplifiers switch in sequence. The next attempts are therefore a larger truncation-error factor and trapezoidal integration, each with a check that every ramp stays monotonic at ff_hot and fs_hot. Neither has been run yet. The testbench's time limit is 35 minutes, the longest run of attempt 3 with a margin of about 60 %.
