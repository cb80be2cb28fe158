Trim unit too coarse after the resizing
=======================================

After the input pair and the cross-coupled NMOS were enlarged, the trim step with the earlier unit (a 0.15/0.13 um PMOS switch and a 0.3/0.13 um NMOS gate capacitor) was 4.39 mV at ff_hot in the trim testbench, against at most 2.5 mV.

Cause
-----

The step follows the input pair's overdrive, so it is largest at ff_hot (1.32 V, 125 C) and smallest at sf_cold (1.08 V, -40 C), about 2.2 times apart. The unit's capacitance is weighed against the fixed capacitance on X and Y, which the new input pair did not raise enough.

A second fault showed once the binary weights were drawn as single fingered devices. A fingered device shares its inner diffusions, so the weight of 8 carried less junction on its capacitor side than eight units, and the step from magnitude 7 to 8 fell to 0.3 to 0.5 of the mean.

Attempts
--------

Every run is the trim testbench on one tile with the final StrongARM sizes, TH high.

.. list-table::
   :header-rows: 1

   * - Unit capacitor (um)
     - Fixed load on X (um)
     - Weights
     - Corner
     - Mean step (mV)
     - Largest over mean
     - Smallest over mean
   * - 0.3/0.13
     - 4/1
     - fingered, shared diffusions
     - ff_hot
     - 4.39
     - 1.71
     - 0.52
   * - 0.15/0.13
     - 4/1
     - fingered, shared diffusions
     - ff_hot
     - 3.05
     - 1.79
     - 0.29
   * - 0.15/0.13
     - 6/1
     - fingered, shared diffusions
     - ff_hot
     - 2.30
     - 1.63
     - 0.31
   * - 0.15/0.13
     - 6/1
     - fingered, each unit's own diffusions
     - ff_hot
     - 2.33
     - 1.20
     - 0.66
   * - 0.15/0.13
     - 6/1
     - fingered, each unit's own diffusions
     - sf_cold
     - 1.05
     - 1.19
     - 0.76

The third row also had a half unit with a 0.075 um capacitor, below the kit's least width, and its two halves made 1.6 steps.

Fix
---

The unit is a 0.15/0.13 um switch and a 0.15/0.13 um capacitor, and the fixed load on X and Y is 6/1 um. Each binary weight is one device with as many fingers as units, and its junction areas and perimeters are those of that many separate units, as the tile is to be drawn. The half unit is a unit switch without its capacitor. In the trim testbench on the final tile the two halves together came to 1.07 steps at ff_hot and between 0.82 (fs_hot) and 1.05 steps elsewhere.
