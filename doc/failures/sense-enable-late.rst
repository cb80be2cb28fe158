Sense enable long after the bitlines resolved
=============================================

In the CI run of the first whole macro, the bitline split at SAE was 717 mV on the nominal cell at tt, and 620 mV when derated to a 3-sigma weak cell. The budget is 30 mV for the weak cell at the worst corner, so the sense timing was padded like that of an untrimmed macro.

Cause
-----

The SAE chain copied the whole path from the clock to the wordline and then added two split stages, the SAE nand3 and the SAE driver. SAE therefore came four stages after the wordline (0.30 ns at tt in the timing testbench). A read probe of the core at tt (the core with its trims held at code 0, two reads of opposite data, a write and two more reads) showed that the selected cell pulls its bitline down by 2.5 V/ns once the wordline is up, so four stages were worth about 700 mV.

Fix
---

The SAE nand3 and driver now stand in for the row nand3 and the wordline driver. The chain copies the path only as far as WLEN, its two split stages follow the copy of WLEN, and the SAE gate and driver are scaled to the SAE load as the row gate and wordline driver are to a wordline (three nand3 gates and nine inverters). SAE then follows the wordline by the split stages alone, and both paths are made of the same gates, so the split holds across corners.

The first split stage is skewed to a strong NMOS and the second to a strong PMOS, so that they switch early on the slow edge of the copied WLEN. Each row below gives the delay from the wordline to SAE at 50 % in the timing testbench at tt, and the nominal split at SAE on the bitlines and on the amplifier inputs from the read probe of the core.

.. list-table::
   :header-rows: 1

   * - Split stages (PMOS/NMOS, um)
     - Wordline to SAE at tt
     - Split in the read probe, bitlines and amplifier inputs
   * - 0.9/0.4 and 1.8/0.8
     - 90 ps
     - not probed
   * - 3.6/1.6 twice
     - 79 ps
     - 106 and 58 mV at ff_hot, 76 and 48 mV at sf_cold
   * - 1.8/0.8 twice, with four SAE gates and twelve inverters
     - 92 ps
     - not probed
   * - 0.5/1.2 and 1.8/0.4
     - 66 ps
     - 99 and 62 mV at ss_hot, 97 and 66 mV at sf_cold, 133 and 80 mV at ff_hot
   * - 0.4/1.6 and 2.4/0.4 (kept)
     - 57 ps
     - 104 and 62 mV at tt, 98 and 57 mV at fs_hot, 110 and 63 mV at ff_hot

A wider SAE gate and driver bought nothing, because the split stages and the copied WLEN edge set the delay. The 0.5/1.2 and 1.8/0.4 pair left only 17 mV between the largest nominal split (at ff_hot) and the 150 mV bound, so the kept pair is one notch faster. It balances that bound against the least weak-cell split, which must stay above the specification's 20 mV plus the 5 mV residual offset.

The split on the amplifier inputs is 40 to 45 % below the split on the bitlines at SAE, because the read mux and the input wire delay the inputs by about 20 ps. The amplifier decides on its inputs, so the ``split_at_sae`` row takes the smaller of the two.

The kept chain gave the following in the read probe of the core (trims at code 0, no mismatch, two or three reads of each sign). The weak-cell figure is the least split on the amplifier inputs times the ratio of a 3-sigma weak cell's read current to the nominal cell's, from a DC deck of the macro testbench's read-current probes at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wordline to SAE
     - Nominal split, bitlines
     - Nominal split, amplifier inputs
     - Weak-cell ratio
     - Weak-cell split
   * - tt
     - 59 to 61 ps
     - 100 to 104 mV
     - 58 to 62 mV
     - 0.865
     - 50 mV
   * - ss_hot
     - 95 to 97 ps
     - 80 to 83 mV
     - 48 to 51 mV
     - 0.832
     - 40 mV
   * - ff_hot
     - 41 to 43 ps
     - 105 to 110 mV
     - 58 to 63 mV
     - 0.907
     - 52 mV
   * - sf_cold
     - 77 to 79 ps
     - 76 to 80 mV
     - 50 to 52 mV
     - 0.806
     - 40 mV
   * - fs_hot
     - 73 to 76 ps
     - 97 to 98 mV
     - 55 to 57 mV
     - 0.859
     - 47 mV
