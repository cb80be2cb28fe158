Read wordline pulse
===================

The wordline stayed high for the whole high phase of the clock, so every read pulled 16 bitlines down by about 1 V and the supply current in the CI run was 265.6 uA at tt, against the specification's 250 uA.

Design
------

A read now ends its wordline shortly after SAE. The delayed clock that raises WLEN also passes through three inverters into a nor2 with WRITE, and a second nor2 with CALR takes the place of CALR_N on the WLEN gate. In a read, WLEN falls five stages after it rose. In a write, WRITE holds the kill off and the wordline stays up until the clock falls, so the write pulse that the write testbench gives its cells (4 ns) is kept. The pulse is timed from the delayed clock rather than from WLEN itself, because a loop from WLEN back into its own gate would ring for the rest of the high phase.

The timing testbench checks that the read wordline ends after SAE and within 1 ns, and that the write wordline lasts more than 4 ns.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Kill path
     - Result at tt (timing testbench)
   * - One inverter from the delayed clock
     - WLEN peaked at 0.61 V and no wordline rose in a read. The kill stages are lightly loaded and faster than the WLEN gate, which drives six inverters.
   * - One inverter with a 1.5 um MIM capacitor on its output
     - A 53 ps runt wordline that peaked at 0.69 V
   * - One inverter with a 2.5 um MIM capacitor on its output
     - Wordline pulse of 217 ps, 159 ps past SAE
   * - Three inverters (kept)
     - Wordline pulse of 194 ps, 128 ps past SAE

The capacitor moved the pulse from a runt to full width between 1.5 and 2.5 um, and it does not track the gates across corners, so the three-inverter path was kept even though it ends the wordline about 130 ps after SAE. In the read probe of the core at tt, the bitline swing of a read fell from 1.22 V to about 0.6 V and the charge drawn in a read cycle fell by 5 %. Most of the rest is the reset of the sense amplifiers' internal nodes and their trim loads at the fall of the clock (about 1 pC a cycle at tt).

Write enable glitch
-------------------

With four SAE gates on CLKB, WEN rose to 149 mV at the start of a calibration cycle that followed a write, against the 10 % bound of the timing testbench. WEN now waits six stages after the delayed clock instead of four, and the glitch is 2 mV.
