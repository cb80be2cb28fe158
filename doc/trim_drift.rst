Trim drift after calibration
============================

Each sense amplifier is trimmed once, at start-up, by the search that the controller runs after reset. The trim cancels the offset at the supply and temperature of that moment. The weight of a trim unit follows the overdrive of the input pair, but the offset that it cancels does not, so a code found cold is worth about twice as much hot. When the die warms up or cools down after calibration, part of the offset comes back.

Measured drift
--------------

The ``trim_drift`` testbench runs one amplifier with its mismatch sample. It calibrates with the controller's search at 1.08 V and -40 C, reads the offset there and at 1.32 V and 125 C at the same code, then does the same the other way round. The table gives the largest figures over four samples at each process, from ``signoff sim`` of that testbench on the schematic tile.

.. list-table::
   :header-rows: 1

   * - Process
     - Residual where calibrated (mV)
     - Calibrated cold, read hot (mV)
     - Calibrated hot, read cold (mV)
   * - tt
     - 1.02
     - 9.92
     - 3.83
   * - ss
     - 1.02
     - 11.80
     - 4.61
   * - ff
     - 1.17
     - 8.52
     - 4.45

The row ``trim_drift`` holds the larger direction to the 5 mV of the residual offset. It is a stretch row and is not met. Calibrating cold and reading hot is the worse direction, because the code found cold overcorrects once the step has grown.

Recalibration
-------------

The macro holds its residual offset by recalibration on request. A low pulse on RST_N of at least one clock cycle restarts the search, and READY returns 8 cycles after release. Calibration cycles raise no wordline and drive no bitline, so the array keeps its data. Your system should recalibrate when the die temperature has moved by more than about 50 C since the last calibration, which keeps the drift within about 4 mV on the figures above if it scales with the temperature change. That scaling has not been simulated; only the two extremes were run.
