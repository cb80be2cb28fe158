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

Fix
---

Not found yet, so the row stays open. The charge that remains is in the sense amplifiers and the clocked periphery, so the next attempt is a smaller fixed load on X and Y with a smaller trim unit, which keeps the step and cuts the reset charge, and a count of the charge of each block at tt.
