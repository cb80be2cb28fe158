Split on the amplifier inputs below 25 mV
=========================================

In the clean-clone CI run of the resized sense amplifier, the split at SAE on the amplifier inputs, derated to a 3-sigma weak cell, was 20.0 mV at ff_hot, 23.6 mV at fs_hot and 23.9 mV at ss_hot, against the project's 25 mV (20 mV plus the 5 mV residual offset). The bitlines themselves split 65 to 89 mV at the same moment.

Cause
-----

The read mux was a 1 um PMOS a side, about 4 kOhm against the amplifier's input gate of about 36 fF. The time constant of about 150 ps was longer than the whole time from the wordline to SAE (38 ps at ff_hot in the timing testbench), so the inputs saw a third of the bitline split. The kickback of the large input pair also fell on the inputs alone.

Fix
---

Two changes were made and measured with the macro testbench on the schematic sense row.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Weak split on the inputs (mV)
     - Largest nominal bitline split (mV)
     - Access (ns)
   * - Read mux PMOS 3 um in two fingers
     - ff_hot
     - 22.2
     - 82.5
     - 1.28
   * - Same
     - fs_hot
     - 26.1
     - 77.4
     - 2.11
   * - Also the split stages of the SAE chain slowed (0.4/1.0 and 1.6/0.4 um in place of 0.4/1.6 and 2.4/0.4 um)
     - ff_hot
     - 40.7
     - 96.6
     - 1.28
   * - Same
     - tt
     - 45.0
     - 106.6
     - 1.63

The slower split stages move SAE from 38 to 48 ps after the wordline at ff_hot, and to 71 ps at tt, 111 ps at ss_hot, 90 ps at sf_cold and 87 ps at fs_hot (timing testbench). The wider mux also shortened the path for the amplifier's kickback into the bitline capacitance. In a sense-row run at ff_hot (schematic row, before the split stages changed) the worst residual offset of sample 1 fell from 5.46 to 4.36 mV.
