Residual beyond half a step at ff_hot
=====================================

The project row ``residual_in_step`` counts amplifiers whose residual after calibration lies more than 1 mV beyond half of their own mean step. At ff_hot one amplifier in four samples misses it in every sizing tried, although ``residual_offset`` holds.

.. list-table::
   :header-rows: 1

   * - Unit capacitor, fixed load (um)
     - Mean step at ff_hot (mV)
     - Worst residual (mV)
     - Run
   * - 0.3, 2/1
     - 7.2
     - 5.10
     - ``signoff sim`` at ff_hot, 2 samples
   * - 0.22, 1.7/1
     - 6.9
     - 5.30
     - the same, 2 samples
   * - 0.22, 2.5/1
     - 5.3
     - 4.32
     - the same, 4 samples

Cause
-----

The step is not uniform: the binary banks compress as more load is switched in, so the weight-1 step near code 0 is about 1.2 times the mean step over the whole range (trim testbench at ff_hot). The half step that TH adds is a unit switch without its capacitor, about 0.6 of that weight-1 step, so the window that the search leaves runs from -0.4 to +0.6 steps. An amplifier whose offset lies just above one step then keeps code 0 and reads about 0.6 of a step away.

Fix
---

None kept yet. A weight-1 unit made of two equal halves, with TH switching one of them, would centre the window by construction, and a larger fixed load would cut the compression, both at the cost of read charge.
