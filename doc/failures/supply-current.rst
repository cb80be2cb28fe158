Supply current over the limit at tt
====================================

The specification allows 250 uA for reads alternating between two words at 100 MHz, 1.2 V and 27 C. The first whole macro drew 265.6 uA, and the macro with the resized sense amplifier draws 357.4 uA (macro testbench at tt in the clean-clone CI run).

Cause
-----

Three charges dominate a read cycle. The wordline used to stay on for the whole high phase and swing 16 bitline pairs by about 1.2 V. The sense amplifiers reset their internal nodes and trim loads at every clock fall, about 1 pC a cycle with the first amplifier. The resized amplifier, sized for a 4.4 mV offset sigma, has a larger input pair, larger cross-coupled NMOS and larger fixed loads on X and Y, so its reset charge and its kickback into the bitlines both grew.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Read wordline ended just after SAE (first amplifier)
     - Bitline swing halved (1,222 mV to 564 to 611 mV at tt), but the current in a whole-core probe of two reads fell only from 277 to 267 uA
   * - Resized amplifier, same wordline pulse
     - 361 uA in the same probe, 357.4 uA in the macro testbench at tt, because the input pair's kickback pulls both bitlines down through the open mux and the reset charge grew
   * - Read mux opened at SAE (nand3 with SAE on the column select)
     - Bitline swing 540 mV instead of 700 mV at tt, but the probe current stayed at 366 uA, and SAE came 13 ps later, which raised the nominal split by a quarter. Not kept

Charge of one amplifier
-----------------------

One sense amplifier from the trim testbench at tt was given a supply of its own and fired every 10 ns with a 30 mV split at code 0. It drew 0.32 to 0.35 pC a cycle over two cycles, so the eight amplifiers alone take 258 to 277 uA at 100 MHz, more than the whole limit. With the two fixed loads on X and Y cut to the smallest device (0.15/0.13 um), the same probe drew 0.19 to 0.22 pC a cycle (156 to 173 uA for eight). The rest of the core draws about 90 uA (357.4 uA in the macro testbench less the first figure).

The fixed loads cannot go. The smallest trim unit is one 0.15/0.13 um switch and capacitor, and the fixed load sets the step that such a unit makes (1.05 to 2.33 mV over the corners, against 2.5 mV at ff_hot). Halving the load would take the step past 2.5 mV, and the large input pair and cross-coupled NMOS that hold the pre-trim offset sigma near 4.4 mV carry most of the remaining charge.

Fix
---

None found. With the amplifier sized for its offset and its trim step, the row is out of reach at 100 MHz, and it stays listed with its figure. A trim unit that is a fraction of the smallest device (two in series) would let the fixed load shrink with the step kept, and is the next design to try.
