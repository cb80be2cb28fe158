Supply current over the limit at tt
===================================

The specification allows 250 uA for reads alternating between two words of opposite data at 100 MHz, 1.2 V and 27 C. The macro drew 350.3 uA in the clean-clone CI run of cdcf41a, and 267.4 uA after the resize described here, for words 0 and 31 (251.4 uA for words 0 and 1).

Cause
-----

The amplifier had been sized for the plan's offset budget, which the specification never asked for: 6/0.75 um input pair, 4/0.5 um cross-coupled NMOS and 6/1 um fixed loads moved 0.33 pC a read, and its kickback pulled 16 bitlines down by 0.5 to 0.7 V.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Current at tt (uA)
     - Run
   * - Amplifier resized (pair 3/0.5, cross-coupled NMOS 3/0.5, fixed load 2/1 um)
     - 273.6 (sense row 122.0, control block 97.6)
     - ``signoff sim`` macro at tt
   * - Precharge devices halved, smaller Q driver, fixed load 2.5/1 um for the residual at ff_hot
     - 267.4 (sense row 123.2, control block 93.9)
     - a shortened macro deck at tt
   * - The SAE chain's WLEN replica at half scale, reset devices 0.3 um
     - not kept: SAE came up to 50 ps earlier and the derated split fell to -3.5 mV in one sample of the sense-enable path testbench at sf_cold
     - ``signoff sim`` path at sf_cold, 20 samples

Fix
---

Not met yet. What is left is spread over the control block's drivers (clock, precharge, mux select, SAE and its replica load) and the amplifier's X, Y and output nodes, which the fixed load and the trim step hold up.
