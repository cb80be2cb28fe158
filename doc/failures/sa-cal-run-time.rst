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

4. A testbench cut from 2,284 to 1,820 transistors was tried and not kept. Each bitline load keeps the 16 off cells of the bitline equivalent as two devices of m=8 a bitline (source at VSS and at VDD), since the cells of a group share one bias (224 transistors less). A behavioural source that takes the higher of the controller's buffered code and the forcing level drives each trim line in place of the OR gate (240 less). The forced codes and the controller's codes reach the row as before, but the draws of the mismatch samples follow the order of the devices in the deck, so every sample is a new one and its tight run is the new reference.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistors
     - Iterations
     - Accepted points
     - Rejected points
     - CPU time
   * - ff_hot sample 2, attempt 3
     - 2,284
     - 81,082
     - 16,120
     - 6,052
     - 1,235 s
   * - ff_hot sample 2, attempt 4
     - 1,820
     - 81,909
     - 16,164
     - 6,034
     - 1,120 s
   * - fs_hot sample 3, attempt 4
     - 1,820
     - 80,686
     - 15,587
     - 5,853
     - 918 s

Each run was made from the deck alone with ``ngspice -b``, gear integration, a relative tolerance of 1e-4 and trtol 7, while other simulations shared the machine, so the CPU time of one iteration varied from 10.5 to 14.1 ms between runs. The iterations did not change. The load time of an iteration fell from 14.1 to 12.6 ms between the two ff_hot runs, 11 %, against a fifth fewer devices. Every ramp of these runs was monotonic.

The cut was not kept. The behavioural sources would stand between the controller and the sense row, where only transistors may be, and the two m=8 devices give the 16 off cells of a bitline one mismatch draw. The testbench keeps the OR gates and the bitline equivalents of attempt 3, so attempts 5 to 7 below were run on the testbench of attempt 4 and carry over only as measured there.

Nine tenths of the run time is device evaluation, and in the ff_hot sample 2 run before attempt 3 nine in ten accepted time points fell within 1.5 ns after a clock edge, where the control block, the SAE path and the amplifiers switch in sequence. Attempts 5 to 7 therefore loosen the step control there.

5. Short runs of the first 60 ns (six cycles) at ff_hot sample 1 of the attempt 3 testbench compared the solver settings below. Trtol is set with ``set xtrtol``, because the XSPICE devices would otherwise cut it to 1. An iteration limit of 40 a time point (itl4) gave exactly the same iterations as the default, so no point is rejected for want of convergence, and the rejected points are set by the truncation error alone. The windowed run kept trtol 7 from 4.9 to 6.3 ns of every cycle and 100 elsewhere, by stopping the transient twice a cycle and resuming it with the other xtrtol.

.. list-table::
   :header-rows: 1

   * - Settings
     - Iterations
     - Accepted points
     - Rejected points
   * - gear, trtol 7
     - 8,224
     - 1,615
     - 639
   * - gear, trtol 20
     - 5,905
     - 1,088
     - 394
   * - gear, trtol 50
     - 4,398
     - 759
     - 249
   * - gear, trtol 200
     - 2,845
     - 433
     - 74
   * - trap, trtol 7
     - 6,140
     - 1,171
     - 423
   * - trap, trtol 50
     - 3,129
     - 543
     - 93
   * - gear, trtol 7 near SAE, 100 elsewhere
     - 5,908
     - 1,138
     - 387

6. A whole run of ff_hot sample 2 of the attempt 3 testbench with gear and trtol 50 took 45,012 iterations, 7,656 accepted and 2,525 rejected points and 722 s, against 81,082 iterations and 1,235 s at trtol 7. Every ramp stayed monotonic and every code was the same, but SAE rose 12 ps later and the figures moved by up to 8 mV (residual 4.34 against 3.28 mV). The split read at half the supply on SAE falls apart within those picoseconds, so the measurement now reads it as SAE leaves ground (see the note on the split read during the kickback). Read that way, the same two runs differ by no more than 0.17 mV in any split.

7. Runs of the first 190 ns (19 cycles, the pre-trim ramp and the ramp at code +15) at ff_hot sample 2 of the attempt 4 testbench were compared with its tight run, which has 5,134 accepted points up to 190 ns. The shift is the mean change in the time at which SAE crosses 20 % of the supply, and the split columns give the largest change of any amplifier's split in any cycle, read at 50 % and at 20 % of the supply on SAE.

.. list-table::
   :header-rows: 1

   * - Settings
     - Iterations
     - Accepted points
     - Rejected points
     - CPU time
     - SAE shift
     - Split at 50 %
     - Split at 20 %
     - Decisions changed
   * - trap, trtol 7
     - 19,402
     - 3,760
     - 1,261
     - 276 s
     - -0.7 ps
     - 0.36 mV
     - 0.16 mV
     - 0
   * - gear, trtol 14
     - 20,658
     - 3,952
     - 1,374
     - 264 s
     - 2.5 ps
     - 1.79 mV
     - 0.05 mV
     - 0
   * - gear, trtol 30
     - 16,081
     - 2,940
     - 918
     - 176 s
     - 7.4 ps
     - 1.65 mV
     - 0.16 mV
     - 0
   * - gear, trtol 14 from 4.9 to 6.5 ns, 100 elsewhere
     - 16,409
     - 3,086
     - 985
     - 176 s
     - 2.3 ps
     - 0.97 mV
     - 0.06 mV
     - 0
   * - trap, trtol 50
     - 10,441
     - 1,735
     - 417
     - 126 s
     - 31 ps
     - 6.1 mV
     - 1.7 mV
     - 2
   * - gear, trtol 200
     - 9,005
     - 1,352
     - 231
     - 104 s
     - -40 ps
     - 10.2 mV
     - 7.1 mV
     - 0
   * - trap, trtol 200
     - 6,468
     - 1,036
     - 48
     - 76 s
     - -7 ps
     - 4.0 mV
     - 10.4 mV
     - 4

