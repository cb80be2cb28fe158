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
   * - 0.4/1.6 and 2.4/0.4
     - 57 ps
     - 103 and 62 mV at tt, 97 and 56 mV at fs_hot
   * - 0.5/1.2 and 1.8/0.4 (kept)
     - 66 ps
     - see the table below

A wider SAE gate and driver bought nothing, because the split stages and the copied WLEN edge set the delay. The kept stages sit between the two probed pairs, so the least weak-cell split keeps a margin over the 20 mV that the specification requires plus the 5 mV residual offset, and the largest nominal split stays under 150 mV.

The split on the amplifier inputs is 40 to 45 % below the split on the bitlines at SAE, because the read mux and the input wire delay the inputs by about 20 ps. The amplifier decides on its inputs, so the ``split_at_sae`` row takes the smaller of the two.
