Split read during the kickback
==============================

The sense-row testbench takes every offset from the split between an amplifier's inputs when SAE rises. It used to read that split where SAE crosses half the supply. By then the input pair already draws current, and both inputs fall by tens of millivolts within a few picoseconds, so the split read there depended on the time step and on a shift of a few picoseconds in SAE, not on the circuit.

Cause
-----

In the tight run of ff_hot sample 2 (attempt 4 of the note on the run time of the sense-row testbench), amplifier 0 at code +15 saw the following split as SAE rose.

.. list-table::
   :header-rows: 1

   * - SAE level
     - Input INP
     - Split
   * - 10 % of the supply
     - 1.3316 V
     - 18.29 mV
   * - 20 %
     - 1.3326 V
     - 18.75 mV
   * - 30 %
     - 1.3311 V
     - 19.07 mV
   * - 40 %
     - 1.3238 V
     - 19.23 mV
   * - 50 %
     - 1.2975 V
     - 17.65 mV

A run with trtol 14 moved SAE by 3.6 ps and changed a split read at 50 % by up to 1.8 mV over the first 19 cycles, but a split read at 20 % by no more than 0.05 mV. With trtol 50 the figures moved by up to 8 mV although every code and all but one decision stayed the same.

Fix
---

The measurement reads the split where SAE last crosses 20 % of the supply before each half-supply crossing. The phase and the decision still belong to the half-supply crossing. The test case ``sa_cal_kick.txt`` pulls both inputs down just before the half-supply crossing, one by 100 mV more than the other, and must give the same figures as the case without the kick.

The reading at 20 % is larger in magnitude, because the common kickback had already shrunk the split at 50 %. On the same waveforms the figures changed as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Read at 50 %
     - Read at 20 %
   * - ff_hot sample 2
     - residual
     - 5.55 mV
     - 7.31 mV
   * - ff_hot sample 2
     - pre-trim offset
     - 9.77 mV
     - 11.30 mV
   * - ff_hot sample 2
     - trim step
     - 1.60 mV
     - 1.80 mV
   * - fs_hot sample 3
     - residual
     - 3.90 mV
     - 4.19 mV
   * - fs_hot sample 3
     - pre-trim offset
     - 12.71 mV
     - 12.78 mV

Note that the macro testbench still reads the split at SAE at half the supply, so its ``split_at_sae`` row and the residual here are no longer read at the same moment.