The windowed run was as accurate as trtol 14 for the cost of trtol 30, but at fs_hot SAE comes 0.98 ns after the clock rise and the amplifiers take up to 2 ns more to decide, so a window that holds every corner's decisions would cover most of the cycle. The testbench therefore sets gear with trtol 30 for the whole run. Whole runs of the attempt 4 testbench gave the following, against the tight runs of attempt 4.

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations
     - Accepted points
     - Rejected points
     - CPU time
     - Largest change of a figure
   * - ff_hot sample 2, trtol 30
     - 51,248
     - 9,275
     - 2,976
     - 565 s
     - 0.13 mV
   * - fs_hot sample 3, trtol 30
     - 49,056
     - 8,722
     - 2,890
     - 553 s
     - 0.12 mV

Every ramp was monotonic, every decision and code was the same as in the tight run, and the residual was 7.27 against 7.31 mV at ff_hot and 4.19 against 4.19 mV at fs_hot. SAE moved by 7 ps at ff_hot and 17 ps at fs_hot, and no split read as SAE leaves ground moved by more than 0.29 mV. Read at half the supply, the same runs would have differed by up to 1.7 mV.

With the same testbench, ``signoff sim signoff/arnica.toml sa_cal --corner tt,ss_hot --samples 2`` ran all four runs to the end with every ramp monotonic, no undecided sample and no code mismatch. They took 52,709 to 53,253 iterations and 549 to 556 s at tt, and 49,792 to 49,939 iterations and 596 to 597 s at ss_hot. The kept testbench (attempt 3 with trtol 30) has about 11 % more load time an iteration than these runs, and the sense row is now the extracted one, so its time limit is 25 minutes.

A run of the attempt 4 testbench took about 9.5 CPU minutes at trtol 30, half of its trtol 7 runs, and the kept testbench should take about 10.5, but still more than twice the 4 minutes that CI needs. The next steps are a coarser step control for the clock-fall window only, where nothing is decided, and fewer rejected points (a quarter of all points at every setting tried).

8. The testbench now loosens trtol to 100 from each clock fall to 0.2 ns before the next rise, and keeps 30 elsewhere. Nothing is decided in that window, although the forced splits change at the fall and settle in it. The run is stopped at both ends of every window by ``stop when time > T``, and each stop is deleted before the run is resumed with the other ``xtrtol``. A stop of this kind stays true after its time and would stop every later point, and ``stop at`` does not stop a run made with ``ngspice -b``. The stops are set before the saves, so they are breakpoints 1 to 114 in time order.

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations
     - Accepted points
     - Rejected points
     - CPU time
   * - ff_hot nominal, trtol 30
     - 48,072
     - 8,857
     - 2,624
     - 677 s
   * - ff_hot nominal, trtol 100 in the window
     - 41,710
     - 7,683
     - 2,029
     - 571 s
   * - fs_hot nominal, trtol 30
     - 46,693
     - 8,385
     - 2,744
     - 651 s
   * - fs_hot nominal, trtol 100 in the window
     - 41,363
     - 7,337
     - 2,218
     - 570 s
   * - ff_hot sample 2, trtol 30
     - 50,952
     - 9,250
     - 2,930
     - 633 s
   * - ff_hot sample 2, trtol 100 in the window
     - 44,521
     - 8,052
     - 2,182
     - 583 s

The ff_hot nominal runs were made with ``signoff sim signoff/arnica.toml sa_cal --corner ff_hot --samples 0 -j 1``, the first with the previous testbench. The windowed one was made from a copy of that deck with ``ngspice -b`` and again through ``signoff sim`` with the testbench as committed, which gave the same iterations and points in 544 s. The windowed fs_hot run was made with ``signoff sim`` (``--corner fs_hot``) and its reference from a copy of the same deck without the stops. The sample 2 runs were made from copies of the nominal deck with the kit's mismatch libraries and seed 2, with ``ngspice -b``. Other simulations shared the machine, so the CPU time of one iteration varied from 12.4 to 14.1 ms between runs.

Every code, the 8 calibration cycles and every decision in all 58 cycles were the same in all three pairs of runs, and no sample was undecided. At sample 2 no figure of the measurement moved by more than 0.021 mV (residual 2.951 against 2.953 mV, pre-trim offset 11.509 against 11.505 mV), SAE moved by no more than 1.7 ps, and no split read as SAE leaves ground moved by more than 0.031 mV. The time from the trim lines to SAE moved from 3.823 to 3.807 ns. The ff_hot nominal runs differed by no more than 0.003 mV in any split or offset, and by 4 ps in the time from the trim lines to SAE. At fs_hot no figure moved by more than 0.018 mV (residual 0.702 against 0.701 mV), SAE by no more than 3 ps, a split read as SAE leaves ground by no more than 0.05 mV, and the time from the trim lines to SAE from 4.154 to 4.129 ns.

The window cuts the iterations by 11 to 13 %, so a run takes 9 to 10 CPU minutes, still twice the 4 minutes that CI needs. The rejected points remain a fifth of all points.
