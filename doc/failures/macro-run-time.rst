Macro testbench too slow for CI
===============================

The first macro run at tt was stopped after 30 CPU minutes without a result. A 25 ns piece of the same deck took 2,567 iterations at 62 ms each.

Cause
-----

The core has 3,506 transistors, and with the bench's drivers, flip-flop loads and the controller's buffers the deck holds about 4,000. The sparse solver's time per iteration was three times the estimate from a small probe, and the relative tolerance of 1e-4 that the corners need for sign-off doubled the number of time points.

Fix
---

The macro deck uses KLU and the default relative tolerance of 1e-3, and it keeps XSPICE from cutting the truncation tolerance. The same 25 ns piece then took 1,136 transient iterations at 34 ms each. The sense row's offsets, which need the tighter tolerance, are measured in the sense-row testbench.

Looser relative tolerance
-------------------------

The first 300 ns of the macro deck at tt were run twice from the same folder. At a relative tolerance of 2e-3 the run took 13,264 iterations and 1,679 accepted points in 431 s, against 13,941 iterations and 2,160 points in 436 s at 1e-3. The points fell by a fifth but the iterations a point rose from 5.3 to 6.8, so the cost stayed, and the deck keeps 1e-3. A macro run of 200 cycles still takes about 40 CPU minutes against the 20 that a 2-core CI machine allows.

Solver settings tried at tt
---------------------------

In the last CI run a macro run took about 45 CPU minutes a corner (2,528 to 2,754 s, about 89,000 iterations) against the 20 that CI allows. The settings below were each tried on the first 530 ns of the deck at tt (52 cycles: reset, calibration, the 32 checkerboard writes and the first six reads). Each run was made from a copy of the deck with the stop time edited, with ``ngspice -b``, while other simulations shared the machine. The CPU time is the run's own analysis time, and three runs with exactly the same iterations took 605 to 687 s, so only a change of the iterations counts. The figure columns give the largest change against the present settings (trap, trtol 7) of any access time, of any split at SAE on the bitlines and on the amplifier inputs, and of any SAE rise at half the supply.

.. list-table::
   :header-rows: 1

   * - Settings
     - Iterations
     - Accepted points
     - Rejected points
     - CPU time
     - Access
     - Split
     - SAE
     - Result
   * - trap, trtol 7 (present)
     - 24,123
     - 3,843
     - 845
     - 687 s
     -
     -
     -
     - reference
   * - trap, trtol 30
     - 16,040
     - 793
     - 87
     - 256 s
     -
     -
     -
     - stopped with a time step too small at 170.8 ns, in a write
   * - gear, trtol 30
     - 20,008
     - 1,158
     - 237
     - 281 s
     -
     -
     -
     - stopped with a time step too small at 200.8 ns, in a write
   * - trap, trtol 15
     - 20,496
     - 2,890
     - 367
     - 538 s
     -
     -
     -
     - word 1 read as 0 in its second read (16 bit errors, 4 reads that did not toggle)
   * - trap, trtol 7, abstol 1e-9
     - 24,058
     - 3,845
     - 842
     - 633 s
     - 10 ps
     - 0.73 mV
     - 18 ps
     - no gain
   * - trap, trtol 7, itl4 20
     - 24,123
     - 3,843
     - 845
     - 605 s
     -
     -
     -
     - the same points, so no point is rejected for want of convergence
   * - trap, trtol 7, and 30 from each clock fall to 0.2 ns before the next rise
     - 22,493
     - 3,382
     - 542
     - 580 s
     - 12 ps (0.8 %)
     - 1.69 mV
     - 1.6 ps
     - a tenth fewer points, and the splits move by more than 1 mV

Both runs at trtol 30 stopped 0.8 ns after the clock rise of a write cycle. In the run at trtol 15, both bitlines of the selected pair fell by the same amount in the reads of cycles 46 to 48, and the pair of the column that was not selected stayed at the supply, so word 1 read 0 after it had read 255 two cycles before. Every decision, calibration code and the count of 8 calibration cycles were the same in every run that ran to the end with all reads right. The run at abstol 1e-9 shows the spread that any change of the solver brings to these figures (0.7 mV and 10 ps).

Nine in ten accepted points of the present settings fall in the 2 ns after a clock edge. The first half of the cycle holds 1,996 and the second 1,847, most of them in the 1.5 ns after the fall, where the bitlines are precharged and the address and data inputs change. Each 100 ps edge of the bench's sources adds four points (10, 20, 30 and 40 ps), and a step of exactly 1 ns, the largest allowed, is taken 149 times.

Raising trtol for the whole run either stopped the run or changed a read, and a looser trtol in the second half of the cycle saved a tenth of the iterations but moved the splits by more than 1 mV. The macro deck therefore keeps trap with trtol 7, and a whole run was not made again. A window must be made with ``stop when time > T`` and ``delete``, since ``stop at`` does not stop a run made with ``ngspice -b``, and an earlier windowed attempt that used it gave exactly the iterations of the plain run.

The deck later returned to Gear with trtol 7, because the trapezoidal steps rang on the supply current and stopped a run with mismatch (see *Trapezoidal ringing in the macro testbench*). That costs about a fifth more iterations than the trapezoidal figures above.
